# PLL logic: d_cosim build and Icarus testbenches

LOGIC_BUILD ?= build/logic
LOGIC_RTL := $(shell cat rtl/pll_logic.f)
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3

PRESET_COARSE ?= 64
PRESET_FINE ?= 32
PRESET_GEAR ?= 0
PRESET_HOLD ?= 0
PRESET_RESTART ?= 0
PRESET_DWELL ?= 64
PRESET_K_FINE ?= 125000
PRESET_RATIO ?= 5120

# Gains in Hz, empty for the register reset values
PRESET_KP0 ?=
PRESET_KI0 ?=
PRESET_KP1 ?=
PRESET_KI1 ?=
PRESET_KP2 ?=
PRESET_KI2 ?=
PRESET_KP3 ?=
PRESET_KI3 ?=

LOGIC_COSIM_PARAMETERS := \
  -Ppll_logic_cosim.PRESET_COARSE=$(PRESET_COARSE) \
  -Ppll_logic_cosim.PRESET_FINE=$(PRESET_FINE) \
  -Ppll_logic_cosim.PRESET_GEAR=$(PRESET_GEAR) \
  -Ppll_logic_cosim.PRESET_HOLD=$(PRESET_HOLD) \
  -Ppll_logic_cosim.PRESET_RESTART=$(PRESET_RESTART) \
  -Ppll_logic_cosim.DWELL=$(PRESET_DWELL) \
  -Ppll_logic_cosim.K_FINE=$(PRESET_K_FINE) \
  -Ppll_logic_cosim.RATIO=$(PRESET_RATIO) \
  $(foreach gain,KP0 KI0 KP1 KI1 KP2 KI2 KP3 KI3,$(if $(PRESET_$(gain)),-Ppll_logic_cosim.$(gain)=$(PRESET_$(gain))))

.PHONY: logic logic-bench logic-reset logic-benches logic-force

logic: $(LOGIC_BUILD)/pll_logic_cosim.vvp $(LOGIC_BUILD)/pll_logic_chip_cosim.vvp

# Rebuild the wrapper whenever a preset variable changes
$(LOGIC_BUILD)/cosim.parameters: logic-force
	@mkdir -p $(@D)
	@echo '$(LOGIC_COSIM_PARAMETERS)' | cmp -s - $@ || echo '$(LOGIC_COSIM_PARAMETERS)' > $@

logic-force:

$(LOGIC_BUILD)/pll_logic_cosim.vvp: $(LOGIC_RTL) rtl/sim/pll_logic_cosim.sv $(LOGIC_BUILD)/cosim.parameters
	$(IVERILOG) -g2012 -Wall -s pll_logic_cosim $(LOGIC_COSIM_PARAMETERS) -o $@ $(LOGIC_RTL) rtl/sim/pll_logic_cosim.sv

# The logic with every port, as pll_top joins it: register reset values, no preset
$(LOGIC_BUILD)/pll_logic_chip_cosim.vvp: $(LOGIC_RTL) rtl/sim/pll_logic_chip_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s pll_logic_chip_cosim -o $@ $(LOGIC_RTL) rtl/sim/pll_logic_chip_cosim.sv

$(LOGIC_BUILD)/tb_pll_logic_reset.vvp: $(LOGIC_RTL) tests/logic/tb_pll_logic_reset.sv
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_pll_logic_reset -o $@ $(LOGIC_RTL) tests/logic/tb_pll_logic_reset.sv

logic-reset: $(LOGIC_BUILD)/tb_pll_logic_reset.vvp
	$(VVP) -n $<

# The cases around the plant and the reset bench, as signoff runs them
logic-bench logic-benches:
	$(PYTHON) benches/logic.py
