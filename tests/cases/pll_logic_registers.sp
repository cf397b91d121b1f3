* pll_logic through its register port: DWELL written and read back, then CTRL set to manual
* mode with the 2 GHz output selected and enabled, which the logic passes to SEL and OUT_EN.
* The test prepends the include of design/pll_logic.spice and runs the deck in a folder that
* holds pll_logic_chip_cosim.vvp.

.param vdd=1.2

* Reference clock, rising at 4 ns and every 8 ns after, reset released at 20 ns
vclk refl 0 pulse(0 {vdd} 4n 25p 25p 3.975n 8n)
vrst rstb 0 pwl(0 0 20n 0 20.025n {vdd})
vlo lo 0 0

* DWELL (address 3) takes 0xA5 on the edge at 60 ns, CTRL (address 0) takes 0x35 on the edge
* at 76 ns: ENABLE, manual mode, OUT_EN and OUT_SEL
va3 a3 0 pwl(0 {vdd} 70n {vdd} 70.025n 0)
vwe we 0 pwl(0 0 56n 0 56.025n {vdd} 64n {vdd} 64.025n 0 72n 0 72.025n {vdd} 80n {vdd} 80.025n 0)
vboth wd_both 0 pwl(0 0 56n 0 56.025n {vdd} 80n {vdd} 80.025n 0)
vdwell wd_dwell 0 pwl(0 0 56n 0 56.025n {vdd} 64n {vdd} 64.025n 0)
vctrl wd_ctrl 0 pwl(0 0 72n 0 72.025n {vdd} 80n {vdd} 80.025n 0)

xlogic refl rstb lo lo lo lo lo lo lo lo lo a3 a3 lo lo lo we wd_both lo wd_both lo wd_ctrl
+ wd_both lo wd_dwell lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo b0
+ b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18
+ f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42
+ f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 restart
+ lock out_en sel rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 rd16 rd17
+ rd18 rd19 rd20 rd21 rd22 rd23 rd24 rd25 rd26 rd27 rd28 rd29 rd30 rd31 pll_logic

.control
tran 0.1n 300n
* read data: DWELL at reset, DWELL after its write, CTRL after its write
meas tran rd0_reset find v(rd0) at=40n
meas tran rd1_reset find v(rd1) at=40n
meas tran rd2_reset find v(rd2) at=40n
meas tran rd3_reset find v(rd3) at=40n
meas tran rd4_reset find v(rd4) at=40n
meas tran rd5_reset find v(rd5) at=40n
meas tran rd6_reset find v(rd6) at=40n
meas tran rd7_reset find v(rd7) at=40n
meas tran rd8_reset find v(rd8) at=40n
meas tran rd9_reset find v(rd9) at=40n
meas tran rd10_reset find v(rd10) at=40n
meas tran rd11_reset find v(rd11) at=40n
meas tran rd12_reset find v(rd12) at=40n
meas tran rd13_reset find v(rd13) at=40n
meas tran rd14_reset find v(rd14) at=40n
meas tran rd15_reset find v(rd15) at=40n
meas tran rd16_reset find v(rd16) at=40n
meas tran rd17_reset find v(rd17) at=40n
meas tran rd18_reset find v(rd18) at=40n
meas tran rd19_reset find v(rd19) at=40n
meas tran rd20_reset find v(rd20) at=40n
meas tran rd21_reset find v(rd21) at=40n
meas tran rd22_reset find v(rd22) at=40n
meas tran rd23_reset find v(rd23) at=40n
meas tran rd24_reset find v(rd24) at=40n
meas tran rd25_reset find v(rd25) at=40n
meas tran rd26_reset find v(rd26) at=40n
meas tran rd27_reset find v(rd27) at=40n
meas tran rd28_reset find v(rd28) at=40n
meas tran rd29_reset find v(rd29) at=40n
meas tran rd30_reset find v(rd30) at=40n
meas tran rd31_reset find v(rd31) at=40n
meas tran rd0_dwell find v(rd0) at=68n
meas tran rd1_dwell find v(rd1) at=68n
meas tran rd2_dwell find v(rd2) at=68n
meas tran rd3_dwell find v(rd3) at=68n
meas tran rd4_dwell find v(rd4) at=68n
meas tran rd5_dwell find v(rd5) at=68n
meas tran rd6_dwell find v(rd6) at=68n
meas tran rd7_dwell find v(rd7) at=68n
meas tran rd8_dwell find v(rd8) at=68n
meas tran rd9_dwell find v(rd9) at=68n
meas tran rd10_dwell find v(rd10) at=68n
meas tran rd11_dwell find v(rd11) at=68n
meas tran rd12_dwell find v(rd12) at=68n
meas tran rd13_dwell find v(rd13) at=68n
meas tran rd14_dwell find v(rd14) at=68n
meas tran rd15_dwell find v(rd15) at=68n
meas tran rd16_dwell find v(rd16) at=68n
meas tran rd17_dwell find v(rd17) at=68n
meas tran rd18_dwell find v(rd18) at=68n
meas tran rd19_dwell find v(rd19) at=68n
meas tran rd20_dwell find v(rd20) at=68n
meas tran rd21_dwell find v(rd21) at=68n
meas tran rd22_dwell find v(rd22) at=68n
meas tran rd23_dwell find v(rd23) at=68n
meas tran rd24_dwell find v(rd24) at=68n
meas tran rd25_dwell find v(rd25) at=68n
meas tran rd26_dwell find v(rd26) at=68n
meas tran rd27_dwell find v(rd27) at=68n
meas tran rd28_dwell find v(rd28) at=68n
meas tran rd29_dwell find v(rd29) at=68n
meas tran rd30_dwell find v(rd30) at=68n
meas tran rd31_dwell find v(rd31) at=68n
meas tran rd0_ctrl find v(rd0) at=100n
meas tran rd1_ctrl find v(rd1) at=100n
meas tran rd2_ctrl find v(rd2) at=100n
meas tran rd3_ctrl find v(rd3) at=100n
meas tran rd4_ctrl find v(rd4) at=100n
meas tran rd5_ctrl find v(rd5) at=100n
meas tran rd6_ctrl find v(rd6) at=100n
meas tran rd7_ctrl find v(rd7) at=100n
meas tran rd8_ctrl find v(rd8) at=100n
meas tran rd9_ctrl find v(rd9) at=100n
meas tran rd10_ctrl find v(rd10) at=100n
meas tran rd11_ctrl find v(rd11) at=100n
meas tran rd12_ctrl find v(rd12) at=100n
meas tran rd13_ctrl find v(rd13) at=100n
meas tran rd14_ctrl find v(rd14) at=100n
meas tran rd15_ctrl find v(rd15) at=100n
meas tran rd16_ctrl find v(rd16) at=100n
meas tran rd17_ctrl find v(rd17) at=100n
meas tran rd18_ctrl find v(rd18) at=100n
meas tran rd19_ctrl find v(rd19) at=100n
meas tran rd20_ctrl find v(rd20) at=100n
meas tran rd21_ctrl find v(rd21) at=100n
meas tran rd22_ctrl find v(rd22) at=100n
meas tran rd23_ctrl find v(rd23) at=100n
meas tran rd24_ctrl find v(rd24) at=100n
meas tran rd25_ctrl find v(rd25) at=100n
meas tran rd26_ctrl find v(rd26) at=100n
meas tran rd27_ctrl find v(rd27) at=100n
meas tran rd28_ctrl find v(rd28) at=100n
meas tran rd29_ctrl find v(rd29) at=100n
meas tran rd30_ctrl find v(rd30) at=100n
meas tran rd31_ctrl find v(rd31) at=100n
* the output select and enable after the CTRL write, and LOCK
meas tran sel_rise when v(sel)=0.6 rise=1
meas tran out_en_rise when v(out_en)=0.6 rise=1
meas tran lock_max max v(lock) from=1n to=300n
print lock_max
.endc
.end
