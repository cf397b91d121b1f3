v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential Colpitts core with tail DAC} -100 -420 0 0 0.6 0.6 {}
T {core pair, gates at VDD through the coil, bulks on the sources} -100 -200 0 0 0.4 0.4 {}
T {0.11 mA/um at code 10, gm near
its Colpitts optimum at 3.9 nH} 140 -10 0 0 0.2 0.2 {}
T {matches M1} 140 170 0 0 0.2 0.2 {}
T {drain feed} 600 -200 0 0 0.4 0.4 {}
T {rhigh, 41 ohm at 27 C, 48 ohm at -40 C
and 33 ohm at 125 C: holds the gate
swing at ff within the bank devices'
1.6 V and leaves the core its drain
room at 125 C, where the tail runs
highest} 840 -10 0 0 0.2 0.2 {}
T {9.6 pF, holds VD at AC ground
down to 0.6 GHz} 840 170 0 0 0.2 0.2 {}
T {The drains sit one IR drop below VDD,
so the core enters triode at the gate
peaks first and the amplitude stops short
of the kit's 1.6 V on the bank switches at ff.} 600 320 0 0 0.2 0.2 {}
T {feedback capacitors, no drawn C2} 1300 -200 0 0 0.4 0.4 {}
T {1.21 pF, tap ratio near 0.58
with the source node's own 0.85
pF; 1.39 pF left the band 2.5 %
low with the coarse bank's
identical units} 1540 -10 0 0 0.2 0.2 {}
T {matches C1P} 1540 170 0 0 0.2 0.2 {}
T {mirror reference} 2000 -200 0 0 0.4 0.4 {}
T {100 uA against 0.54 mA a unit,
so 0.11 mA/um at code 10} 2240 -10 0 0 0.2 0.2 {}
T {replica of a unit's bit switch,
scaled for the same drop} 2240 170 0 0 0.2 0.2 {}
T {tail gate bias and cross drive} 2700 -200 0 0 0.4 0.4 {}
T {1 kohm, far above the gate's 16
ohm at 4 GHz; a 2.5 ns gate time
constant (10 kohm drifted 25 ns)} 2940 -10 0 0 0.2 0.2 {}
T {matches RGP} 2940 170 0 0 0.2 0.2 {}
T {0.6 pF, about 0.6 of the tap
swing on the gates} 2940 350 0 0 0.2 0.2 {}
T {matches CXP} 2940 530 0 0 0.2 0.2 {}
T {Every tail gate stays biased while its bit
is off, so a code change leaves no gap in
the current. The gates of each side follow
the opposite tap at the carrier, which adds
the tail's transconductance to the negative
conductance at the taps.} 2700 680 0 0 0.2 0.2 {}
T {about 400 kohm, no DC current} 2940 950 0 0 0.2 0.2 {}
T {19 pF, with RF a corner near 20 kHz} 2940 1130 0 0 0.2 0.2 {}
T {fast-settle switch} 2000 840 0 0 0.4 0.4 {}
T {with SFP 0.47 kohm at ss, 1.14 V and
-40 C, where IBIAS sits near 0.63 V
and this NMOS alone gives 28 kohm} 2240 950 0 0 0.2 0.2 {}
T {twice SFN, as it carries most of the
current at ss; n-well on IBIAS, so it
leaks into the mirror node, not IBF,
and has no body effect} 2240 1130 0 0 0.2 0.2 {}
T {Open, each switch gate sits at least 0.5 V
beyond its channel, so no channel forms and the
switch adds no channel noise, only junction
leakage of picoamperes (microvolts across RF).} 2000 1240 0 0 0.2 0.2 {}
T {minimum inverter for SFP's gate} 2240 1490 0 0 0.2 0.2 {}
T {minimum inverter} 2240 1670 0 0 0.2 0.2 {}
T {The flicker noise of bias_gen and of M0 reaches
the tail many times over, so the gate line is
filtered far below the 1 MHz offset. The gates
stay biased through a code change, so the filter
never has to recover.} 2700 1240 0 0 0.2 0.2 {}
T {tail DAC, about 0.5 mA a unit and side} 3400 -200 0 0 0.4 0.4 {}
T {one unit, fingers near the
reference width} 3640 -10 0 0 0.2 0.2 {}
T {matches T0P} 3640 170 0 0 0.2 0.2 {}
T {two units} 3640 350 0 0 0.2 0.2 {}
T {matches T1P} 3640 530 0 0 0.2 0.2 {}
T {four units} 3640 710 0 0 0.2 0.2 {}
T {matches T2P} 3640 890 0 0 0.2 0.2 {}
T {eight units} 3640 1070 0 0 0.2 0.2 {}
T {matches T3P} 3640 1250 0 0 0.2 0.2 {}
T {Units of 27 um rather than 18 um lower
the tail's saturation voltage, which keeps
the tail out of triode at ss with 0.25 V
on the taps.} 3400 1480 0 0 0.2 0.2 {}
T {source switches, about 20 mV at a unit's current} 4100 -200 0 0 0.4 0.4 {}
T {one unit} 4340 -10 0 0 0.2 0.2 {}
T {matches W0P} 4340 170 0 0 0.2 0.2 {}
T {two units} 4340 350 0 0 0.2 0.2 {}
T {matches W1P} 4340 530 0 0 0.2 0.2 {}
T {four units} 4340 710 0 0 0.2 0.2 {}
T {matches W2P} 4340 890 0 0 0.2 0.2 {}
T {eight units} 4340 1070 0 0 0.2 0.2 {}
T {matches W3P} 4340 1250 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=GP}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=GN}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=SP}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=SN}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=IBIAS}
C {devices/ipin.sym} -400 -70 0 0 {name=p12 lab=FAST}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=B0}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=B1}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=B2}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=B3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=45u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=GP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=SP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M2 l=0.13u w=45u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 180 0 0 {name=l5 lab=GN}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 lab=VD}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=SN}
C {devices/lab_pin.sym} 20 210 0 1 {name=l8 lab=SN}
C {sg13g2_pr/rhigh.sym} 720 0 0 0 {name=RD w=60u l=1.69u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 720 30 0 1 {name=l10 lab=VD}
C {sg13g2_pr/cap_cmim.sym} 720 180 0 0 {name=CD w=80u l=80u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 720 150 0 1 {name=l11 lab=VD}
C {devices/lab_pin.sym} 720 210 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1420 0 0 0 {name=C1P w=28.4u l=28.4u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l13 lab=GP}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l14 lab=SP}
C {sg13g2_pr/cap_cmim.sym} 1420 180 0 0 {name=C1N w=28.4u l=28.4u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l15 lab=GN}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l16 lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M0 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l17 lab=IBIAS}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l20 lab=RS0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 180 0 0 {name=S0 l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 180 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l22 lab=RS0}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 2820 0 0 0 {name=RGP w=0.5u l=1.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l25 lab=IBF}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l26 lab=AGP}
C {sg13g2_pr/rppd.sym} 2820 180 0 0 {name=RGN w=0.5u l=1.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l27 lab=IBF}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l28 lab=AGN}
C {sg13g2_pr/cap_cmim.sym} 2820 360 0 0 {name=CXP w=19.9u l=19.9u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l29 lab=SN}
C {devices/lab_pin.sym} 2820 390 0 1 {name=l30 lab=AGP}
C {sg13g2_pr/cap_cmim.sym} 2820 540 0 0 {name=CXN w=19.9u l=19.9u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l31 lab=SP}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l32 lab=AGN}
C {sg13g2_pr/rppd.sym} 2820 960 0 0 {name=RF w=0.5u l=760u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l97 lab=IBIAS}
C {devices/lab_pin.sym} 2820 990 0 1 {name=l98 lab=IBF}
C {sg13g2_pr/cap_cmim.sym} 2820 1140 0 0 {name=CF w=113u l=113u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2820 1110 0 1 {name=l99 lab=IBF}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=T0P l=0.13u w=27u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l33 lab=AGP}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l34 lab=SP}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l36 lab=TS0P}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 180 0 0 {name=T0N l=0.13u w=27u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 180 0 0 {name=l37 lab=AGN}
C {devices/lab_pin.sym} 3520 150 0 1 {name=l38 lab=SN}
C {devices/lab_pin.sym} 3520 180 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 3520 210 0 1 {name=l40 lab=TS0N}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 360 0 0 {name=T1P l=0.13u w=54u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 360 0 0 {name=l41 lab=AGP}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l42 lab=SP}
C {devices/lab_pin.sym} 3520 360 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 3520 390 0 1 {name=l44 lab=TS1P}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 540 0 0 {name=T1N l=0.13u w=54u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 540 0 0 {name=l45 lab=AGN}
C {devices/lab_pin.sym} 3520 510 0 1 {name=l46 lab=SN}
C {devices/lab_pin.sym} 3520 540 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 3520 570 0 1 {name=l48 lab=TS1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 720 0 0 {name=T2P l=0.13u w=108u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 720 0 0 {name=l49 lab=AGP}
C {devices/lab_pin.sym} 3520 690 0 1 {name=l50 lab=SP}
C {devices/lab_pin.sym} 3520 720 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 3520 750 0 1 {name=l52 lab=TS2P}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 900 0 0 {name=T2N l=0.13u w=108u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 900 0 0 {name=l53 lab=AGN}
C {devices/lab_pin.sym} 3520 870 0 1 {name=l54 lab=SN}
C {devices/lab_pin.sym} 3520 900 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 3520 930 0 1 {name=l56 lab=TS2N}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1080 0 0 {name=T3P l=0.13u w=216u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 1080 0 0 {name=l57 lab=AGP}
C {devices/lab_pin.sym} 3520 1050 0 1 {name=l58 lab=SP}
C {devices/lab_pin.sym} 3520 1080 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 3520 1110 0 1 {name=l60 lab=TS3P}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1260 0 0 {name=T3N l=0.13u w=216u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 1260 0 0 {name=l61 lab=AGN}
C {devices/lab_pin.sym} 3520 1230 0 1 {name=l62 lab=SN}
C {devices/lab_pin.sym} 3520 1260 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 3520 1290 0 1 {name=l64 lab=TS3N}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=W0P l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l65 lab=B0}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l66 lab=TS0P}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 180 0 0 {name=W0N l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 180 0 0 {name=l69 lab=B0}
C {devices/lab_pin.sym} 4220 150 0 1 {name=l70 lab=TS0N}
C {devices/lab_pin.sym} 4220 180 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 4220 210 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 360 0 0 {name=W1P l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 360 0 0 {name=l73 lab=B1}
C {devices/lab_pin.sym} 4220 330 0 1 {name=l74 lab=TS1P}
C {devices/lab_pin.sym} 4220 360 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 4220 390 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 540 0 0 {name=W1N l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 540 0 0 {name=l77 lab=B1}
C {devices/lab_pin.sym} 4220 510 0 1 {name=l78 lab=TS1N}
C {devices/lab_pin.sym} 4220 540 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 4220 570 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 720 0 0 {name=W2P l=0.13u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 720 0 0 {name=l81 lab=B2}
C {devices/lab_pin.sym} 4220 690 0 1 {name=l82 lab=TS2P}
C {devices/lab_pin.sym} 4220 720 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 4220 750 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 900 0 0 {name=W2N l=0.13u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 900 0 0 {name=l85 lab=B2}
C {devices/lab_pin.sym} 4220 870 0 1 {name=l86 lab=TS2N}
C {devices/lab_pin.sym} 4220 900 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 4220 930 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1080 0 0 {name=W3P l=0.13u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 1080 0 0 {name=l89 lab=B3}
C {devices/lab_pin.sym} 4220 1050 0 1 {name=l90 lab=TS3P}
C {devices/lab_pin.sym} 4220 1080 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 4220 1110 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1260 0 0 {name=W3N l=0.13u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 1260 0 0 {name=l93 lab=B3}
C {devices/lab_pin.sym} 4220 1230 0 1 {name=l94 lab=TS3N}
C {devices/lab_pin.sym} 4220 1260 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 4220 1290 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=SFN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l101 lab=FAST}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l102 lab=IBIAS}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l104 lab=IBF}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1140 0 0 {name=SFP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 1140 0 0 {name=l105 lab=FASTB}
C {devices/lab_pin.sym} 2120 1110 0 1 {name=l106 lab=IBIAS}
C {devices/lab_pin.sym} 2120 1140 0 1 {name=l107 lab=IBIAS}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l108 lab=IBF}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=IFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l109 lab=FAST}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l112 lab=FASTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1680 0 0 {name=IFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 1680 0 0 {name=l113 lab=FAST}
C {devices/lab_pin.sym} 2120 1650 0 1 {name=l114 lab=FASTB}
C {devices/lab_pin.sym} 2120 1680 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2120 1710 0 1 {name=l116 lab=VSS}
T {isolated p-wells of the core pair} -100 330 0 0 0.4 0.4 {}
C {sg13g2_pr/isolbox.sym} 0 480 0 0 {name=ISOP model=isolbox l=8u w=12u spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 1 {name=l117 lab=SP}
C {devices/lab_pin.sym} 0 480 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 0 540 0 1 {name=l119 lab=VSS}
T {12 by 8 um around M1's 13
fingers, about 55 fF on SP} 140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 0 720 0 0 {name=ISON model=isolbox l=8u w=12u spiceprefix=X}
C {devices/lab_pin.sym} 0 660 0 1 {name=l120 lab=SN}
C {devices/lab_pin.sym} 0 720 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 0 780 0 1 {name=l122 lab=VSS}
T {matches ISOP} 140 680 0 0 0.2 0.2 {}
T {With each bulk on its source the core loses
its body effect and gmb, which raises the taps
by about 35 mV and takes about a fifth of the
source node's loss away at ss.} -100 840 0 0 0.2 0.2 {}
T {tail headroom limiter} 4900 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 0 0 0 {name=MRC l=0.13u w=3.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 5020 -30 0 1 {name=l124 lab=RD}
C {devices/lab_pin.sym} 5020 0 0 1 {name=l125 lab=RT}
C {devices/lab_pin.sym} 5020 30 0 1 {name=l126 lab=RT}
T {one core finger} 5140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5000 180 0 0 {name=RRD w=2u l=1.42u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5000 150 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 5000 210 0 1 {name=l128 lab=RD}
T {rhigh like RD, the core's drain
drop at a finger's current} 5140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 360 0 0 {name=MRT l=0.13u w=20.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 360 0 0 {name=l129 lab=IBIAS}
C {devices/lab_pin.sym} 5020 330 0 1 {name=l130 lab=RT}
C {devices/lab_pin.sym} 5020 360 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 5020 390 0 1 {name=l132 lab=RSR}
T {six times MRC, so RT sits where
the taps sit at code 10} 5140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 540 0 0 {name=SR l=0.13u w=18.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 540 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 5020 510 0 1 {name=l134 lab=RSR}
C {devices/lab_pin.sym} 5020 540 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 5020 570 0 1 {name=l136 lab=VSS}
T {replica of MRT's bit switch} 5140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 5000 780 0 0 {name=ISOR model=isolbox l=6u w=7u spiceprefix=X}
C {devices/lab_pin.sym} 5000 720 0 1 {name=l137 lab=RT}
C {devices/lab_pin.sym} 5000 780 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 5000 840 0 1 {name=l139 lab=VSS}
T {isolated p-well of MRC and MLD} 5140 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1020 0 0 {name=MLD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 1020 0 0 {name=l140 lab=IBIAS}
C {devices/lab_pin.sym} 5020 990 0 1 {name=l141 lab=LD}
C {devices/lab_pin.sym} 5020 1020 0 1 {name=l142 lab=RT}
C {devices/lab_pin.sym} 5020 1050 0 1 {name=l143 lab=RT}
T {conducts once RT falls below IBIAS
less a threshold, the saturation
edge of a tail unit} 5140 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 1200 0 0 {name=MPD l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 1200 0 0 {name=l144 lab=LD}
C {devices/lab_pin.sym} 5020 1170 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 5020 1200 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 5020 1230 0 1 {name=l147 lab=LD}
T {mirror input} 5140 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 1380 0 0 {name=MPM l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 1380 0 0 {name=l148 lab=LD}
C {devices/lab_pin.sym} 5020 1350 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 5020 1380 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 5020 1410 0 1 {name=l151 lab=SH}
T {times 4} 5140 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1560 0 0 {name=MND l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 1560 0 0 {name=l152 lab=SH}
C {devices/lab_pin.sym} 5020 1530 0 1 {name=l153 lab=SH}
C {devices/lab_pin.sym} 5020 1560 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 5020 1590 0 1 {name=l155 lab=VSS}
T {mirror input} 5140 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1740 0 0 {name=MSH l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 1740 0 0 {name=l156 lab=SH}
C {devices/lab_pin.sym} 5020 1710 0 1 {name=l157 lab=IBIAS}
C {devices/lab_pin.sym} 5020 1740 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 5020 1770 0 1 {name=l159 lab=VSS}
T {times 4, so MLD's current is drawn
sixteen times from the mirror node} 5140 1720 0 0 0.2 0.2 {}
T {The replica runs at the core's density and the
tail's, so RT follows the taps' level. Where the
tail would leave saturation (hot, fast devices or
low rppd at 1.14 V), MLD turns on and the mirror
node gives up current until RT recovers. At tt and
ff the limiter is off. Its loop gain is about 1.4
at the slow-passive crossing, with 123 degrees of
phase margin, and below 1 elsewhere, so it limits
softly and does not ring.} 4900 1900 0 0 0.2 0.2 {}
