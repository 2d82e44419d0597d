# ----------------------------------------------------------------------------
# rtl.mk  sequencer views: d_cosim model and kit-cell netlist
# ----------------------------------------------------------------------------

PDK_ROOT      ?= /opt/pdk
RTL_STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
RTL_LIBERTY   := $(RTL_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL_KIT_SPICE := $(RTL_STDCELL)/spice/sg13g2_stdcell.spice
RTL_KIT_CELLS := $(RTL_STDCELL)/verilog/sg13g2_stdcell.v
RTL_KIT_UDP   := $(RTL_STDCELL)/verilog/sg13g2_udp.v
RTL_BUILD     := build/rtl
RTL_PORTS     := clk,rst_n,en,code[5:0],att[5:0],bias_en,ready

.PHONY: rtl rtl-cosim rtl-cells rtl-smoke seq-rtl rtl-clean
.DELETE_ON_ERROR:

rtl: rtl-cosim rtl-cells

rtl-cosim: $(RTL_BUILD)/sequencer_cosim.vvp

rtl-cells: $(RTL_BUILD)/sequencer_cells.sp

$(RTL_BUILD):
	mkdir -p $@

# ------------------------------------------------------------ d_cosim model
# Icarus rejects the specify blocks of several kit cells, so only the clock
# gate's model is taken from the kit library.
$(RTL_BUILD)/sg13g2_lgcp_1.v: $(RTL_KIT_CELLS) | $(RTL_BUILD)
	{ echo '`timescale 1ns/10ps'; \
	  sed -n '/^module sg13g2_lgcp_1 /,/^endmodule/p' $<; } > $@.tmp
	grep -q '^endmodule' $@.tmp
	mv $@.tmp $@

$(RTL_BUILD)/sequencer_cosim.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv \
		$(RTL_BUILD)/sg13g2_lgcp_1.v $(RTL_KIT_UDP) | $(RTL_BUILD)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $^

# ------------------------------------------------------------ kit-cell netlist
$(RTL_BUILD)/sequencer_cells.json: rtl/sequencer.sv rtl/synth.tcl $(RTL_LIBERTY) | $(RTL_BUILD)
	RTL_LIBERTY=$(RTL_LIBERTY) RTL_SOURCE=rtl/sequencer.sv \
	RTL_OUTPUT=$(RTL_BUILD)/sequencer_cells TMPDIR=/tmp \
	yosys -q -l $(RTL_BUILD)/synth.log -c rtl/synth.tcl

$(RTL_BUILD)/sequencer_cells.sp: $(RTL_BUILD)/sequencer_cells.json rtl/netlist_spice.py $(RTL_KIT_SPICE)
	python3 rtl/netlist_spice.py $< $(RTL_KIT_SPICE) $@ --ports '$(RTL_PORTS)'

rtl-clean:
	rm -rf $(RTL_BUILD)

# ------------------------------------------------------------ smoke test
# ngspice exits 0 even when a measure fails, so the printed failure count is
# what decides.
rtl-smoke: $(RTL_BUILD)/sequencer_cosim.vvp
	ngspice -b tests/cases/sequencer_cosim.sp > $(RTL_BUILD)/sequencer_cosim.log 2>&1
	grep -E '^[a-z_0-9]+ = ' $(RTL_BUILD)/sequencer_cosim.log
	grep -q '^failures = 0$$' $(RTL_BUILD)/sequencer_cosim.log

# ------------------------------------------------------------ self-checking testbench
seq-rtl: $(RTL_BUILD)/sg13g2_lgcp_1.v
	python3 -m ocatten.seq_rtl $(RTL_BUILD)/seq_rtl > $(RTL_BUILD)/seq_rtl.txt
	cat $(RTL_BUILD)/seq_rtl.txt
	grep -q '^failures = 0$$' $(RTL_BUILD)/seq_rtl.txt
	grep -q '^unknown_outputs = 0$$' $(RTL_BUILD)/seq_rtl.txt
