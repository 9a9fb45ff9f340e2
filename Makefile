# snowline-pix make targets
SHELL := /bin/bash
export TMPDIR ?= /tmp

CONFIGS := $(wildcard signoff/*.toml)
CHANNEL := signoff/channel.toml
BENCHES := calibrate noise leakage pileup loop startup spread memory
VVP := build/rtl/calib.vvp
JOBS ?= $(shell nproc)

.PHONY: all rtl typ corners mc supply test test-tcl test-rtl signoff pileup-sweep core logic tot-sweep clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/calib.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# whole channel at typical, calibration logic in the loop
typ: rtl
	signoff sim $(CHANNEL) calibrate --corner tt

# every bench over the three corners, and the mismatch samples at typical
corners: rtl
	signoff sim $(CHANNEL) $(BENCHES) -j $(JOBS)

# The whole channel and the spread bench over the same 40 fixed-seed samples, so each sample's
# search code can be set beside its sweep code and the spread bench's noiseless code.
mc: rtl
	signoff sim $(CHANNEL) calibrate spread --corner tt --samples 40 -j $(JOBS) --out build/mc

# per-code thresholds and the step at 1.08, 1.2 and 1.32 V, typical process and temperature
supply: rtl
	signoff sim $(CHANNEL) spread --corner tt --at vdd=1.08,1.2,1.32 -j 3 --out build/supply

test: rtl test-tcl test-rtl signoff

test-tcl:
	tclsh tests/tcl/all.tcl

test-rtl: rtl
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/calib_tb.vvp rtl/calib.sv tests/rtl/calib_tb.sv
	vvp -n build/rtl/calib_tb.vvp

signoff: rtl
	@for c in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done
	@echo "== open items (signoff/pending)"; cat signoff/pending

# closed-form pile-up sweep over tau_HP and the return current (generated doc)
pileup-sweep:
	tclsh scripts/pileup_sweep.tcl > doc/pileup_sweep.md

core logic tot-sweep:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build
