# kemix: benches, measurements and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
SIM := signoff sim signoff/kemix.toml
RUNS := build/signoff/kemix.sim

.PHONY: all test pytest signoff typical testmode bench lo-mismatch model hrr sequencer flow sweep clean

all: test

test: pytest signoff

# the model's tests run the built model
pytest: model
	$(PYTHON) -m pytest -q tests

# the drawn core and the model are built before the configurations that use them
signoff: core model
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

typical: core
	$(SIM) receiver --corner tt
	$(PYTHON) -m kemix.typical $(RUNS).receiver/spec/receiver/tt/receiver.dat build/typical

testmode: core
	$(SIM) testmode --corner tt
	@grep '^note:' $(RUNS).testmode/spec/testmode/tt/command.log

# one bench at the corners its rows name, as the datasheet's figures are read:
# make bench BENCH=noise writes build/sheet/noise (SAMPLES=20 for a sampled row)
BENCH ?= receiver
CORNERS_RUN ?= tt,ss,ff
SAMPLES ?= 0
bench: core model
	$(SIM) -j $(JOBS) $(BENCH) --corner $(CORNERS_RUN) --samples $(SAMPLES) --out build/sheet/$(BENCH)

# real-number model under Verilator
MODEL_DIR := build/model
MODEL_SOURCES := model/kemix_model.sv model/kemix_run.sv

model: $(MODEL_DIR)/kemix_run

$(MODEL_DIR)/kemix_run: $(MODEL_SOURCES)
	@mkdir -p $(MODEL_DIR)
	verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
		--top-module kemix_run -Mdir $(MODEL_DIR)/obj -o kemix_run \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2" $(MODEL_SOURCES) > $(MODEL_DIR)/build.log 2>&1 \
		|| { tail -20 $(MODEL_DIR)/build.log; exit 1; }
	cp $(MODEL_DIR)/obj/kemix_run $@

# HRR before and after the equalizer on the model, 20 mismatch samples at one corner
CORNER ?= ss
ifneq ($(filter hrr,$(MAKECMDGOALS)),)
CORNERS := $(shell $(PYTHON) -c "import tomllib; print(*(c['name'] for c in tomllib.load(open('signoff/kemix.limits.toml', 'rb'))['corner']))")
ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error there is no corner '$(CORNER)': CORNER must be one of $(CORNERS), as in signoff/kemix.limits.toml)
endif
endif

hrr: core model
	$(SIM) hrr --corner $(CORNER) --samples 20 --out build/hrr/$(CORNER)
	@grep -h '^note: HRR' build/hrr/$(CORNER)/spec/hrr/*/command.log

# test sequencer: self-checking testbench in Verilator, reset test in Icarus
sequencer:
	$(PYTHON) -m kemix.sequencer build/sequencer

# stock OpenROAD flow on the test sequencer, about 3 minutes on 2 cores
flow:
	$(PYTHON) -m kemix.flow build/flow

# whole receiver at 300 to 500 MHz LO at tt, ss and ff on the drawn core, by hand; its
# S11 row is the project's own and is met at ss by 0.01 dB at 500 MHz (the S11 note)
sweep: core
	signoff sim -j 3 bench/sweep.toml receiver_sweep --corner tt,ss,ff --out build/sheet/sweep

# 200 mismatch samples of the LO phases at tt, recorded by hand and not run in CI
lo-mismatch: core
	$(SIM) lo_timing --corner tt --samples 200

# drawn core: Magic with the PDK's device generators, then a PNG of the GDS for the docs
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_DIR := build/core
PYTHON_EXE ?= python3

.PHONY: core core-png

# Without the kit or magic, Magic would stop with a Tcl error that names neither, so the
# set-up is checked first.
core:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: point it at the folder that holds sky130A"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no sky130A under PDK_ROOT=$(PDK_ROOT) (looked for $(MAGICRC))"; exit 1; }
	@command -v $(MAGIC) > /dev/null || { echo "$(MAGIC) is not on PATH: the drawn core is built with Magic"; exit 1; }
	@mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl $(CORE_DIR) < /dev/null > build/core.log 2>&1
	@! grep -E 'Error|clash' build/core.log
	@test -s $(CORE_DIR)/core.gds

core-png: core
	$(PYTHON_EXE) layout/core_png.py $(CORE_DIR)/core.gds doc/core_layout.png

clean:
	rm -rf build
