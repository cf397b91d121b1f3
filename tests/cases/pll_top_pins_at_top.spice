* An earlier pll_top, kept as a test case: SEL and OUT_EN at its pins, no register port

.subckt pll_top VDD VSS REF EN RSTB SEL OUT_EN CLK_OUT LOCK

* analog blocks
XANA VDD VSS REF EN RSTB RESTART SEL OUT_EN B0 B1 B2 B3
+ C0 C1 C2 C3 C4 C5 C6
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63
+ REFL EARLY Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CLK_OUT pll_analog

* logic
XLOGIC REFL RSTB EARLY Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 B0 B1 B2 B3
+ C0 C1 C2 C3 C4 C5 C6
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63
+ RESTART LOCK pll_logic
.ends pll_top
