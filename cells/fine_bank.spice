* Thermometer fine varactor bank
.subckt fine_bank VDD VSS SP SN F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63

* Varactor unit with its driver. The varactors stay at rfmode=0 because rfmode=1
* selects the non-quasi-static model, which doubles the bench CPU time.
.subckt fine_unit VDD VSS SP SN F
XAN FB F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ static control, minimum drive
XAP FB F VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   $ static control
XBN G FB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ static control
XBP G FB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   $ static control
XVP SP G SP VSS sg13_lv_nmos w=0.55u l=0.2u ng=1   $ inverted with G high, about 140 kHz at 4 GHz through the tap divider
XVN SN G SN VSS sg13_lv_nmos w=0.55u l=0.2u ng=1   $ matches XVP
.ends fine_unit

XU0 VDD VSS SP SN F0 fine_unit
XU1 VDD VSS SP SN F1 fine_unit
XU2 VDD VSS SP SN F2 fine_unit
XU3 VDD VSS SP SN F3 fine_unit
XU4 VDD VSS SP SN F4 fine_unit
XU5 VDD VSS SP SN F5 fine_unit
XU6 VDD VSS SP SN F6 fine_unit
XU7 VDD VSS SP SN F7 fine_unit
XU8 VDD VSS SP SN F8 fine_unit
XU9 VDD VSS SP SN F9 fine_unit
XU10 VDD VSS SP SN F10 fine_unit
XU11 VDD VSS SP SN F11 fine_unit
XU12 VDD VSS SP SN F12 fine_unit
XU13 VDD VSS SP SN F13 fine_unit
XU14 VDD VSS SP SN F14 fine_unit
XU15 VDD VSS SP SN F15 fine_unit
XU16 VDD VSS SP SN F16 fine_unit
XU17 VDD VSS SP SN F17 fine_unit
XU18 VDD VSS SP SN F18 fine_unit
XU19 VDD VSS SP SN F19 fine_unit
XU20 VDD VSS SP SN F20 fine_unit
XU21 VDD VSS SP SN F21 fine_unit
XU22 VDD VSS SP SN F22 fine_unit
XU23 VDD VSS SP SN F23 fine_unit
XU24 VDD VSS SP SN F24 fine_unit
XU25 VDD VSS SP SN F25 fine_unit
XU26 VDD VSS SP SN F26 fine_unit
XU27 VDD VSS SP SN F27 fine_unit
XU28 VDD VSS SP SN F28 fine_unit
XU29 VDD VSS SP SN F29 fine_unit
XU30 VDD VSS SP SN F30 fine_unit
XU31 VDD VSS SP SN F31 fine_unit
XU32 VDD VSS SP SN F32 fine_unit
XU33 VDD VSS SP SN F33 fine_unit
XU34 VDD VSS SP SN F34 fine_unit
XU35 VDD VSS SP SN F35 fine_unit
XU36 VDD VSS SP SN F36 fine_unit
XU37 VDD VSS SP SN F37 fine_unit
XU38 VDD VSS SP SN F38 fine_unit
XU39 VDD VSS SP SN F39 fine_unit
XU40 VDD VSS SP SN F40 fine_unit
XU41 VDD VSS SP SN F41 fine_unit
XU42 VDD VSS SP SN F42 fine_unit
XU43 VDD VSS SP SN F43 fine_unit
XU44 VDD VSS SP SN F44 fine_unit
XU45 VDD VSS SP SN F45 fine_unit
XU46 VDD VSS SP SN F46 fine_unit
XU47 VDD VSS SP SN F47 fine_unit
XU48 VDD VSS SP SN F48 fine_unit
XU49 VDD VSS SP SN F49 fine_unit
XU50 VDD VSS SP SN F50 fine_unit
XU51 VDD VSS SP SN F51 fine_unit
XU52 VDD VSS SP SN F52 fine_unit
XU53 VDD VSS SP SN F53 fine_unit
XU54 VDD VSS SP SN F54 fine_unit
XU55 VDD VSS SP SN F55 fine_unit
XU56 VDD VSS SP SN F56 fine_unit
XU57 VDD VSS SP SN F57 fine_unit
XU58 VDD VSS SP SN F58 fine_unit
XU59 VDD VSS SP SN F59 fine_unit
XU60 VDD VSS SP SN F60 fine_unit
XU61 VDD VSS SP SN F61 fine_unit
XU62 VDD VSS SP SN F62 fine_unit
XU63 VDD VSS SP SN F63 fine_unit
.ends fine_bank
