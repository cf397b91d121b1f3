# BagGear Colpitts PLL

PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps build test loop loop-full model signoff clean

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

# Run the phase-domain model on the plan's numbers at typical, with the drift ramp
model: deps
	$(PYTHON) -m pll.model --params tests/cases/model_tt.json --ramp

signoff: build
	signoff run signoff/pll.toml

clean:
	rm -rf build
