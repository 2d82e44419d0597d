# ----------------------------------------------------------------------------
# Makefile  ocatten build, simulation and checks
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/ocatten.toml
CORNER  ?= tt

include rtl/rtl.mk

.PHONY: all build size sim test check signoff mc300 clean

all: build

# ---------------------------------------------------------------- build
build: rtl

# ---------------------------------------------------------------- sizer
# Switch figures from the PDK, then the section values. The driver's
# input impedance comes from the amp bench at the typical corner.
build/sizer/switch.json: ocatten/kitbench.py
	$(PYTHON) -m ocatten.kitbench $@

build/sizer/driver_tt.s2p: cells/drv_amp.sp cells/bias.sp benches/amp.sp
	signoff sim $(CONFIG) amp --corner tt
	mkdir -p $(dir $@)
	cp build/signoff/ocatten.sim.amp/spec/amp/tt/amp.s2p $@

size: build/sizer/switch.json build/sizer/driver_tt.s2p
	$(PYTHON) -m ocatten.sizer --switch build/sizer/switch.json --driver build/sizer/driver_tt.s2p

# ---------------------------------------------------------------- channel
# The whole channel with its sequencer, codes applied through the logic.
sim: build
	signoff sim $(CONFIG) function --corner $(CORNER)

# ---------------------------------------------------------------- checks
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# ---------------------------------------------------------------- records
# 300 mismatch samples at ss_cold, too long for CI. The result is kept in
# runs/ whether it passes or not.
mc300: build
	mkdir -p runs
	signoff sim $(CONFIG) mc_bits --corner ss_cold --samples 300 | tee runs/mc_bits_300.txt

clean: rtl-clean
	rm -rf build
