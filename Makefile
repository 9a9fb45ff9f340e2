# snowline-pix make targets
SHELL := /bin/bash
export TMPDIR ?= /tmp

CONFIGS := $(wildcard signoff/*.toml)
CHANNEL := signoff/channel.toml
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ff_hot_low,ss_hot_high,ff_cold_high,ff_hot_rc_wcs,ss_cold_rc_bcs
CROSSING_BENCHES := loop startup trim noise leakage pileup
BENCHES := calibrate noise leakage pileup loop startup spread memory
VVP := build/rtl/calib.vvp
LAYOUT := build/layout/core.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
JOBS ?= $(shell nproc)

.PHONY: all rtl layout typ corners crossings mc supply test test-tcl test-rtl signoff pileup-sweep core picture logic tot-sweep clean

all: rtl layout

rtl: $(VVP)

layout: $(LAYOUT)

$(VVP): rtl/calib.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the drawn core; magic does not fail on a script error, so the GDS is checked instead
$(LAYOUT): layout/core.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -5 build/layout/magic.log; exit 1; }

# whole channel at typical, calibration logic in the loop
typ: rtl layout
	signoff sim $(CHANNEL) calibrate --corner tt

# every bench over the three corners, and the mismatch samples at typical
corners: rtl layout
	signoff sim $(CHANNEL) $(BENCHES) -j $(JOBS)

# each block's shortest bench at the corners that the three sign-off corners leave out
crossings: rtl layout
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings

# The whole channel and the spread bench over the same 40 fixed-seed samples, so each sample's
# search code can be set beside its sweep code and the spread bench's noiseless code.
mc: rtl layout
	signoff sim $(CHANNEL) calibrate spread --corner tt --samples 40 -j $(JOBS) --out build/mc

# per-code thresholds and the step at 1.08, 1.2 and 1.32 V, typical process and temperature
supply: rtl layout
	signoff sim $(CHANNEL) spread --corner tt --samples 0 --at vdd=1.08,1.2,1.32 -j 3 --out build/supply

test: rtl test-tcl test-rtl signoff

test-tcl:
	tclsh tests/tcl/all.tcl

test-rtl: rtl
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/calib_tb.vvp rtl/calib.sv tests/rtl/calib_tb.sv
	vvp -n build/rtl/calib_tb.vvp

signoff: rtl layout
	@for c in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done
	@echo "== open items (signoff/pending)"; cat signoff/pending

# closed-form pile-up sweep over tau_HP and the return current (generated doc)
pileup-sweep:
	tclsh scripts/pileup_sweep.tcl > doc/pileup_sweep.md

# the core alone (DRC, LVS, extraction, its own row), then typical on its extraction
core: layout
	signoff run signoff/core.toml
	$(MAKE) typ

# layout picture for the documents
picture: layout
	klayout -zz -r layout/picture.py

logic tot-sweep:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build
