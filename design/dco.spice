* DCO with coil, core and banks
.subckt dco VDD VSS GP GN SP SN IBIAS FAST CLK B0 B1 B2 B3 C0 C1 C2 C3 C4 C5 C6
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63

XL GP GN VDD coil_pi
XCORE VDD VSS GP GN SP SN IBIAS FAST B0 B1 B2 B3 colpitts_core
XCOARSE VDD VSS GP GN CLK C0 C1 C2 C3 C4 C5 C6 coarse_bank
XFINE VDD VSS SP SN F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63 fine_bank

* bank routing on the tank
CGP GP VSS 30f
CGN GN VSS 30f

* tap routes, 100 um each
CSP SP VSS 22f
CSN SN VSS 22f
.ends dco
