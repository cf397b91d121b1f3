* CML to CMOS clock buffer
.subckt cml2cmos VDD VSS INP INN IBIAS OUT

* bias mirror input
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.26u ng=2    ; unit of the tail mirror, 100 uA

* differential to single-ended amplifier
XM1 D1 INN S VSS sg13_lv_nmos w=6u l=0.13u ng=4          ; full steering with 0.45 V CML swing
XM2 X2 INP S VSS sg13_lv_nmos w=6u l=0.13u ng=4
XM3 D1 D1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XM4 X2 D1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XMT S IBIAS VSS VSS sg13_lv_nmos w=16u l=0.26u ng=8      ; 4 x mirror, 400 uA

* first inverter with resistive feedback
XRF X3 X2 VSS rppd w=0.5u l=38u b=0                      ; 20 kohm, centres X2 on the trip point
XM7 X3 X2 VSS VSS sg13_lv_nmos w=2u l=0.13u               ; strong NMOS puts the trip near the mean of X2
XM8 X3 X2 VDD VDD sg13_lv_pmos w=2u l=0.13u

* inverter chain to the spine
XM9 X4 X3 VSS VSS sg13_lv_nmos w=1u l=0.13u              ; light load keeps the gain up at 4 GHz
XM10 X4 X3 VDD VDD sg13_lv_pmos w=2u l=0.13u
XM11 X5 X4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XM12 X5 X4 VDD VDD sg13_lv_pmos w=3u l=0.13u
XM13 X6 X5 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XM14 X6 X5 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XM15 OUT X6 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4       ; 20 ps edges into about 60 fF
XM16 OUT X6 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8

.ends cml2cmos
