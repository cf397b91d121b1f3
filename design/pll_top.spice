* PLL top level
* pll_analog joined to the logic as the chip joins them: the logic's OUT_EN and SEL drive
* clk_mux, so the 2 GHz output is chosen and enabled by register, and the register port
* (ADDR, WDATA, WE, RDATA) is at the top. EN enables the analog bias.

.subckt pll_top VDD VSS REF EN RSTB ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 WE WDATA0 WDATA1 WDATA2 WDATA3
+ WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15
+ WDATA16 WDATA17 WDATA18 WDATA19 WDATA20 WDATA21 WDATA22 WDATA23 WDATA24 WDATA25 WDATA26 WDATA27
+ WDATA28 WDATA29 WDATA30 WDATA31 RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7 RDATA8
+ RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15 RDATA16 RDATA17 RDATA18 RDATA19 RDATA20
+ RDATA21 RDATA22 RDATA23 RDATA24 RDATA25 RDATA26 RDATA27 RDATA28 RDATA29 RDATA30 RDATA31 CLK_OUT
+ LOCK

* analog blocks
XANA VDD VSS REF EN RSTB RESTART SEL OUT_EN B0 B1 B2 B3
+ C0 C1 C2 C3 C4 C5 C6
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63
+ REFL EARLY Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CLK_OUT pll_analog

* logic
XLOGIC REFL RSTB EARLY Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 WE WDATA0 WDATA1
+ WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14
+ WDATA15 WDATA16 WDATA17 WDATA18 WDATA19 WDATA20 WDATA21 WDATA22 WDATA23 WDATA24 WDATA25 WDATA26
+ WDATA27 WDATA28 WDATA29 WDATA30 WDATA31 B0 B1 B2 B3 C0 C1 C2 C3 C4 C5 C6 F0 F1 F2 F3 F4 F5 F6
+ F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30
+ F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54
+ F55 F56 F57 F58 F59 F60 F61 F62 F63 RESTART LOCK OUT_EN SEL RDATA0 RDATA1 RDATA2 RDATA3 RDATA4
+ RDATA5 RDATA6 RDATA7 RDATA8 RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15 RDATA16
+ RDATA17 RDATA18 RDATA19 RDATA20 RDATA21 RDATA22 RDATA23 RDATA24 RDATA25 RDATA26 RDATA27 RDATA28
+ RDATA29 RDATA30 RDATA31 pll_logic
.ends pll_top
