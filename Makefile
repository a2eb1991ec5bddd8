SIGNOFF ?= signoff
CONFIG  := signoff/ermtrimtia.toml
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all typ corners crossings gmid check review datasheet layout layout-gds layout-png trim-seeds offset-seeds clean
all: check

include mk/cosim.mk

# Every bench that places the core simulates its extracted netlist, so each target draws it first.
typ: cosim layout-gds
	$(SIGNOFF) sim $(CONFIG) channel --corner tt_1v80_27 --samples 0

corners: cosim layout-gds
	$(SIGNOFF) run $(CONFIG)

# CROSSING CORNERS
# The nominal sample of each bench at the five processes with each pair of supply and temperature
# extremes, the core extracted. signoff sim exits non-zero on any miss, so the table's generator
# judges the run.
CROSSING_BENCHES := opamp_ac,opamp_op,tia_loop,tia_ac,tia_dc,opamp_ug,trim,trim_op,sc_device,channel
CROSSING_CORNERS := tt_1v62_m40,tt_1v62_105,tt_1v98_m40,tt_1v98_105,ss_1v62_m40,ss_1v62_105,ss_1v98_m40,ss_1v98_105,ff_1v62_m40,ff_1v62_105,ff_1v98_m40,ff_1v98_105,sf_1v62_m40,sf_1v62_105,sf_1v98_m40,sf_1v98_105,fs_1v62_m40,fs_1v62_105,fs_1v98_m40,fs_1v98_105
JOBS ?= 4
CROSSING_RUN = $(SIGNOFF) sim crossings/crossings.toml $(subst $(comma),$(space),$(CROSSING_BENCHES)) \
	--corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) --out build/crossings
comma := ,
space := $(empty) $(empty)

crossings: cosim layout-gds
	-$(CROSSING_RUN) > build/crossings.log 2>&1
	$(PYTHON) scripts/crossings.py --values build/crossings/spec/values.csv --benches $(CROSSING_BENCHES) \
	  --corners $(CROSSING_CORNERS) --command "make crossings" --reasons crossings/reasons.toml --out doc/crossings.rst

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid --doc doc/gmid.rst

check: cosim layout-gds
	@echo "Open rows (signoff/pending):"
	@cat signoff/pending
	@for config in signoff/*.toml; do case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; done

# The datasheet reads the last sign-off run and the model's seed record, and makes either if missing.
datasheet: build/signoff/ermtrimtia/spec/values.csv build/model/offsets.csv
	$(PYTHON) scripts/datasheet.py

build/signoff/ermtrimtia/spec/values.csv:
	$(MAKE) corners

build/model/offsets.csv:
	$(MAKE) model CORNER=ss_1v62_m40 IIN=7.5e-6 SEEDS=1000

layout: layout-gds
	$(SIGNOFF) run signoff/core.toml

layout-gds:
	$(PYTHON) scripts/core_layout.py --out build/gds/core.gds

layout-png: layout-gds
	$(KLAYOUT_PYTHON) scripts/core_png.py --gds build/gds/core.gds --out doc/core_layout.png

review: cosim layout-gds
	scripts/review_runs.sh

# signoff sim exits non-zero when a sample misses a row's limit, so each run's status is ignored and
# trim_seeds.py fails instead when a run is missing or a figure cannot be read.
trim-seeds:
	mkdir -p build/trim_seeds
	for corner in ss_1v62_m40 ff_1v98_105; do \
	  $(SIGNOFF) sim $(CONFIG) trim --corner $$corner --schematic --samples 100 --seed 1 -j $(JOBS) \
	    --out build/trim_seeds/$$corner > build/trim_seeds/$$corner.log 2>&1; \
	  tail -n 1 build/trim_seeds/$$corner.log; \
	done
	$(PYTHON) scripts/trim_seeds.py --runs build/trim_seeds --corners ss_1v62_m40,ff_1v98_105 \
	  --samples 100 --seed 1 --out doc/trim_mismatch.rst

# CALIBRATED OFFSET OVER SEEDS
# The channel on the extracted core with 100 fixed seeds at each corner, beside the model's spread
# there. The seeds are signoff's default ones, so the first ten are the sign-off run's samples.
# signoff sim exits non-zero when a sample misses a row, so each run's status is ignored and
# offset_seeds.py fails instead when a run is missing or a figure cannot be read.
OFFSET_SEED_CORNERS := ff_1v98_105 tt_1v80_27
OFFSET_SEEDS ?= 100
offset-seeds: cosim layout-gds
	mkdir -p build/offset_seeds
	for corner in $(OFFSET_SEED_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) channel --corner $$corner --samples $(OFFSET_SEEDS) -j $(JOBS) \
	    --out build/offset_seeds/$$corner > build/offset_seeds/$$corner.log 2>&1; \
	  tail -n 1 build/offset_seeds/$$corner.log; \
	  $(MAKE) model CORNER=$$corner IIN=7.5e-6 SEEDS=1000 && cp build/model/offsets.csv build/offset_seeds/model_$$corner.csv; \
	done
	$(PYTHON) scripts/offset_seeds.py --runs build/offset_seeds --corners $(subst $(space),$(comma),$(OFFSET_SEED_CORNERS)) \
	  --samples $(OFFSET_SEEDS) $(foreach corner,$(OFFSET_SEED_CORNERS),--model $(corner)=build/offset_seeds/model_$(corner).csv) \
	  --command "signoff sim $(CONFIG) channel --corner CORNER --samples $(OFFSET_SEEDS) -j JOBS --out build/offset_seeds/CORNER" \
	  --out doc/offset_seeds.rst --plot doc/offset_seeds.png

# CI TIME
# After .ci/run, the CPU table of its benches from the same build folder.
CI_RUN ?= the last CI run
.PHONY: cpu-table
cpu-table:
	$(PYTHON) scripts/cpu_table.py --build build --run "$(CI_RUN)" --out doc/ci_time.rst

clean:
	rm -rf build

# CONTROLLER FLOW
.PHONY: flow
flow:
	flow/run.sh

# CALIBRATION CONTROLLER
# The testbench in Verilator and the reset test in Icarus, both on the RTL alone.
.PHONY: logic
logic:
	$(SIGNOFF) sim $(CONFIG) sar_bench sar_reset --out build/logic/sim

# ERROR AND NOISE MODEL
# make model runs the model bench once at CORNER and IIN and prints the model beside the channel.
# With SEEDS, the same bench runs at MODEL_SAMPLES mismatch samples as well as the nominal one, and
# the seed record draws SEEDS parts from the samples' spreads. signoff sim's status is ignored for the
# samples, because the agreement row is judged on the nominal run, and model/report.py fails instead
# when a run is missing. The tt-only row on the model's Rf has its own bench (model_feedback), so a
# run at another corner judges only the rows that name it.
CORNER ?= tt_1v80_27
IIN ?= 7.5e-6
SEEDS ?=
MODEL_SAMPLES ?= 10
MODEL_JOBS ?= 2

.PHONY: model model-test
check: model-test

model-test:
	$(PYTHON) -m pytest -q tests/cases

ifeq ($(SEEDS),)
model: cosim layout-gds
	rm -rf build/model/point
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --at iin=$(IIN) --samples 0 --out build/model/point
	$(PYTHON) -m model.report point --runs build/model/point/spec
else
model: cosim layout-gds
	rm -rf build/model/seeds
	mkdir -p build/model
	-$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --at iin=$(IIN) --samples $(MODEL_SAMPLES) \
	  -j $(MODEL_JOBS) --out build/model/seeds > build/model/seeds.log 2>&1
	$(PYTHON) -m model.report point --runs build/model/seeds/spec
	$(PYTHON) -m model.report seeds --runs build/model/seeds/spec --seeds $(SEEDS) --samples $(MODEL_SAMPLES) \
	  --corner $(CORNER) --command "make model CORNER=$(CORNER) IIN=$(IIN) SEEDS=$(SEEDS)" \
	  --out doc/model_seeds_$(CORNER).rst --offsets build/model/offsets.csv
endif
