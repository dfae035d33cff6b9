# ---------------------------------------------------------------------------
# Makefile  build, simulate and sign off hoylc
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= typical
# crossings.toml holds the corners that are run once outside CI
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))
DRAWN   := vco_core band_bank varactor
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all install inductor gates flow layout run test pytest signoff release seed tune model-codes crossings mismatch clean

all: inductor

# Python package and test tools
install:
	$(PYTHON) -m pip install -q -e ".[test,plot]"

# Generated coil netlist
inductor: netlist/inductor.spice

netlist/inductor.spice: hoylc/spiral.py
	$(PYTHON) -m hoylc.spiral --out $@

# Gate-level netlist of the controller, routed by the OpenROAD flow in build/flow
# The same run draws doc/layout_aac_ctrl.png.
gates: rtl/aac_ctrl_gates.v

rtl/aac_ctrl_gates.v: rtl/aac_ctrl.sv $(wildcard rtl/flow/*) hoylc/flow.py
	$(PYTHON) -m hoylc.flow --gates $@ --layout doc/layout_aac_ctrl.png build/flow

# The controller's flow and routed timing alone, in build/flow
flow:
	$(PYTHON) -m hoylc.flow build/flow

# Drawn blocks, GDS under build/layout
# Each script runs in build/layout, so Magic's own files stay out of the tree.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && rm -f $*.gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null > $*.log 2>&1; \
	  status=$$?; [ $$status -eq 0 ] && [ -s $*.gds ] || { cat $*.log; echo "Error: layout/$*.tcl wrote no GDS"; exit 1; }

# Oscillator at one corner
# signoff sim exits 1 while any row is missed, buffer_drive among them, so the
# run fails only when the bench prints no figures.
run: inductor layout
	@mkdir -p build
	signoff sim signoff/hoylc.toml osc --corner $(CORNER) | tee build/run-$(CORNER).log
	@grep -q '^osc $(CORNER): freq_ghz=' build/run-$(CORNER).log || { echo "Error: osc printed no figures at $(CORNER)"; exit 1; }

# Tests and sign-off
test: pytest signoff

pytest: inductor
	$(PYTHON) -m pytest -q

# The configurations run side by side, each in its own folder, because the
# drawn blocks' runs are short and fill the cores that the oscillator's long
# benches leave idle. Each log is printed whole once every run has ended.
# $(1) names the logs, $(2) adds flags, $(3) lists the verdicts that pass.
define run_configs
@mkdir -p build; rm -f build/$(1)-*.status; for config in $(CONFIGS); do \
  name=$$(basename $$config .toml); \
  { signoff run $$config $(2) > build/$(1)-$$name.log 2>&1; echo $$? > build/$(1)-$$name.status; } & \
done; wait; \
result=0; for config in $(CONFIGS); do \
  name=$$(basename $$config .toml); \
  echo "== signoff run $$config $(2)"; \
  cat build/$(1)-$$name.log; \
  status=$$(cat build/$(1)-$$name.status 2>/dev/null || echo 1); \
  tail -n 1 build/$(1)-$$name.log | grep -Eq '^SIGNOFF ($(3)) ' || result=1; \
  [ "$$status" = 0 ] || result=1; \
done; exit $$result
endef

signoff: inductor layout
	$(call run_configs,signoff,,PASS|OPEN)

# The release bars: nothing may stand open but a row held out of reach, which
# signoff then gives as SIGNOFF OPEN. Only SIGNOFF PASS is signed off, so the
# target fails unless every configuration ends with it.
release: inductor layout
	$(call run_configs,release,--release,PASS)

# Design-review runs, recorded in doc/design_review.rst
seed: inductor layout
	signoff sim signoff/hoylc.toml startup --corner slow --samples 0 --at kick=0.15,0.3,0.6

# Frequency against vtune at every code, typical and slow side by side, once outside CI
tune: inductor layout
	@mkdir -p build/tune
	for corner in typical slow; do \
	  signoff sim signoff/hoylc.toml tune --corner $$corner --samples 0 -j 1 \
	    --out build/tune/$$corner > build/tune/$$corner.log 2>&1 & \
	done; wait
	cat build/tune/typical.log build/tune/slow.log
	$(PYTHON) -m hoylc.plots tune doc/tune.png build/tune/typical/spec/tune/typical build/tune/slow/spec/tune/slow

# The model against the transistors at band codes 0 and 7, once outside CI
model-codes: inductor layout
	@mkdir -p build/model-codes
	for corner in typical slow; do for code in 0 7; do \
	  signoff sim signoff/hoylc.toml model --corner $$corner --samples 0 -j 1 --at code=$$code \
	    --out build/model-codes/$$corner-$$code > build/model-codes/$$corner-$$code.log 2>&1 & \
	done; done; wait
	cat build/model-codes/*.log

# Corner crossings, once outside CI, recorded in doc/crossings.rst
# Each crossing runs in its own folder on one core; the record keeps failures
# too, and names the commit that was run (marked dirty for uncommitted changes).
CROSSINGS        := ss_cold_typ ff_hot_low tt_high_cold slow_bcs fast_wcs
CROSSING_BENCHES := core bias bank varactor buffer coil osc pd startup bands

crossings: inductor layout
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 1 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) -m hoylc.crossings --run "$$(git describe --always --dirty)" build/crossings $(CROSSINGS) > build/crossings/record.rst
	mv build/crossings/record.rst doc/crossings.rst

# Start-up over 40 mismatch seeds at each corner of the row, and the bands
# over 10 seeds at slow, where the bank's and the varactor's mismatch moves
# adjacent codes apart, once outside CI, side by side on 8 cores. Each prints
# the spread of its figure over the seeds, for the datasheet.
MISMATCH_CORNERS := typical,slow,slow_cold,fast

mismatch: inductor layout
	@mkdir -p build/mismatch
	signoff sim signoff/hoylc.toml startup --corner $(MISMATCH_CORNERS) --samples 40 -j 4 \
	  --out build/mismatch/startup > build/mismatch/startup.log 2>&1 & \
	signoff sim signoff/hoylc.toml bands --corner slow --samples 10 -j 4 \
	  --out build/mismatch/bands-slow > build/mismatch/bands-slow.log 2>&1 & \
	wait
	cat build/mismatch/startup.log build/mismatch/bands-slow.log
	$(PYTHON) -m hoylc.tables spread build/mismatch/startup/spec startup t90_ns
	$(PYTHON) -m hoylc.tables spread build/mismatch/bands-slow/spec bands overlap_mhz

clean:
	rm -rf build
