* StrongARM bang-bang detector
.subckt strongarm VDD VSS CLK INP INN OUTP OUTN

XCP1N DP1 INP VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1
XCP1P DP1 INP VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1
XCP2N DP2 DP1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XCP2P DP2 DP1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XCN1N DN1 INN VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1
XCN1P DN1 INN VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1
XCN2N DN2 DN1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XCN2P DN2 DN1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XM1 TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM2 DP DP2 TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM3 DN DN2 TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM4 OA OB DP VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM5 OB OA DN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM6 OA OB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM7 OB OA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM8 OA CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM9 OB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM10 DP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM11 DN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XK1 OA OB TAIL VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XK2 OB OA TAIL VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* output buffers
* The inverters keep the set-reset latch's state off OA and OB, so the decision does not depend on the previous one.
XM12 AB OA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM13 AB OA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM14 BB OB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM15 BB OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM16 SETB AB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM17 SETB AB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM18 RESETB BB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM19 RESETB BB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* NAND set-reset latch
XM20 OUTP SETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM21 OUTP OUTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM22 OUTP SETB SP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM23 SP OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM24 OUTN RESETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM25 OUTN OUTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM26 OUTN RESETB SN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM27 SN OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
