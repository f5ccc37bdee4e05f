# Kaoret build and sign-off

PYTHON ?= python3
CONFIG := signoff/kaoret.toml

.PHONY: all views check test signoff crossings test-en-open trim-settling clean

all: views
	signoff sim $(CONFIG) active --corner tt

# Build every view from source
views: build/rtl/kaoret_ctrl.sp build/benches/active.sp

build/rtl/kaoret_ctrl.sp: rtl/kaoret_ctrl.sv scripts/ctrl_to_spice.py
	$(PYTHON) scripts/ctrl_to_spice.py

build/benches/active.sp: scripts/write_benches.py benches/macro_stimulus.py benches/sleep_array.py
	$(PYTHON) scripts/write_benches.py --out build/benches

# Unit tests, then the whole sign-off
check: views test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
