# kemix: benches, measurements and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
SIM := signoff sim signoff/kemix.toml
RUNS := build/signoff/kemix.sim

.PHONY: all test pytest signoff typical testmode lo-mismatch clean

all: test

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn core is built from its script before the configurations that use its layout
signoff: core
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

typical:
	$(SIM) receiver --corner tt
	$(PYTHON) -m kemix.typical $(RUNS).receiver/spec/receiver/tt/receiver.dat build/typical

testmode:
	$(SIM) testmode --corner tt
	@grep '^note:' $(RUNS).testmode/spec/testmode/tt/command.log

# 200 mismatch samples of the LO phases at tt, recorded by hand and not run in CI
lo-mismatch:
	$(SIM) lo_timing --corner tt --samples 200

# drawn core: Magic with the PDK's device generators, then a PNG of the GDS for the docs
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_DIR := build/core
PYTHON_EXE ?= python3

.PHONY: core core-png

core:
	@mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl $(CORE_DIR) < /dev/null > build/core.log 2>&1
	@! grep -E 'Error|clash' build/core.log
	@test -s $(CORE_DIR)/core.gds

core-png: core
	$(PYTHON_EXE) layout/core_png.py $(CORE_DIR)/core.gds doc/core_layout.png

clean:
	rm -rf build
