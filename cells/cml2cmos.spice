* CML to CMOS clock buffer
.subckt cml2cmos VDD VSS INP INN IBIAS OUT

* tail mirror
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.26u ng=2    ; unit of the tail mirror, 100 uA
XMT S IBIAS VSS VSS sg13_lv_nmos w=12u l=0.26u ng=6       ; 3 x mirror, 300 uA

* input pair with diode loads
XM1 D1 INP S VSS sg13_lv_nmos w=8u l=0.13u ng=4           ; low overdrive, steers with the 0.3 V swing left at 4 GHz
XM2 D2 INN S VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM3 D1 D1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3          ; wide for a fast mirror pole
XM4 D2 D2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
XRD1 VDD D1 VSS rppd w=0.5u l=19u b=0                    ; 10 kohm, pulls the idle side to VDD so its mirrors turn fully off
XRD2 VDD D2 VSS rppd w=0.5u l=19u b=0

* Push-pull outputs. Each output is pulled up by a PMOS mirror of one side and pulled
* down by an NMOS mirror of the other, so it swings rail to rail and rests at a rail
* whenever the input stops.
XM5 X D1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3           ; 1 x diode, half the pull-down, which lags
XM6 XB D2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
XM7 Y D2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3           ; 1 x diode, feeds the pull-down mirror of X
XM8 Y Y VSS VSS sg13_lv_nmos w=3u l=0.13u                 ; small diode keeps Y fast
XM9 X Y VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3            ; 2 x, 600 uA pull-down
XM10 Z D1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
XM11 Z Z VSS VSS sg13_lv_nmos w=3u l=0.13u
XM12 XB Z VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XRY Y VSS VSS rppd w=0.5u l=19u b=0                      ; discharges the idle NMOS diode
XRZ Z VSS VSS rppd w=0.5u l=19u b=0

* Square the pair with cross-coupled keepers. The pull-down of each output lags its
* pull-up by one mirror, and the keepers average the two outputs so that the lag does
* not reach the duty cycle.
XM13 X1 X VSS VSS sg13_lv_nmos w=1u l=0.13u               ; light load on the mirror outputs
XM14 X1 X VDD VDD sg13_lv_pmos w=2u l=0.13u
XM15 XB1 XB VSS VSS sg13_lv_nmos w=1u l=0.13u
XM16 XB1 XB VDD VDD sg13_lv_pmos w=2u l=0.13u
XM17 XB1 X1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u           ; keeper, a quarter of the main inverter
XM18 XB1 X1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM19 X1 XB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM20 X1 XB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* second pair with keepers
XM21 X2 X1 VSS VSS sg13_lv_nmos w=2u l=0.13u              ; taper of two
XM22 X2 X1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM23 XB2 XB1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XM24 XB2 XB1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM25 XB2 X2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u           ; keeper, a quarter of the main inverter
XM26 XB2 X2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XM27 X2 XB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM28 X2 XB2 VDD VDD sg13_lv_pmos w=1u l=0.13u

* predriver and its dummy, equal loads on the pair
XM29 X3 X2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2         ; drives the output stage with a fan-out of about 3
XM30 X3 X2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XM31 XB3 XB2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM32 XB3 XB2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* spine driver
XM33 OUT X3 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5       ; 20 ps edges into about 60 fF
XM34 OUT X3 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10

.ends cml2cmos
