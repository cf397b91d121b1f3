* Differential Colpitts core with tail DAC
.subckt colpitts_core VDD VSS GP GN SP SN IBIAS B0 B1 B2 B3

* core pair, drains at VDD and gates at VDD through the coil
XM1 VDD GP SP VSS sg13_lv_nmos w=258u l=0.13u ng=120   $ 0.025 mA/um, the gm and source headroom that start at ss
XM2 VDD GN SN VSS sg13_lv_nmos w=258u l=0.13u ng=120   $ matches XM1

* feedback dividers
XC1P GP SP cap_cmim w=26u l=26u       $ 1.02 pF, about 1.4 pF with the core Cgs
XC2P SP VSS cap_cmim w=27.6u l=27.6u  $ 1.15 pF, about 1.65 pF with the tail, fine bank and tap loads
XC1N GN SN cap_cmim w=26u l=26u       $ matches XC1P
XC2N SN VSS cap_cmim w=27.6u l=27.6u  $ matches XC2P

* bias reference
XM0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=10.5u l=0.35u ng=2   $ 100 uA in 2 fingers, 2/13 of a tail unit

* Tail gate filter. The flicker noise of bias_gen and of XM0 reaches the tail 65 times
* over, so the gate line is filtered far below the 1 MHz offset of the phase-noise row.
XRF IBIAS IBF VSS rppd w=0.5u l=760u b=0   $ about 400 kohm, no DC current
XCF IBF VSS cap_cmim w=113u l=113u         $ 19 pF, with the tail gates a corner near 18 kHz

* bit 0 inverter and gate switches
XI0N B0N B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static control, minimum drive
XI0P B0N B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ static control
XS0N IBF B0 G0 VSS sg13_lv_nmos w=1u l=0.13u ng=1     $ passes the reference, no DC current
XS0P IBF B0N G0 VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ keeps the pass on at low VDD
XS0D G0 B0N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1      $ holds an unused bit off

* bit 1 inverter and gate switches
XI1N B1N B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static control, minimum drive
XI1P B1N B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ static control
XS1N IBF B1 G1 VSS sg13_lv_nmos w=1u l=0.13u ng=1     $ passes the reference, no DC current
XS1P IBF B1N G1 VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ keeps the pass on at low VDD
XS1D G1 B1N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1      $ holds an unused bit off

* bit 2 inverter and gate switches
XI2N B2N B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static control, minimum drive
XI2P B2N B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ static control
XS2N IBF B2 G2 VSS sg13_lv_nmos w=1u l=0.13u ng=1     $ passes the reference, no DC current
XS2P IBF B2N G2 VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ keeps the pass on at low VDD
XS2D G2 B2N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1      $ holds an unused bit off

* bit 3 inverter and gate switches
XI3N B3N B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static control, minimum drive
XI3P B3N B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ static control
XS3N IBF B3 G3 VSS sg13_lv_nmos w=1u l=0.13u ng=1     $ passes the reference, no DC current
XS3P IBF B3N G3 VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ keeps the pass on at low VDD
XS3D G3 B3N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1      $ holds an unused bit off

* tail DAC, 0.65 mA a unit and half
XT0P SP G0 VSS VSS sg13_lv_nmos w=68.25u l=0.35u ng=13    $ one unit, 13 fingers of the reference width
XT0N SN G0 VSS VSS sg13_lv_nmos w=68.25u l=0.35u ng=13    $ matches XT0P
XT1P SP G1 VSS VSS sg13_lv_nmos w=136.5u l=0.35u ng=26    $ two units
XT1N SN G1 VSS VSS sg13_lv_nmos w=136.5u l=0.35u ng=26    $ matches XT1P
XT2P SP G2 VSS VSS sg13_lv_nmos w=273u l=0.35u ng=52      $ four units
XT2N SN G2 VSS VSS sg13_lv_nmos w=273u l=0.35u ng=52      $ matches XT2P
XT3P SP G3 VSS VSS sg13_lv_nmos w=546u l=0.35u ng=104     $ eight units
XT3N SN G3 VSS VSS sg13_lv_nmos w=546u l=0.35u ng=104     $ matches XT3P
.ends colpitts_core
