# ==============================================================================
# python.mk -- measurement package targets
# ==============================================================================

PYTHON ?= python3

.PHONY: devices

# device-length sweep
devices:
	@mkdir -p build
	$(PYTHON) -m pistil.devices > build/devices.txt.tmp || { rm -f build/devices.txt.tmp; exit 1; }
	@mv build/devices.txt.tmp build/devices.txt
	@cat build/devices.txt
