* PLL logic in d_cosim, smoke run

.param vdd=1.2

* Logic and bridges
.model cosim d_cosim simulation="ivlng" lib_args=["libvvp"] sim_args=["pll_logic_cosim.vvp"]
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=25p t_fall=25p

* Reference clock, reset and a detector pattern of 12 early then late samples
vclk clk 0 pulse(0 {vdd} 4n 25p 25p 3.975n 8n)
vrst rst_n 0 pulse(0 {vdd} 10n 25p 25p 1 2)
vearly early 0 pulse({vdd} 0 200n 25p 25p 1 2)
vstate state 0 0

aadc [clk rst_n early state state state state state state state state] [d_clk
+ d_rst_n d_early d_state7 d_state6 d_state5 d_state4 d_state3 d_state2
+ d_state1 d_state0] to_digital
alogic [d_clk d_rst_n d_early d_state7 d_state6 d_state5 d_state4 d_state3
+ d_state2 d_state1 d_state0] [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f63
+ d_f62 d_f61 d_f60 d_f59 d_f58 d_f57 d_f56 d_f55 d_f54 d_f53 d_f52 d_f51
+ d_f50 d_f49 d_f48 d_f47 d_f46 d_f45 d_f44 d_f43 d_f42 d_f41 d_f40 d_f39
+ d_f38 d_f37 d_f36 d_f35 d_f34 d_f33 d_f32 d_f31 d_f30 d_f29 d_f28 d_f27
+ d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15
+ d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1
+ d_f0 d_b3 d_b2 d_b1 d_b0 d_restart d_lock] cosim
adac [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f63 d_f62 d_f61 d_f60 d_f59
+ d_f58 d_f57 d_f56 d_f55 d_f54 d_f53 d_f52 d_f51 d_f50 d_f49 d_f48 d_f47
+ d_f46 d_f45 d_f44 d_f43 d_f42 d_f41 d_f40 d_f39 d_f38 d_f37 d_f36 d_f35
+ d_f34 d_f33 d_f32 d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23
+ d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11
+ d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_b3 d_b2 d_b1 d_b0
+ d_restart d_lock] [c6 c5 c4 c3 c2 c1 c0 f63 f62 f61 f60 f59 f58 f57 f56
+ f55 f54 f53 f52 f51 f50 f49 f48 f47 f46 f45 f44 f43 f42 f41 f40 f39 f38 f37
+ f36 f35 f34 f33 f32 f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18
+ f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 b3 b2 b1 b0
+ restart lock] to_analog

* Count the fine units that are on
bfine fine_count 0 v=(v(f63)+v(f62)+v(f61)+v(f60)+v(f59)+v(f58)+v(f57)+v(f56)
+ +v(f55)+v(f54)+v(f53)+v(f52)+v(f51)+v(f50)+v(f49)+v(f48)
+ +v(f47)+v(f46)+v(f45)+v(f44)+v(f43)+v(f42)+v(f41)+v(f40)
+ +v(f39)+v(f38)+v(f37)+v(f36)+v(f35)+v(f34)+v(f33)+v(f32)
+ +v(f31)+v(f30)+v(f29)+v(f28)+v(f27)+v(f26)+v(f25)+v(f24)
+ +v(f23)+v(f22)+v(f21)+v(f20)+v(f19)+v(f18)+v(f17)+v(f16)
+ +v(f15)+v(f14)+v(f13)+v(f12)+v(f11)+v(f10)+v(f9)+v(f8)
+ +v(f7)+v(f6)+v(f5)+v(f4)+v(f3)+v(f2)+v(f1)+v(f0))/vdd

.control
tran 10p 324n
meas tran fine_preset find v(fine_count) at=99n
meas tran fine_early find v(fine_count) at=199n
meas tran fine_late find v(fine_count) at=323n
meas tran bias_bit3 find v(b3) at=323n
meas tran bias_bit2 find v(b2) at=323n
meas tran bias_bit1 find v(b1) at=323n
meas tran bias_bit0 find v(b0) at=323n
meas tran coarse_msb find v(c6) at=323n
meas tran lock_level find v(lock) at=323n
.endc

.end
