# ==============================================================================
# Makefile -- pistil-bank builds, benches and tests
# ==============================================================================

PYTHON  := python3
SIGNOFF ?= signoff
CONFIG  := signoff/pistil.toml

.PHONY: all netlists sim test signoff sweep-corners clean distclean

all: cosim netlists

include mk/*.mk

# generated netlists and bench stimulus
netlists:
	$(PYTHON) tools/gen_rowdec.py
	$(PYTHON) tools/gen_netlists.py
	$(PYTHON) tools/gen_stimulus.py

# store and return at tt, printing its bit errors
sim: all venv
	$(SIGNOFF) sim $(CONFIG) store_return --corner tt

# unit tests of the measurement code and the logic co-simulation
test: all venv
	$(PYTHON) -m pytest -q tests

# every configuration, as CI runs it; a failed one does not stop the others
signoff: all venv
	status=0; \
	for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run "$$config" || status=1; \
	done; \
	exit $$status

# everything built, the Python environment kept
clean:
	if [ -d build ]; then find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +; fi

distclean:
	rm -rf build
