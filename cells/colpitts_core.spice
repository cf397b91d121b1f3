* Differential Colpitts core with tail DAC
.subckt colpitts_core VDD VSS GP GN SP SN IBIAS B0 B1 B2 B3

* core pair
XM1 VDD GP SP VSS sg13_lv_nmos w=86u l=0.13u ng=40   $ 6.5 mA at 0.076 mA/um keeps the source above 0.3 V at ss
XM2 VDD GN SN VSS sg13_lv_nmos w=86u l=0.13u ng=40   $ matches XM1

* feedback dividers
XC1P GP SP cap_cmim w=30.5u l=30.5u   $ 1.4 pF gate to source, 1.5 pF with the core Cgs
XC2P SP VSS cap_cmim w=29.2u l=29.2u   $ 1.28 pF, about 1.8 pF with the tail, fine bank and tap loads
XC1N GN SN cap_cmim w=30.5u l=30.5u   $ matches XC1P
XC2N SN VSS cap_cmim w=29.2u l=29.2u     $ matches XC2P

* bias reference
XM0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=10.5u l=0.35u ng=2   $ 100 uA, 1/6.5 of a tail unit

* bit inverters
XI0N B0N B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static control
XI0P B0N B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI1N B1N B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P B1N B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI2N B2N B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P B2N B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI3N B3N B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI3P B3N B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* gate switches, pass the reference or ground the bit
XS0N IBIAS B0 G0 VSS sg13_lv_nmos w=1u l=0.13u ng=1    $ carries no DC current
XS0P IBIAS B0N G0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XS0D G0 B0N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS1N IBIAS B1 G1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS1P IBIAS B1N G1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XS1D G1 B1N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS2N IBIAS B2 G2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS2P IBIAS B2N G2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XS2D G2 B2N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS3N IBIAS B3 G3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS3P IBIAS B3N G3 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XS3D G3 B3N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* tail DAC, 0.65 mA a unit and half
XT0P SP G0 VSS VSS sg13_lv_nmos w=68.25u l=0.35u ng=13     $ one unit, 5.25 um fingers as the reference
XT0N SN G0 VSS VSS sg13_lv_nmos w=68.25u l=0.35u ng=13
XT1P SP G1 VSS VSS sg13_lv_nmos w=136.5u l=0.35u ng=26     $ two units
XT1N SN G1 VSS VSS sg13_lv_nmos w=136.5u l=0.35u ng=26
XT2P SP G2 VSS VSS sg13_lv_nmos w=273u l=0.35u ng=52    $ four units
XT2N SN G2 VSS VSS sg13_lv_nmos w=273u l=0.35u ng=52
XT3P SP G3 VSS VSS sg13_lv_nmos w=546u l=0.35u ng=104   $ eight units
XT3N SN G3 VSS VSS sg13_lv_nmos w=546u l=0.35u ng=104
.ends colpitts_core
