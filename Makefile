# BagGear Colpitts PLL

PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps build test loop loop-full loop-share bbpd-tail model signoff clean

all: build

# Install the Python packages the scripts import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

include $(wildcard mk/*.mk)

build: logic netlists

# Run the unit tests and the short benches
test: build
	$(PYTHON) -m pytest -q

# Close the loop at the typical corner and draw its plots
loop: deps build
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --plot

# Full transistor closed loop at typical, recorded in doc/design_notes
loop-full: deps build
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --full --plot

# Sweep the transistor run's share of the loop bench at typical, one run a cycle count
# Each run leaves out the settling run; run them side by side with make -j.
LOOP_SHARE ?= 4 10 20
LOOP_SHARE_FIGURES = transistor_cpu_s|transistor_cpu_s_per_ns|start_error_ps|reversal_slope_ps|transistor_reversals|transistor_slope_ok|transistor_count_ok|transistor_state_ok|power_mw

loop-share: $(LOOP_SHARE:%=build/loop-share/%.txt)
	@for cycles in $(LOOP_SHARE); do \
	  echo "$$cycles transistor cycles:"; \
	  grep -E "^($(LOOP_SHARE_FIGURES)) =" build/loop-share/$$cycles.txt | sed 's/^/  /'; \
	done

build/loop-share/%.txt: | deps build
	mkdir -p build/loop-share/$*
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(CURDIR)/build/loop-share/$* \
	  $(PYTHON) benches/loop.py --transistor-only --cycles $* > $@.part 2> build/loop-share/$*.log
	mv $@.part $@

# The detector's mismatch tail: 100 samples at ss, where the flip point spreads most; CI runs 20
# at each corner. About 50 s of CPU a sample; signoff sim exits non-zero when a sample misses.
BBPD_TAIL_SAMPLES ?= 100
JOBS ?= $(shell nproc)

bbpd-tail: build
	mkdir -p build/bbpd-tail
	signoff sim signoff/pll.toml bbpd --corner ss --samples $(BBPD_TAIL_SAMPLES) -j $(JOBS) \
	  --out build/bbpd-tail/runs > build/bbpd-tail/result.txt; \
	  status=$$?; tail -n 4 build/bbpd-tail/result.txt; exit $$status

# Run the phase-domain model on the plan's numbers at typical, with the drift ramp
model: deps
	$(PYTHON) -m pll.model --params tests/cases/model_tt.json --ramp

signoff: build
	signoff run signoff/pll.toml

clean:
	rm -rf build
