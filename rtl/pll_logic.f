rtl/pll_logic_pkg.sv
rtl/bang_bang_filter.sv
rtl/fine_modulator.sv
rtl/thermometer_decoder.sv
rtl/lock_detector.sv
rtl/pll_registers.sv
rtl/pll_logic.sv
