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

signoff:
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

clean:
	rm -rf build
