* PLL logic, co-simulated, with every port as the chip joins it
* The logic runs in Icarus through d_cosim from pll_logic_chip_cosim.vvp, which make logic builds
* into build/logic. It leaves reset with its register reset values (CTRL.ENABLE 0), and the
* register port reaches the subcircuit's pins: ADDR and WE select and write a register on the
* rising edge of REFL, RDATA reads the addressed one. OUT_EN and SEL drive clk_mux's enable and
* select. The vectors run most significant bit first.

.subckt pll_logic REFL RSTB EARLY Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 WE WDATA0
+ WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13
+ WDATA14 WDATA15 WDATA16 WDATA17 WDATA18 WDATA19 WDATA20 WDATA21 WDATA22 WDATA23 WDATA24 WDATA25
+ WDATA26 WDATA27 WDATA28 WDATA29 WDATA30 WDATA31 B0 B1 B2 B3 C0 C1 C2 C3 C4 C5 C6 F0 F1 F2 F3 F4
+ F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29
+ F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53
+ F54 F55 F56 F57 F58 F59 F60 F61 F62 F63 RESTART LOCK OUT_EN SEL RDATA0 RDATA1 RDATA2 RDATA3
+ RDATA4 RDATA5 RDATA6 RDATA7 RDATA8 RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15
+ RDATA16 RDATA17 RDATA18 RDATA19 RDATA20 RDATA21 RDATA22 RDATA23 RDATA24 RDATA25 RDATA26 RDATA27
+ RDATA28 RDATA29 RDATA30 RDATA31

* bridges and the logic
AIN [REFL RSTB EARLY Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 WE ADDR4 ADDR3 ADDR2 ADDR1 ADDR0 WDATA31 WDATA30
+ WDATA29 WDATA28 WDATA27 WDATA26 WDATA25 WDATA24 WDATA23 WDATA22 WDATA21 WDATA20 WDATA19 WDATA18
+ WDATA17 WDATA16 WDATA15 WDATA14 WDATA13 WDATA12 WDATA11 WDATA10 WDATA9 WDATA8 WDATA7 WDATA6
+ WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0] [D_REFL D_RSTB D_EARLY D_Q7 D_Q6 D_Q5 D_Q4 D_Q3 D_Q2
+ D_Q1 D_Q0 D_WE D_ADDR4 D_ADDR3 D_ADDR2 D_ADDR1 D_ADDR0 D_WDATA31 D_WDATA30 D_WDATA29 D_WDATA28
+ D_WDATA27 D_WDATA26 D_WDATA25 D_WDATA24 D_WDATA23 D_WDATA22 D_WDATA21 D_WDATA20 D_WDATA19
+ D_WDATA18 D_WDATA17 D_WDATA16 D_WDATA15 D_WDATA14 D_WDATA13 D_WDATA12 D_WDATA11 D_WDATA10
+ D_WDATA9 D_WDATA8 D_WDATA7 D_WDATA6 D_WDATA5 D_WDATA4 D_WDATA3 D_WDATA2 D_WDATA1 D_WDATA0]
+ logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ALOGIC [D_REFL D_RSTB D_EARLY D_Q7 D_Q6 D_Q5 D_Q4 D_Q3 D_Q2 D_Q1 D_Q0 D_WE D_ADDR4 D_ADDR3
+ D_ADDR2 D_ADDR1 D_ADDR0 D_WDATA31 D_WDATA30 D_WDATA29 D_WDATA28 D_WDATA27 D_WDATA26 D_WDATA25
+ D_WDATA24 D_WDATA23 D_WDATA22 D_WDATA21 D_WDATA20 D_WDATA19 D_WDATA18 D_WDATA17 D_WDATA16
+ D_WDATA15 D_WDATA14 D_WDATA13 D_WDATA12 D_WDATA11 D_WDATA10 D_WDATA9 D_WDATA8 D_WDATA7 D_WDATA6
+ D_WDATA5 D_WDATA4 D_WDATA3 D_WDATA2 D_WDATA1 D_WDATA0] [D_C6 D_C5 D_C4 D_C3 D_C2 D_C1 D_C0
+ D_F63 D_F62 D_F61 D_F60 D_F59 D_F58 D_F57 D_F56 D_F55 D_F54 D_F53 D_F52 D_F51 D_F50 D_F49 D_F48
+ D_F47 D_F46 D_F45 D_F44 D_F43 D_F42 D_F41 D_F40 D_F39 D_F38 D_F37 D_F36 D_F35 D_F34 D_F33 D_F32
+ D_F31 D_F30 D_F29 D_F28 D_F27 D_F26 D_F25 D_F24 D_F23 D_F22 D_F21 D_F20 D_F19 D_F18 D_F17 D_F16
+ D_F15 D_F14 D_F13 D_F12 D_F11 D_F10 D_F9 D_F8 D_F7 D_F6 D_F5 D_F4 D_F3 D_F2 D_F1 D_F0 D_B3 D_B2
+ D_B1 D_B0 D_RESTART D_LOCK D_OUT_EN D_SEL D_RDATA31 D_RDATA30 D_RDATA29 D_RDATA28 D_RDATA27
+ D_RDATA26 D_RDATA25 D_RDATA24 D_RDATA23 D_RDATA22 D_RDATA21 D_RDATA20 D_RDATA19 D_RDATA18
+ D_RDATA17 D_RDATA16 D_RDATA15 D_RDATA14 D_RDATA13 D_RDATA12 D_RDATA11 D_RDATA10 D_RDATA9
+ D_RDATA8 D_RDATA7 D_RDATA6 D_RDATA5 D_RDATA4 D_RDATA3 D_RDATA2 D_RDATA1 D_RDATA0] logic_core
* The logic changes its outputs 0.3 ns after its clock, as in the loop benches' logic.
.model logic_core d_cosim simulation="ivlng" lib_args=["libvvp"] sim_args=["pll_logic_chip_cosim.vvp"]
+ delay=0.3n
AOUT [D_C6 D_C5 D_C4 D_C3 D_C2 D_C1 D_C0 D_F63 D_F62 D_F61 D_F60 D_F59 D_F58 D_F57 D_F56 D_F55
+ D_F54 D_F53 D_F52 D_F51 D_F50 D_F49 D_F48 D_F47 D_F46 D_F45 D_F44 D_F43 D_F42 D_F41 D_F40 D_F39
+ D_F38 D_F37 D_F36 D_F35 D_F34 D_F33 D_F32 D_F31 D_F30 D_F29 D_F28 D_F27 D_F26 D_F25 D_F24 D_F23
+ D_F22 D_F21 D_F20 D_F19 D_F18 D_F17 D_F16 D_F15 D_F14 D_F13 D_F12 D_F11 D_F10 D_F9 D_F8 D_F7
+ D_F6 D_F5 D_F4 D_F3 D_F2 D_F1 D_F0 D_B3 D_B2 D_B1 D_B0 D_RESTART D_LOCK D_OUT_EN D_SEL
+ D_RDATA31 D_RDATA30 D_RDATA29 D_RDATA28 D_RDATA27 D_RDATA26 D_RDATA25 D_RDATA24 D_RDATA23
+ D_RDATA22 D_RDATA21 D_RDATA20 D_RDATA19 D_RDATA18 D_RDATA17 D_RDATA16 D_RDATA15 D_RDATA14
+ D_RDATA13 D_RDATA12 D_RDATA11 D_RDATA10 D_RDATA9 D_RDATA8 D_RDATA7 D_RDATA6 D_RDATA5 D_RDATA4
+ D_RDATA3 D_RDATA2 D_RDATA1 D_RDATA0] [C6 C5 C4 C3 C2 C1 C0 F63 F62 F61 F60 F59 F58 F57 F56 F55
+ F54 F53 F52 F51 F50 F49 F48 F47 F46 F45 F44 F43 F42 F41 F40 F39 F38 F37 F36 F35 F34 F33 F32 F31
+ F30 F29 F28 F27 F26 F25 F24 F23 F22 F21 F20 F19 F18 F17 F16 F15 F14 F13 F12 F11 F10 F9 F8 F7 F6
+ F5 F4 F3 F2 F1 F0 B3 B2 B1 B0 RESTART LOCK OUT_EN SEL RDATA31 RDATA30 RDATA29 RDATA28 RDATA27
+ RDATA26 RDATA25 RDATA24 RDATA23 RDATA22 RDATA21 RDATA20 RDATA19 RDATA18 RDATA17 RDATA16 RDATA15
+ RDATA14 RDATA13 RDATA12 RDATA11 RDATA10 RDATA9 RDATA8 RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2
+ RDATA1 RDATA0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
.ends pll_logic
