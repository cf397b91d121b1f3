* Binary coarse capacitor bank
.subckt coarse_bank VDD VSS GP GN C0 C1 C2 C3 C4 C5 C6 C7

* Unit cell scaled by its bit weight for simulation, while the drawn bank repeats
* the weight-1 cell. The capacitor and resistor shapes keep area, perimeter and
* resistance exactly proportional to the weight. The switch keeps one finger because
* shared fingers would drop junction area and make the upper bits heavy.
.subckt coarse_unit GP GN D DB VSS weight=1
.param side=1.68 rl=55 rw=0.5
.param capw={side*(weight+sqrt(weight*weight-weight))} capl={side*(weight-sqrt(weight*weight-weight))}
.param cap1={45*(rl+0.86)*rw+25*(rl+0.86+rw)}
.param qa={45*weight*rw*rl} qb={45*0.86*weight*rw+25*rl+25*weight*rw} qc={25*0.86-weight*cap1}
.param stretch={(-qb+sqrt(qb*qb-4*qa*qc))/(2*qa)}
XCP GP AP cap_cmim w={capw*1u} l={capl*1u}   $ 4.5 fF a unit, sets the 3 MHz step
XCN GN AN cap_cmim w={capw*1u} l={capl*1u}   $ matches XCP
XSW AP D AN VSS sg13_lv_nmos w={weight*2.2u} l=0.13u ng=1   $ 340 ohm on, unit Q above 50
XRP AP DB VSS rppd w={weight*stretch*rw*1u} l={stretch*rl*1u} b=0   $ 29 kohm, longer adds end capacitance
XRN AN DB VSS rppd w={weight*stretch*rw*1u} l={stretch*rl*1u} b=0   $ matches XRP
.ends coarse_unit

* bit 0
XD0N DB0 C0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static control
XD0P DB0 C0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ static control
XE0N D0 DB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static control
XE0P D0 DB0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ static control
XU0 GP GN D0 DB0 VSS coarse_unit weight=1

* bit 1
XD1N DB1 C1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static control
XD1P DB1 C1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ static control
XE1N D1 DB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static control
XE1P D1 DB1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ static control
XU1 GP GN D1 DB1 VSS coarse_unit weight=2

* bit 2
XD2N DB2 C2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static control
XD2P DB2 C2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ static control
XE2N D2 DB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static control
XE2P D2 DB2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ static control
XU2 GP GN D2 DB2 VSS coarse_unit weight=4

* bit 3
XD3N DB3 C3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static control
XD3P DB3 C3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ static control
XE3N D3 DB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static control
XE3P D3 DB3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ static control
XU3 GP GN D3 DB3 VSS coarse_unit weight=8

* bit 4
XD4N DB4 C4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ static control
XD4P DB4 C4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   $ static control
XE4N D4 DB4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ static control
XE4P D4 DB4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   $ static control
XU4 GP GN D4 DB4 VSS coarse_unit weight=16

* bit 5
XD5N DB5 C5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ static control
XD5P DB5 C5 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   $ static control
XE5N D5 DB5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ static control
XE5P D5 DB5 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   $ static control
XU5 GP GN D5 DB5 VSS coarse_unit weight=32

* bit 6
XD6N DB6 C6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ static control
XD6P DB6 C6 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   $ static control
XE6N D6 DB6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ static control
XE6P D6 DB6 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   $ static control
XU6 GP GN D6 DB6 VSS coarse_unit weight=64

* bit 7
XD7N DB7 C7 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ static control
XD7P DB7 C7 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   $ static control
XE7N D7 DB7 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ static control
XE7P D7 DB7 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   $ static control
XU7 GP GN D7 DB7 VSS coarse_unit weight=128
.ends coarse_bank
