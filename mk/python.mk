# ==============================================================================
# python.mk -- Python environment and measurement package targets
# ==============================================================================

PYTHON ?= python3

# own Python environment
# The benches' post and command lines call python3 by name, so the
# environment goes first on PATH for every recipe, signoff's runs included.
# It is made once from the machine's python3 and kept through make clean,
# because pip fetches its packages again for every new one.
VENV          := build/venv
VENV_PACKAGES := numpy pytest
HOST_PATH     := $(PATH)
export PATH   := $(CURDIR)/$(VENV)/bin:$(HOST_PATH)

.PHONY: venv devices

venv: $(VENV)/ready

$(VENV)/ready:
	rm -rf $(VENV)
	PATH="$(HOST_PATH)" python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check $(VENV_PACKAGES)
	touch $@

# device-length sweep
devices: venv
	@mkdir -p build
	$(PYTHON) -m pistil.devices > build/devices.txt.tmp || { rm -f build/devices.txt.tmp; exit 1; }
	@mv build/devices.txt.tmp build/devices.txt
	@cat build/devices.txt
