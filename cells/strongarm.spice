* StrongARM bang-bang detector
.subckt strongarm VDD VSS CLK INP INN OUTP OUTN

* input delay
* Two inverters delay DIV and DIVB by about the time the latch takes from the CLK crossing to its
* effective sampling instant (about 60 ps at tt), so the flip point sits near zero skew at the pins.
XM1 DP1 INP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ wide first stage, low delay mismatch
XM2 DP1 INP VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1  $ 1.5x NMOS for a mid-rail threshold
XM3 GP DP1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1  $ strength sets the compensating delay
XM4 GP DP1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1  $ 1.5x NMOS
XM5 DN1 INN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ as XM1
XM6 DN1 INN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1  $ as XM2
XM7 GN DN1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1  $ as XM3
XM8 GN DN1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1  $ as XM4

* clocked tail and input pair
XM9 TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ light load on the reference buffer
XM10 DP GP TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ offset sigma about 8 mV
XM11 DN GN TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ as XM10

* regenerative latch
XM12 OA OB DP VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ half the input pair, fast regeneration
XM13 OB OA DN VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ as XM12
XM14 OA OB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ restores the losing side
XM15 OB OA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ as XM14

* latch completion
* The inputs still move after the decision, which can starve the winning side through its input
* device and leave OA and OB half way. This weak pair finishes the regeneration from the tail.
XM16 OA OB TAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ weak, adds no input offset
XM17 OB OA TAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XM16

* precharge
XM18 OA CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ 4 ns of precharge needs little
XM19 OB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as XM18
XM20 DP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as XM18
XM21 DN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as XM18

* output buffers
* The inverters keep the set-reset latch's state off OA and OB, so the decision does not depend on the previous one.
XM22 AB OA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ minimum load on OA
XM23 AB OA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum load on OA
XM24 BB OB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ minimum load on OB
XM25 BB OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum load on OB
XM26 SETB AB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ drives one NAND input
XM27 SETB AB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ drives one NAND input
XM28 RESETB BB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ drives one NAND input
XM29 RESETB BB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ drives one NAND input

* NAND set-reset latch
XM30 OUTP SETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ small, drives the retiming flop
XM31 OUTP OUTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ small feedback
XM32 OUTP SETB SP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ small, drives the retiming flop
XM33 SP OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ small feedback
XM34 OUTN RESETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as XM30
XM35 OUTN OUTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as XM31
XM36 OUTN RESETB SN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XM32
XM37 SN OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XM33
.ends
