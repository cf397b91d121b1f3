* PLL analog level
* Leaf cells, the detector level, kit cells for the state latches, and the estimated wire load
* of each net between blocks (2 fF plus 0.2 fF/um of route, lengths in the comments).

* Johnson state latches
* In lock one state bit changes within tens of picoseconds of the reference edge, inside the
* flop's setup and hold window. The latches are therefore clocked by the logic clock delayed
* by two buffers, about 170 ps after the detector's clock at tt, which puts their edge near the
* middle of a state at every corner. A delay gate in place of the first buffer left 33 ps of
* hold margin at ss.

.subckt pll_state_latch VDD VSS REFL RSTB S0 S1 S2 S3 S4 S5 S6 S7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7

* delayed clock, route 50 um
XDLY REFD REFL VDD VSS sg13g2_buf_1
XCKBUF LCLK REFD VDD VSS sg13g2_buf_4
CW_LCLK LCLK VSS 12f

* latches
XL0 Q0 QN0 LCLK S0 RSTB VDD VSS sg13g2_dfrbp_1
XL1 Q1 QN1 LCLK S1 RSTB VDD VSS sg13g2_dfrbp_1
XL2 Q2 QN2 LCLK S2 RSTB VDD VSS sg13g2_dfrbp_1
XL3 Q3 QN3 LCLK S3 RSTB VDD VSS sg13g2_dfrbp_1
XL4 Q4 QN4 LCLK S4 RSTB VDD VSS sg13g2_dfrbp_1
XL5 Q5 QN5 LCLK S5 RSTB VDD VSS sg13g2_dfrbp_1
XL6 Q6 QN6 LCLK S6 RSTB VDD VSS sg13g2_dfrbp_1
XL7 Q7 QN7 LCLK S7 RSTB VDD VSS sg13g2_dfrbp_1
.ends pll_state_latch

.subckt pll_analog VDD VSS REF EN RSTB RESTART SEL OUT_EN B0 B1 B2 B3
+ C0 C1 C2 C3 C4 C5 C6
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63
+ REFL EARLY Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CLK_OUT

* reference buffers, detector and retiming flop
XDET VDD VSS REF DIV DIVB RSTB REFL EARLY pll_detector

* bias
XBIAS VDD VSS EN I_DCO I_DIV I_MUX I_BUF FAST bias_gen
CW_IDCO I_DCO VSS 12f
CW_IDIV I_DIV VSS 12f
CW_IMUX I_MUX VSS 12f
CW_IBUF I_BUF VSS 12f
XCW_FAST FAST VSS cparasitic C=12f
* routes 50 um each

* Bank clock
* The coarse bits are retimed on the falling edge of the logic clock. The logic's
* coarse register changes just after the rising edge, and a rising-edge retime would
* race it, so the coarse step lands half a reference cycle after the fine code's.
XCKINV DCOCK REFL VDD VSS sg13g2_inv_2
CW_DCOCK DCOCK VSS 22f
* route 100 um

* oscillator
XDCO VDD VSS GP GN SP SN I_DCO FAST DCOCK B0 B1 B2 B3
+ C0 C1 C2 C3 C4 C5 C6
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63 dco

* dividers
XDIV2 VDD VSS SP SN D2P D2N I_DIV cml_div2
XDIV16 VDD VSS D2P D2N RESTART DIV DIVB S0 S1 S2 S3 S4 S5 S6 S7 tspc_div16
CW_D2P D2P VSS 8f
CW_D2N D2N VSS 8f
CW_DIV DIV VSS 8f
CW_DIVB DIVB VSS 8f
* routes 30 um

* divider state latches, routes 50 um
XSTATE VDD VSS REFL RSTB S0 S1 S2 S3 S4 S5 S6 S7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 pll_state_latch
CW_S0 S0 VSS 12f
CW_S1 S1 VSS 12f
CW_S2 S2 VSS 12f
CW_S3 S3 VSS 12f
CW_S4 S4 VSS 12f
CW_S5 S5 VSS 12f
CW_S6 S6 VSS 12f
CW_S7 S7 VSS 12f

* output path
XMUX VDD VSS SP SN D2P D2N SEL OUT_EN MXP MXN I_MUX MXE clk_mux
XOUT VDD VSS MXP MXN I_BUF MXE CLK_OUT cml2cmos
CW_MXP MXP VSS 6f
CW_MXN MXN VSS 6f
CW_MXE MXE VSS 6f
* routes 20 um
.ends pll_analog
