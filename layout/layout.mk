# ----------------------------------------------------------------------------
# layout.mk  drawn section chain, GDS, netlist and picture
# ----------------------------------------------------------------------------
PDK_ROOT     ?= /opt/pdk
PYTHON_EXE   ?= python3
MAGIC        ?= magic
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR   := build/layout
CHAIN_GDS    := $(LAYOUT_DIR)/att_chain.gds
CHAIN_EXT    := build/extracted/att_chain.spice
CHAIN_MERGED := build/extracted/att_chain_m.spice
SECTION_SP   := $(wildcard cells/att_*.sp)

.PHONY: layout layout-png layout-tools

layout: $(CHAIN_GDS) $(CHAIN_MERGED)

layout-tools:
	@command -v $(MAGIC) >/dev/null || { echo "layout: Magic ($(MAGIC)) not found"; exit 1; }
	@test -f $(MAGICRC) || { echo "layout: kit rc file $(MAGICRC) not found"; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || \
	    { echo "layout: $(PYTHON_EXE) has no klayout module"; exit 1; }

# ---------------------------------------------------------------- GDS
# Magic runs in its own folder because writeall leaves one .mag per cell.
$(CHAIN_GDS): layout/att_chain.tcl layout/sizes.py layout/finish_gds.py $(SECTION_SP) cells/ocatten.sp | layout-tools
	rm -f $@ $(LAYOUT_DIR)/att_chain_magic.gds
	mkdir -p $(LAYOUT_DIR)/magic
	rm -f $(LAYOUT_DIR)/magic/*.mag
	python3 layout/sizes.py $(LAYOUT_DIR)/att_chain_sizes.tcl
	cd $(LAYOUT_DIR)/magic && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../layout/att_chain.tcl > ../magic.log 2>&1 </dev/null
	@if grep -q "^Error" $(LAYOUT_DIR)/magic.log || ! test -s $(LAYOUT_DIR)/att_chain_magic.gds; then \
	    grep "^Error" $(LAYOUT_DIR)/magic.log; rm -f $(LAYOUT_DIR)/att_chain_magic.gds; \
	    echo "layout: Magic failed, see $(LAYOUT_DIR)/magic.log"; exit 1; fi
	$(PYTHON_EXE) layout/finish_gds.py $(LAYOUT_DIR)/att_chain_magic.gds $@

# ---------------------------------------------------------------- netlist
# signoff's extraction of Magic's netlist through a configuration with no
# extracted key, then the parallel fingers merged and the resistor bodies
# folded for every bench of both configurations.
$(CHAIN_EXT): $(CHAIN_GDS) layout/chain.toml
	rm -f $@
	signoff extract layout/chain.toml att_chain
	test -s $@
	grep -q "extracted by Magic" $@

$(CHAIN_MERGED): $(CHAIN_EXT) layout/merge_fingers.py
	rm -f $@
	$(PYTHON_EXE) layout/merge_fingers.py $(CHAIN_EXT) $@

# ---------------------------------------------------------------- picture
layout-png: $(CHAIN_GDS)
	$(PYTHON_EXE) layout/finish_gds.py --png $(CHAIN_GDS) doc/att_chain.png
