# ---------------------------------------------------------------------------
# Makefile  build, simulate and sign off hoylc
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install inductor run test pytest signoff seed tune clean

all: inductor

# Python package and test tools
install:
	$(PYTHON) -m pip install -q -e ".[test,plot]"

# Generated coil netlist
inductor: netlist/inductor.spice

netlist/inductor.spice: hoylc/spiral.py
	$(PYTHON) -m hoylc.spiral --out $@

# Oscillator at one corner
run: inductor
	signoff sim signoff/hoylc.toml osc --corner $(CORNER)

# Tests and sign-off
test: pytest signoff

pytest: inductor
	$(PYTHON) -m pytest -q

signoff: inductor
	@mkdir -p build; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; status=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# Design-review runs, recorded in doc/design_review.rst
seed: inductor
	signoff sim signoff/hoylc.toml startup --corner slow --samples 0 --at kick=0.15,0.3,0.6

tune: inductor
	for corner in typical slow; do signoff sim signoff/hoylc.toml tune --corner $$corner --samples 0 || exit 1; done

clean:
	rm -rf build
