# ==============================================================================
# Makefile -- pistil-bank builds, benches and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/pistil.toml

.PHONY: all netlists sim test signoff sweep-corners clean

all: cosim netlists

include mk/*.mk

# generated netlists and bench stimulus
netlists:
	$(PYTHON) tools/gen_rowdec.py
	$(PYTHON) tools/gen_netlists.py
	$(PYTHON) tools/gen_stimulus.py

# store and return at tt, printing its bit errors
sim: all
	$(SIGNOFF) sim $(CONFIG) store_return --corner tt

# unit tests of the measurement code and the logic co-simulation
test: all
	$(PYTHON) -m pytest -q tests

# every configuration, as CI runs it
signoff: all
	for config in $$(ls signoff/*.toml | grep -v limits); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
