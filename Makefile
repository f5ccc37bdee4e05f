# Kaoret build and sign-off

PYTHON ?= python3
CONFIG := signoff/kaoret.toml

# Put ngspice's heap on transparent huge pages, where the kernel grants them on request.
# A whole-macro run spends most of its time walking gigabytes of device data, and the
# fewer page misses cut about a tenth of its CPU time, with the same arithmetic.
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1

.PHONY: all views layout extracted kitcells check test signoff records test-en-open trim-settling sense-offset read-margins supply-fast sleep-current crossings mismatch sweeps datasheet clean

# Views, then one short bench at tt
all: views
	signoff sim $(CONFIG) test_buffer --corner tt

# Build every view from source
views: build/rtl/kaoret_ctrl.sp extracted kitcells

build/rtl/kaoret_ctrl.sp: rtl/kaoret_ctrl.sv scripts/ctrl_to_spice.py
	$(PYTHON) scripts/ctrl_to_spice.py

# Extract the drawn blocks as the sign-off simulates them, for the benches' node names
extracted: layout
	signoff extract $(CONFIG) column sleep

# Extract the kit cells that the macro uses, with their coupling tied to ground, into build/kitcells
kitcells:
	$(PYTHON) scripts/kit_views.py

# Unit tests, then the whole sign-off
check: views test signoff

test:
	$(PYTHON) -m pytest -q tests

# Each macro run holds about 3 GB, so six at a time fit the 24 GB build machine
JOBS ?= 6

signoff:
	signoff run -j $(JOBS) $(CONFIG)
	signoff run -j $(JOBS) signoff/core.toml

# Records kept outside CI
records: test-en-open trim-settling

test-en-open: views
	signoff sim records/test_en_open.toml retention_current --corner tt

trim-settling: views
	signoff sim records/trim_settling.toml trim_settling --corner ss --at temp=25

# Sense amplifier offset over 50 mismatch samples at every lock corner, 0 and 70 C
sense-offset: views
	signoff sim -j $(JOBS) records/sense_offset.toml sense_offset

# The far row's read at every lock corner at 0 and 70 C
read-margins: views
	signoff sim -j $(JOBS) $(CONFIG) read_access --corner tt,ss,ff,sf,fs --at temp=0,70 --samples 0 --out build/records/read_margins

# The supply current at the fast corner, 1.98 V and 0 C, where switching costs most
supply-fast: views
	signoff sim $(CONFIG) active --corner ff --at temp=0 --samples 0 --out build/records/supply_fast

# The sleeping macro's current by block at typical, 25 and 70 C, and at fast, 70 C
sleep-current: views
	signoff sim -j $(JOBS) records/sleep_current.toml startup
	signoff sim -j $(JOBS) records/sleep_current.toml sleep_split
	signoff sim -j $(JOBS) records/sleep_current.toml header_finger

# Crossings of supply, temperature, process and passives, one run of each block's shortest bench
crossings: views
	signoff run -j $(JOBS) records/crossings.toml

# Hold SNM over 50 mismatch samples at ss and fs, each run a small DC sweep
mismatch:
	signoff run -j $(JOBS) records/mismatch.toml

# Retention-yield model over temperature, every code and 10,000 mismatch samples, at both supply ends
sweeps:
	signoff run -j $(JOBS) records/sweeps.toml

# Datasheet values, plots, electrical table and the README's tables from the last sign-off and sweeps runs
# RUN names the run and its commit in every generated file
RUN ?= a local run of commit $(shell git rev-parse --short HEAD)
SWEEPS_RUN ?= $(RUN)
SIGNOFF_DIR ?= build/signoff/kaoret
CORE_DIR ?= build/signoff/core
datasheet:
	$(PYTHON) scripts/collect_values.py --run "$(RUN)" --sweeps-run "$(SWEEPS_RUN)" --signoff $(SIGNOFF_DIR)
	$(PYTHON) scripts/plot_datasheet.py
	$(PYTHON) scripts/datasheet_table.py $(SIGNOFF_DIR) --core $(CORE_DIR) --readme README.md --run "$(RUN)"

clean:
	rm -rf build

# Drawn core, written under build/layout
layout: build/layout/column.gds build/layout/sleep.gds

build/layout/%.gds: layout/%.py layout/devices.py
	$(PYTHON) layout/$*.py --out $@
