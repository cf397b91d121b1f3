v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS clock buffer} -100 -420 0 0 0.6 0.6 {}
T {bias mirror} -100 -200 0 0 0.4 0.4 {}
T {gain stage} 600 -200 0 0 0.4 0.4 {}
T {pair with diode loads} 1300 -200 0 0 0.4 0.4 {}
T {push-pull outputs} 2000 -200 0 0 0.4 0.4 {}
T {clamp} 2700 -200 0 0 0.4 0.4 {}
T {level hold at the trip point} 3400 -200 0 0 0.4 0.4 {}
T {first inverters} 4100 -200 0 0 0.4 0.4 {}
T {taper to the spine} 4800 -200 0 0 0.4 0.4 {}
T {unit of the mirrors, 100 uA} 140 -10 0 0 0.2 0.2 {}
T {3 x mirror, 300 uA} 840 -10 0 0 0.2 0.2 {}
T {2 kohm, 0.6 V swing,
steers the pair below fully} 840 170 0 0 0.2 0.2 {}
T {steers 300 uA with
the selector swing} 840 530 0 0 0.2 0.2 {}
T {4 x mirror, 400 uA} 1540 -10 0 0 0.2 0.2 {}
T {keeps the pair's drains near
0.5 V at 1.14 V} 1540 530 0 0 0.2 0.2 {}
T {1 x mirror, 400 uA swing into Q} 2240 -10 0 0 0.2 0.2 {}
T {1 x mirror into the
pull-down diode of Q} 2240 350 0 0 0.2 0.2 {}
T {NMOS diode,
fast second mirror} 2240 710 0 0 0.2 0.2 {}
T {1 x} 2240 1070 0 0 0.2 0.2 {}
T {two diodes each way hold
Q and QB near the level
between edges while the
clock stops} 2940 -10 0 0 0.2 0.2 {}
T {4.6 kohm, a DC gain about
twice that at 4 GHz} 3640 -10 0 0 0.2 0.2 {}
T {twice the first inverter,
input on output} 3640 350 0 0 0.2 0.2 {}
T {150 fF, holds VM against
the edge currents} 3640 590 0 0 0.2 0.2 {}
T {light fan-out,
for gain at 4 GHz} 4340 40 0 0 0.2 0.2 {}
T {dummy, loads XB1
as X2 loads X1} 4340 520 0 0 0.2 0.2 {}
T {fan-out of about 2 per stage} 5040 40 0 0 0.2 0.2 {}
T {ratio below 2, lengthens the
high time the driver shortens} 5040 280 0 0 0.2 0.2 {}
T {about 25 ps edges into
the 56 fF spine} 5040 520 0 0 0.2 0.2 {}
N -20 0 -20 -30 {lab=IBIAS}
N -20 -30 20 -30 {lab=IBIAS}
N 1380 540 1380 570 {lab=D1}
N 1380 570 1420 570 {lab=D1}
N 1380 720 1380 750 {lab=D2}
N 1380 750 1420 750 {lab=D2}
N 2080 720 2080 690 {lab=Y}
N 2080 690 2120 690 {lab=Y}
N 2080 900 2080 870 {lab=Z}
N 2080 870 2120 870 {lab=Z}
N 2780 0 2780 -30 {lab=Q}
N 2780 -30 2820 -30 {lab=Q}
N 2780 180 2780 150 {lab=QC1}
N 2780 150 2820 150 {lab=QC1}
N 2780 360 2780 330 {lab=QB}
N 2780 330 2820 330 {lab=QB}
N 2780 540 2780 510 {lab=QC2}
N 2780 510 2820 510 {lab=QC2}
N 3480 360 3480 450 {lab=VM}
N 3480 450 3480 540 {lab=VM}
N 3520 390 3520 450 {lab=VM}
N 3520 450 3520 510 {lab=VM}
N 3480 450 3520 450 {lab=VM}
N 4180 0 4180 50 {lab=Q}
N 4180 50 4180 100 {lab=Q}
N 4220 30 4220 50 {lab=X1}
N 4220 50 4220 70 {lab=X1}
N 4180 240 4180 290 {lab=QB}
N 4180 290 4180 340 {lab=QB}
N 4220 270 4220 290 {lab=XB1}
N 4220 290 4220 310 {lab=XB1}
N 4180 480 4180 530 {lab=XB1}
N 4180 530 4180 580 {lab=XB1}
N 4220 510 4220 530 {lab=XB2}
N 4220 530 4220 550 {lab=XB2}
N 4880 0 4880 50 {lab=X1}
N 4880 50 4880 100 {lab=X1}
N 4920 30 4920 50 {lab=X2}
N 4920 50 4920 70 {lab=X2}
N 4880 240 4880 290 {lab=X2}
N 4880 290 4880 340 {lab=X2}
N 4920 270 4920 290 {lab=X3}
N 4920 290 4920 310 {lab=X3}
N 4880 480 4880 530 {lab=X3}
N 4880 530 4880 580 {lab=X3}
N 4920 510 4920 530 {lab=OUT}
N 4920 530 4920 550 {lab=OUT}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=IBIAS}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MTG l=0.26u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l4 lab=IBIAS}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=SG}
C {devices/lab_pin.sym} 720 0 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/rppd.sym} 720 180 0 0 {name=RG1 w=0.5u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 150 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 720 210 0 1 {name=l9 lab=GN}
C {sg13g2_pr/rppd.sym} 720 360 0 0 {name=RG2 w=0.5u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 330 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 720 390 0 1 {name=l11 lab=GP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=MG1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 540 0 0 {name=l12 lab=INP}
C {devices/lab_pin.sym} 720 510 0 1 {name=l13 lab=GN}
C {devices/lab_pin.sym} 720 540 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 720 570 0 1 {name=l15 lab=SG}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 720 0 0 {name=MG2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 720 0 0 {name=l16 lab=INN}
C {devices/lab_pin.sym} 720 690 0 1 {name=l17 lab=GP}
C {devices/lab_pin.sym} 720 720 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 720 750 0 1 {name=l19 lab=SG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MT l=0.26u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l20 lab=IBIAS}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l21 lab=S}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=M1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l24 lab=GP}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l25 lab=D1}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l27 lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=M2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l28 lab=GN}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l29 lab=D2}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l31 lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 540 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1420 540 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l34 lab=D1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 720 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l37 lab=D2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l38 lab=D1}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l41 lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 180 0 0 {name=M6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 180 0 0 {name=l42 lab=D2}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l45 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 360 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l46 lab=D2}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l49 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 540 0 0 {name=M8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 540 0 0 {name=l50 lab=D1}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l53 lab=Z}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 720 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l54 lab=Y}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l57 lab=Z}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1080 0 0 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 1080 0 0 {name=l60 lab=Y}
C {devices/lab_pin.sym} 2120 1050 0 1 {name=l61 lab=Q}
C {devices/lab_pin.sym} 2120 1080 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2120 1110 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1260 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 1260 0 0 {name=l64 lab=Z}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l65 lab=QB}
C {devices/lab_pin.sym} 2120 1260 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2120 1290 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l68 lab=Q}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l70 lab=QC1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 180 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l71 lab=QC1}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l73 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 360 0 0 {name=MC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l74 lab=QB}
C {devices/lab_pin.sym} 2820 360 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2820 390 0 1 {name=l76 lab=QC2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 540 0 0 {name=MC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l77 lab=QC2}
C {devices/lab_pin.sym} 2820 540 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l79 lab=Q}
C {sg13g2_pr/rppd.sym} 3520 0 0 0 {name=RA1 w=0.5u l=8.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l80 lab=Q}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l81 lab=VM}
C {sg13g2_pr/rppd.sym} 3520 180 0 0 {name=RA2 w=0.5u l=8.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3520 150 0 1 {name=l82 lab=QB}
C {devices/lab_pin.sym} 3520 210 0 1 {name=l83 lab=VM}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 360 0 0 {name=MI2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 3520 360 0 1 {name=l85 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 540 0 0 {name=MI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 540 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 3520 570 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 3480 450 0 0 {name=l88 lab=VM}
C {sg13g2_pr/cap_cmim.sym} 3520 720 0 0 {name=CM w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 3520 690 0 1 {name=l89 lab=VM}
C {devices/lab_pin.sym} 3520 750 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=M14 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 100 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 100 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 4180 50 0 0 {name=l95 lab=Q}
C {devices/lab_pin.sym} 4220 50 0 1 {name=l96 lab=X1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 240 0 0 {name=M16 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 210 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 4220 240 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 340 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 340 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 4220 370 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 4180 290 0 0 {name=l101 lab=QB}
C {devices/lab_pin.sym} 4220 290 0 1 {name=l102 lab=XB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 480 0 0 {name=M18 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 450 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 4220 480 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 580 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 580 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 4220 610 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 4180 530 0 0 {name=l107 lab=XB1}
C {devices/lab_pin.sym} 4220 530 0 1 {name=l108 lab=XB2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 0 0 0 {name=M20 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 100 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 100 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 4920 130 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 4880 50 0 0 {name=l113 lab=X1}
C {devices/lab_pin.sym} 4920 50 0 1 {name=l114 lab=X2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 240 0 0 {name=M22 l=0.13u w=7.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 210 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 4920 240 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 340 0 0 {name=M21 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 340 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 4920 370 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 4880 290 0 0 {name=l119 lab=X2}
C {devices/lab_pin.sym} 4920 290 0 1 {name=l120 lab=X3}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 480 0 0 {name=M24 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 450 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 4920 480 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 580 0 0 {name=M23 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 580 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 4920 610 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 4880 530 0 0 {name=l125 lab=X3}
C {devices/lab_pin.sym} 4920 530 0 1 {name=l126 lab=OUT}
