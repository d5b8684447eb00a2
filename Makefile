# Baize receiver slice

CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
BIN := build/bin
PYTHON ?= python3
CORNER ?= tt
SEED ?= 0x55
SEED_COMPLEMENT ?= 0x2A

TOOLS :=
UNIT_TESTS :=
CHECKS :=

.PHONY: all deps tools unit checks test lane lane-shifts benches plots clean check-generated

all: tools channel

include $(wildcard mk/*.mk)

# lane bench helpers and the ring bench's own measurement checks
UNIT_TESTS += tests/unit/test_lane_bench.py
CHECKS += check-ring check-ring-drift check-margin

.PHONY: check-ring check-ring-drift check-margin
check-ring:
	$(PYTHON) benches/ring.py --self-test
check-ring-drift:
	$(PYTHON) benches/ring_drift.py --self-test
check-margin:
	$(PYTHON) scripts/plot_margin.py --self-test

tools: $(TOOLS)

$(BIN):
	mkdir -p $@

# packages for a fresh machine
deps:
	apt-get update -q
	apt-get install -y -q g++ make python3 python3-pip patch libgtest-dev libfftw3-dev
	$(PYTHON) -m pip install -q matplotlib

# unit tests of the measurement and generator code
unit: $(UNIT_TESTS)
	@set -e; for t in $(UNIT_TESTS); do echo "unit: $$t"; $$t; done

# lane hierarchy is committed with its generator
check-generated:
	@mkdir -p build/generated
	$(PYTHON) scripts/gen_lane.py --out build/generated/lane.sp
	@cmp -s build/generated/lane.sp circuits/lane.sp || \
	  { echo "circuits/lane.sp differs from scripts/gen_lane.py's output"; exit 1; }
	@echo "check-generated: circuits/lane.sp matches its generator"

checks: check-generated $(CHECKS)

# build, test and sign off
test: all unit checks
	@echo "test: signoff run signoff/baize.toml"
	@status=0; signoff run signoff/baize.toml || status=$$?; \
	  echo "test: signoff/pending"; cat signoff/pending; exit $$status

# transistor lane at one corner
lane: all
	$(PYTHON) benches/lane.py --corner $(CORNER)

# lane at tt with the pattern moved by a tenth of a UI and with the complementary seed
lane-shifts: all
	@mkdir -p build/lane-shifts
	$(PYTHON) benches/lane.py --corner tt --shift 0.1 --tag shift_p0.1 | tee build/lane-shifts/shift_p0.1.txt
	$(PYTHON) benches/lane.py --corner tt --shift -0.1 --tag shift_m0.1 | tee build/lane-shifts/shift_m0.1.txt
	$(PYTHON) benches/lane.py --corner tt --seed $(SEED_COMPLEMENT) --tag seed_$(SEED_COMPLEMENT) \
	  | tee build/lane-shifts/seed_$(SEED_COMPLEMENT).txt

# block benches at one corner
benches:
	@set -e; for deck in benches/*.sp; do benches/run_deck.sh $$deck $(CORNER); done

# committed plots, each from its generator; the eye and margin plots read the lane runs of make lane CORNER=tt and CORNER=ss_hot
plots: all
	$(PYTHON) scripts/plot_eye.py --corner tt
	$(PYTHON) scripts/plot_margin.py --run build/lane/ss_hot
	$(MAKE) training-plot

# training trace of the model on the committed tt parameter set, noiseless, at +300 ppm
.PHONY: training-plot
training-plot: tools
	@mkdir -p build/plots
	$(BIN)/baize_model train --params tests/cases/model_params_tt.txt --ppm 300 --words-after-lock 2000 \
	  --trace build/plots/training_tt.csv > build/plots/training_tt.txt
	$(PYTHON) scripts/plot_training.py build/plots/training_tt.csv --run "model, tt set, +300 ppm" \
	  --out doc/img/training_tt.png

clean:
	rm -rf build
