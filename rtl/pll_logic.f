rtl/pll_logic_pkg.sv
rtl/reset_synchroniser.sv
rtl/sequential_divider.sv
rtl/state_counter.sv
rtl/gain_scaler.sv
rtl/bang_bang_filter.sv
rtl/fine_modulator.sv
rtl/thermometer_decoder.sv
rtl/window_monitor.sv
rtl/lock_detector.sv
rtl/output_select.sv
rtl/pll_sequencer.sv
rtl/pll_registers.sv
rtl/pll_logic.sv
