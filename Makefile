# Kaoret build and sign-off

PYTHON ?= python3
CONFIG := signoff/kaoret.toml

.PHONY: all views check test signoff records test-en-open trim-settling clean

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

# Each macro run holds about 3 GB, so six at a time fit the 24 GB build machine
JOBS ?= 6

signoff:
	signoff run -j $(JOBS) $(CONFIG)

# Records kept outside CI
records: test-en-open trim-settling

test-en-open:
	signoff sim records/test_en_open.toml retention_current --corner tt

trim-settling:
	signoff sim records/trim_settling.toml trim_settling --corner ss --at temp=25

clean:
	rm -rf build
