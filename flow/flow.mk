# ----------------------------------------------------------------------------
# flow.mk  routed sequencer and its kit-cell netlist
# ----------------------------------------------------------------------------

FLOW_BUILD   := build/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/sequencer/base
FLOW_SOURCES := rtl/sequencer.sv flow/run_flow.sh flow/config.mk flow/sequencer.sdc \
                flow/tracks.tcl flow/fastroute.tcl

.PHONY: flow flow-report

flow: $(FLOW_BUILD)/sequencer_routed.sp

# ------------------------------------------------------------ place and route
$(FLOW_BUILD)/flow.done: $(FLOW_SOURCES)
	mkdir -p $(FLOW_BUILD)
	rm -f $@
	flow/run_flow.sh > $(FLOW_BUILD)/flow.log 2>&1 || { tail -20 $(FLOW_BUILD)/flow.log; exit 1; }
	test -s $(FLOW_RESULTS)/6_final.v
	test -s $(FLOW_RESULTS)/6_final.spef
	touch $@

# ------------------------------------------------------------ routed netlist
# The final Verilog holds no fill cells, and the kit Liberty gives every
# other cell its pins, so yosys only translates it.
$(FLOW_BUILD)/sequencer_routed.json: $(FLOW_BUILD)/flow.done $(RTL_LIBERTY)
	yosys -q -l $(FLOW_BUILD)/routed_json.log \
	  -p 'read_liberty -lib $(RTL_LIBERTY); read_verilog $(FLOW_RESULTS)/6_final.v; hierarchy -check -top sequencer; write_json $@'

$(FLOW_BUILD)/sequencer_routed.sp: $(FLOW_BUILD)/sequencer_routed.json rtl/netlist_spice.py $(RTL_KIT_SPICE)
	python3 rtl/netlist_spice.py $< $(RTL_KIT_SPICE) $@ --ports '$(RTL_PORTS)' \
	  --spef $(FLOW_RESULTS)/6_final.spef --title 'routed kit-cell netlist of the sequencer'

# ------------------------------------------------------------ report
flow-report: $(FLOW_BUILD)/flow.done
	python3 flow/flow_report.py --out $(FLOW_BUILD)/report
