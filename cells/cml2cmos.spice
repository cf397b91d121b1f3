* CML to CMOS clock buffer
.subckt cml2cmos VDD VSS INP INN IBIAS OUT

* bias mirror
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.26u ng=2    ; unit of the mirrors, 100 uA

* gain stage
XMTG SG IBIAS VSS VSS sg13_lv_nmos w=12u l=0.26u ng=6     ; 3 x mirror, 300 uA
XRG1 VDD GN VSS rppd w=0.5u l=3.6u b=0                    ; 2 kohm, 0.6 V swing, steers the pair below fully
XRG2 VDD GP VSS rppd w=0.5u l=3.6u b=0
XMG1 GN INP SG VSS sg13_lv_nmos w=6u l=0.13u ng=3         ; steers 300 uA with the selector swing
XMG2 GP INN SG VSS sg13_lv_nmos w=6u l=0.13u ng=3

* pair with diode loads
XMT S IBIAS VSS VSS sg13_lv_nmos w=16u l=0.26u ng=8       ; 4 x mirror, 400 uA
XM1 D1 GP S VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM2 D2 GN S VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM3 D1 D1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4          ; keeps the pair's drains near 0.5 V at 1.14 V
XM4 D2 D2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* Fold the pair into push-pull outputs below the CML levels. Q is pulled up by a copy of
* the D1 current and pulled down by a copy of the D2 current, so its net current is the
* pair's difference, with no common part to shift its level.
XM5 Q D1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4           ; 1 x mirror, 400 uA swing into Q
XM6 QB D2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XM7 Y D2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4           ; 1 x mirror into the pull-down diode of Q
XM8 Z D1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XM9 Y Y VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2            ; NMOS diode, fast second mirror
XM10 Z Z VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM11 Q Y VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2           ; 1 x
XM12 QB Z VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* Clamp Q against QB with two diodes each way, so the level held while the clock stops
* stays near the level between edges.
XMC1 Q Q QC1 VSS sg13_lv_nmos w=1u l=0.13u
XMC2 QC1 QC1 QB VSS sg13_lv_nmos w=1u l=0.13u
XMC3 QB QB QC2 VSS sg13_lv_nmos w=1u l=0.13u
XMC4 QC2 QC2 Q VSS sg13_lv_nmos w=1u l=0.13u

* Hold Q and QB about the trip point of a copy of the first inverters
XRA1 Q VM VSS rppd w=0.5u l=8.6u b=0                      ; 4.6 kohm, a DC gain about twice that at 4 GHz
XRA2 QB VM VSS rppd w=0.5u l=8.6u b=0
XMI1 VM VM VSS VSS sg13_lv_nmos w=2u l=0.13u              ; twice the first inverter, input on output
XMI2 VM VM VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2
XCM VM VSS cap_cmim w=10u l=10u                            ; 150 fF, holds VM against the edge currents

* first inverters, equal loads on Q and QB
XM13 X1 Q VSS VSS sg13_lv_nmos w=1u l=0.13u               ; light fan-out, for gain at 4 GHz
XM14 X1 Q VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XM15 XB1 QB VSS VSS sg13_lv_nmos w=1u l=0.13u
XM16 XB1 QB VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XM17 XB2 XB1 VSS VSS sg13_lv_nmos w=2u l=0.13u            ; dummy, loads XB1 as X2 loads X1
XM18 XB2 XB1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* taper to the spine
XM19 X2 X1 VSS VSS sg13_lv_nmos w=2u l=0.13u              ; fan-out of about 2 per stage
XM20 X2 X1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM21 X3 X2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM22 X3 X2 VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=4       ; ratio below 2, lengthens the high time the driver shortens
XM23 OUT X3 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5       ; about 25 ps edges into the 56 fF spine
XM24 OUT X3 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10

.ends cml2cmos
