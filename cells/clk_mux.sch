v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML clock selector with retimed enable} -100 -420 0 0 0.6 0.6 {}
T {bias mirror input} -100 -200 0 0 0.4 0.4 {}
T {AC coupling of the inputs} 600 -200 0 0 0.4 0.4 {}
T {input bias} 1300 -200 0 0 0.4 0.4 {}
T {select decode} 2000 -200 0 0 0.4 0.4 {}
T {tail gates switched by SEL} 2700 -200 0 0 0.4 0.4 {}
T {selector stage} 3400 -200 0 0 0.4 0.4 {}
T {feedthrough dummies} 4100 -200 0 0 0.4 0.4 {}
T {latch clocks} 4800 -200 0 0 0.4 0.4 {}
T {enable master latch} 5500 -200 0 0 0.4 0.4 {}
T {enable slave latch} 6200 -200 0 0 0.4 0.4 {}
T {gate stage} 6900 -200 0 0 0.4 0.4 {}
T {unit of the tail mirrors, 100 uA} 140 -10 0 0 0.2 0.2 {}
T {about 100 fF, keeps 95 %
of the tap swing} 840 -10 0 0 0.2 0.2 {}
T {10 kohm, corner near 160 MHz} 840 350 0 0 0.2 0.2 {}
T {13 kohm, input pairs and latch
clocks at about 0.75 VDD} 1540 -10 0 0 0.2 0.2 {}
T {22 uA through the divider} 1540 170 0 0 0.2 0.2 {}
T {holds the bias against input
common-mode ripple} 1540 350 0 0 0.2 0.2 {}
T {Both input pairs stay biased,
so a pair is ready as soon
as SEL returns to it.} 1300 540 0 0 0.2 0.2 {}
T {static, minimum size} 2240 40 0 0 0.2 0.2 {}
T {pass switch to tail A} 2940 -10 0 0 0.2 0.2 {}
T {clamps tail A off} 2940 170 0 0 0.2 0.2 {}
T {1.3 kohm, 0.4 V swing
at 300 uA} 3640 -10 0 0 0.2 0.2 {}
T {steers 300 uA with
the tap swing} 3640 350 0 0 0.2 0.2 {}
T {3 x mirror, 300 uA} 3640 710 0 0 0.2 0.2 {}
T {steers 300 uA with
0.4 V CML swing} 3640 890 0 0 0.2 0.2 {}
T {No tail current. They cancel
the feedthrough of the unused
clock through the gate-drain
capacitance.} 4340 -10 0 0 0.2 0.2 {}
T {about 100 fF against some
8 fF of clock-pair gates} 5040 -10 0 0 0.2 0.2 {}
T {40 kohm, under 7 % droop
in a 2 GHz half period} 5040 350 0 0 0.2 0.2 {}
T {The latch clocks are a level-
shifted copy of the selector
output, so the clock pairs
stay out of triode.} 4800 640 0 0 0.2 0.2 {}
T {4.5 kohm, 0.45 V swing
at 100 uA} 5740 -10 0 0 0.2 0.2 {}
T {CMOS levels from the logic} 5740 350 0 0 0.2 0.2 {}
T {regenerates the held state} 5740 710 0 0 0.2 0.2 {}
T {wide, so the tail keeps
its headroom} 5740 1070 0 0 0.2 0.2 {}
T {1 x mirror, 100 uA} 5740 1430 0 0 0.2 0.2 {}
T {transparent while MP is high} 5500 1800 0 0 0.2 0.2 {}
T {2 kohm, 0.6 V swing
at 300 uA} 6440 -10 0 0 0.2 0.2 {}
T {wide, so the tail keeps
its headroom} 6440 1070 0 0 0.2 0.2 {}
T {3 x mirror, 300 uA for a
fast enable edge} 6440 1430 0 0 0.2 0.2 {}
T {transparent while MP is low} 6200 1560 0 0 0.2 0.2 {}
T {1 kohm, 0.45 V swing at
450 uA and a pole near 6 GHz} 7140 -10 0 0 0.2 0.2 {}
T {low overdrive for full steering} 7140 350 0 0 0.2 0.2 {}
T {wide switch, keeps ST high
enough that XMO4 is off at 125 C} 7140 710 0 0 0.2 0.2 {}
T {4.5 x mirror, 450 uA} 7140 1070 0 0 0.2 0.2 {}
T {OUTP is held low while the
clock is low or the enable
is off.} 6900 1200 0 0 0.2 0.2 {}
N -20 0 -20 -30 {lab=IBIAS}
N -20 -30 20 -30 {lab=IBIAS}
N 2080 0 2080 50 {lab=SEL}
N 2080 50 2080 100 {lab=SEL}
N 2120 30 2120 50 {lab=SELB}
N 2120 50 2120 70 {lab=SELB}
N 5580 1620 5580 1670 {lab=EN}
N 5580 1670 5580 1720 {lab=EN}
N 5620 1650 5620 1670 {lab=ENB}
N 5620 1670 5620 1690 {lab=ENB}
T {CMOS copy of the retimed enable} 7500 -200 0 0 0.4 0.4 {}
T {ENO drives the output gate of cml2cmos, so that gate
closes on the same retimed edge that stops the clock.} 7500 -140 0 0 0.2 0.2 {}
T {0.1 x mirror, 10 uA} 7840 -10 0 0 0.2 0.2 {}
T {compares ENR with ENRB, whose
low level moves from 0.5 to 0.75 V
over the corners} 7840 170 0 0 0.2 0.2 {}
T {restores CMOS edges} 7840 890 0 0 0.2 0.2 {}
T {drives the route to cml2cmos} 7840 1250 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=AP}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=AN}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=BP}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=BN}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=SEL}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=EN}
C {devices/opin.sym} -400 -160 0 0 {name=p9 lab=OUTP}
C {devices/opin.sym} -400 -130 0 0 {name=p10 lab=OUTN}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=IBIAS}
C {devices/opin.sym} -400 -70 0 0 {name=p12 lab=ENO}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CAP w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l4 lab=AP}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 lab=AC_AP}
C {sg13g2_pr/cap_cmim.sym} 720 180 0 0 {name=CAN w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 720 150 0 1 {name=l6 lab=AN}
C {devices/lab_pin.sym} 720 210 0 1 {name=l7 lab=AC_AN}
C {sg13g2_pr/rppd.sym} 720 360 0 0 {name=RAP w=0.5u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 330 0 1 {name=l8 lab=AC_AP}
C {devices/lab_pin.sym} 720 390 0 1 {name=l9 lab=VBI}
C {sg13g2_pr/rppd.sym} 720 540 0 0 {name=RAN w=0.5u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 510 0 1 {name=l10 lab=AC_AN}
C {devices/lab_pin.sym} 720 570 0 1 {name=l11 lab=VBI}
C {sg13g2_pr/cap_cmim.sym} 720 720 0 0 {name=CBP w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 720 690 0 1 {name=l12 lab=BP}
C {devices/lab_pin.sym} 720 750 0 1 {name=l13 lab=AC_BP}
C {sg13g2_pr/cap_cmim.sym} 720 900 0 0 {name=CBN w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 1 {name=l14 lab=BN}
C {devices/lab_pin.sym} 720 930 0 1 {name=l15 lab=AC_BN}
C {sg13g2_pr/rppd.sym} 720 1080 0 0 {name=RBP w=0.5u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l16 lab=AC_BP}
C {devices/lab_pin.sym} 720 1110 0 1 {name=l17 lab=VBI}
C {sg13g2_pr/rppd.sym} 720 1260 0 0 {name=RBN w=0.5u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l18 lab=AC_BN}
C {devices/lab_pin.sym} 720 1290 0 1 {name=l19 lab=VBI}
C {sg13g2_pr/rppd.sym} 1420 0 0 0 {name=RV1 w=0.5u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l21 lab=VBI}
C {sg13g2_pr/rppd.sym} 1420 180 0 0 {name=RV2 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l22 lab=VBI}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1420 360 0 0 {name=CVI w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l24 lab=VBI}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MSI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MSI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 2080 50 0 0 {name=l30 lab=SEL}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l31 lab=SELB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MGA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l32 lab=SELB}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l33 lab=IBIAS}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l35 lab=GA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 180 0 0 {name=MGA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 180 0 0 {name=l36 lab=SEL}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l37 lab=GA}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 360 0 0 {name=MGB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 360 0 0 {name=l40 lab=SEL}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l41 lab=IBIAS}
C {devices/lab_pin.sym} 2820 360 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 2820 390 0 1 {name=l43 lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 540 0 0 {name=MGB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 540 0 0 {name=l44 lab=SELB}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l45 lab=GB}
C {devices/lab_pin.sym} 2820 540 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/rppd.sym} 3520 0 0 0 {name=RM1 w=1u l=4.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l49 lab=MN}
C {sg13g2_pr/rppd.sym} 3520 180 0 0 {name=RM2 w=1u l=4.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3520 150 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 3520 210 0 1 {name=l51 lab=MP}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 360 0 0 {name=MA1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 360 0 0 {name=l52 lab=AC_AP}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l53 lab=MN}
C {devices/lab_pin.sym} 3520 360 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 3520 390 0 1 {name=l55 lab=SA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 540 0 0 {name=MA2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 540 0 0 {name=l56 lab=AC_AN}
C {devices/lab_pin.sym} 3520 510 0 1 {name=l57 lab=MP}
C {devices/lab_pin.sym} 3520 540 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 3520 570 0 1 {name=l59 lab=SA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 720 0 0 {name=MTA l=0.26u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 720 0 0 {name=l60 lab=GA}
C {devices/lab_pin.sym} 3520 690 0 1 {name=l61 lab=SA}
C {devices/lab_pin.sym} 3520 720 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 3520 750 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 900 0 0 {name=MB1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 900 0 0 {name=l64 lab=AC_BP}
C {devices/lab_pin.sym} 3520 870 0 1 {name=l65 lab=MN}
C {devices/lab_pin.sym} 3520 900 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 3520 930 0 1 {name=l67 lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1080 0 0 {name=MB2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 1080 0 0 {name=l68 lab=AC_BN}
C {devices/lab_pin.sym} 3520 1050 0 1 {name=l69 lab=MP}
C {devices/lab_pin.sym} 3520 1080 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 3520 1110 0 1 {name=l71 lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1260 0 0 {name=MTB l=0.26u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 1260 0 0 {name=l72 lab=GB}
C {devices/lab_pin.sym} 3520 1230 0 1 {name=l73 lab=SB}
C {devices/lab_pin.sym} 3520 1260 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 3520 1290 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MAD1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l76 lab=AC_AP}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l77 lab=MP}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l79 lab=SAD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 180 0 0 {name=MAD2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 180 0 0 {name=l80 lab=AC_AN}
C {devices/lab_pin.sym} 4220 150 0 1 {name=l81 lab=MN}
C {devices/lab_pin.sym} 4220 180 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 4220 210 0 1 {name=l83 lab=SAD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 360 0 0 {name=MBD1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 360 0 0 {name=l84 lab=AC_BP}
C {devices/lab_pin.sym} 4220 330 0 1 {name=l85 lab=MP}
C {devices/lab_pin.sym} 4220 360 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 4220 390 0 1 {name=l87 lab=SBD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 540 0 0 {name=MBD2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 540 0 0 {name=l88 lab=AC_BN}
C {devices/lab_pin.sym} 4220 510 0 1 {name=l89 lab=MN}
C {devices/lab_pin.sym} 4220 540 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 4220 570 0 1 {name=l91 lab=SBD}
C {sg13g2_pr/cap_cmim.sym} 4920 0 0 0 {name=CKP w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l92 lab=MP}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l93 lab=CKP}
C {sg13g2_pr/cap_cmim.sym} 4920 180 0 0 {name=CKN w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 4920 150 0 1 {name=l94 lab=MN}
C {devices/lab_pin.sym} 4920 210 0 1 {name=l95 lab=CKN}
C {sg13g2_pr/rppd.sym} 4920 360 0 0 {name=RKP w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4920 330 0 1 {name=l96 lab=CKP}
C {devices/lab_pin.sym} 4920 390 0 1 {name=l97 lab=VBI}
C {sg13g2_pr/rppd.sym} 4920 540 0 0 {name=RKN w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4920 510 0 1 {name=l98 lab=CKN}
C {devices/lab_pin.sym} 4920 570 0 1 {name=l99 lab=VBI}
C {sg13g2_pr/rppd.sym} 5620 0 0 0 {name=RL1 w=0.5u l=8.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 5620 30 0 1 {name=l101 lab=LMN}
C {sg13g2_pr/rppd.sym} 5620 180 0 0 {name=RL2 w=0.5u l=8.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5620 150 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 5620 210 0 1 {name=l103 lab=LMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 360 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 360 0 0 {name=l104 lab=EN}
C {devices/lab_pin.sym} 5620 330 0 1 {name=l105 lab=LMN}
C {devices/lab_pin.sym} 5620 360 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 5620 390 0 1 {name=l107 lab=LA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 540 0 0 {name=ML2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 540 0 0 {name=l108 lab=ENB}
C {devices/lab_pin.sym} 5620 510 0 1 {name=l109 lab=LMP}
C {devices/lab_pin.sym} 5620 540 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 5620 570 0 1 {name=l111 lab=LA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 720 0 0 {name=ML3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 720 0 0 {name=l112 lab=LMP}
C {devices/lab_pin.sym} 5620 690 0 1 {name=l113 lab=LMN}
C {devices/lab_pin.sym} 5620 720 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 5620 750 0 1 {name=l115 lab=LB}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 900 0 0 {name=ML4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 900 0 0 {name=l116 lab=LMN}
C {devices/lab_pin.sym} 5620 870 0 1 {name=l117 lab=LMP}
C {devices/lab_pin.sym} 5620 900 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 5620 930 0 1 {name=l119 lab=LB}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1080 0 0 {name=ML5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 1080 0 0 {name=l120 lab=CKP}
C {devices/lab_pin.sym} 5620 1050 0 1 {name=l121 lab=LA}
C {devices/lab_pin.sym} 5620 1080 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 5620 1110 0 1 {name=l123 lab=LT}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1260 0 0 {name=ML6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 1260 0 0 {name=l124 lab=CKN}
C {devices/lab_pin.sym} 5620 1230 0 1 {name=l125 lab=LB}
C {devices/lab_pin.sym} 5620 1260 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 5620 1290 0 1 {name=l127 lab=LT}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1440 0 0 {name=MLT l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 1440 0 0 {name=l128 lab=IBIAS}
C {devices/lab_pin.sym} 5620 1410 0 1 {name=l129 lab=LT}
C {devices/lab_pin.sym} 5620 1440 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 5620 1470 0 1 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1620 0 0 {name=MEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 1590 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 5620 1620 0 1 {name=l133 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1720 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 1720 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 5620 1750 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 5580 1670 0 0 {name=l136 lab=EN}
C {devices/lab_pin.sym} 5620 1670 0 1 {name=l137 lab=ENB}
C {sg13g2_pr/rppd.sym} 6320 0 0 0 {name=RS1 w=0.5u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6320 -30 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 6320 30 0 1 {name=l139 lab=ENRB}
C {sg13g2_pr/rppd.sym} 6320 180 0 0 {name=RS2 w=0.5u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6320 150 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 6320 210 0 1 {name=l141 lab=ENR}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 360 0 0 {name=MS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6280 360 0 0 {name=l142 lab=LMP}
C {devices/lab_pin.sym} 6320 330 0 1 {name=l143 lab=ENRB}
C {devices/lab_pin.sym} 6320 360 0 1 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 6320 390 0 1 {name=l145 lab=SA2}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 540 0 0 {name=MS2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6280 540 0 0 {name=l146 lab=LMN}
C {devices/lab_pin.sym} 6320 510 0 1 {name=l147 lab=ENR}
C {devices/lab_pin.sym} 6320 540 0 1 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 6320 570 0 1 {name=l149 lab=SA2}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 720 0 0 {name=MS3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6280 720 0 0 {name=l150 lab=ENR}
C {devices/lab_pin.sym} 6320 690 0 1 {name=l151 lab=ENRB}
C {devices/lab_pin.sym} 6320 720 0 1 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 6320 750 0 1 {name=l153 lab=SB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 900 0 0 {name=MS4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6280 900 0 0 {name=l154 lab=ENRB}
C {devices/lab_pin.sym} 6320 870 0 1 {name=l155 lab=ENR}
C {devices/lab_pin.sym} 6320 900 0 1 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 6320 930 0 1 {name=l157 lab=SB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 1080 0 0 {name=MS5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6280 1080 0 0 {name=l158 lab=CKN}
C {devices/lab_pin.sym} 6320 1050 0 1 {name=l159 lab=SA2}
C {devices/lab_pin.sym} 6320 1080 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 6320 1110 0 1 {name=l161 lab=ST2}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 1260 0 0 {name=MS6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6280 1260 0 0 {name=l162 lab=CKP}
C {devices/lab_pin.sym} 6320 1230 0 1 {name=l163 lab=SB2}
C {devices/lab_pin.sym} 6320 1260 0 1 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 6320 1290 0 1 {name=l165 lab=ST2}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 1440 0 0 {name=MST l=0.26u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6280 1440 0 0 {name=l166 lab=IBIAS}
C {devices/lab_pin.sym} 6320 1410 0 1 {name=l167 lab=ST2}
C {devices/lab_pin.sym} 6320 1440 0 1 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 6320 1470 0 1 {name=l169 lab=VSS}
C {sg13g2_pr/rppd.sym} 7020 0 0 0 {name=RO1 w=1u l=3.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 7020 -30 0 1 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 7020 30 0 1 {name=l171 lab=OUTN}
C {sg13g2_pr/rppd.sym} 7020 180 0 0 {name=RO2 w=1u l=3.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 7020 150 0 1 {name=l172 lab=VDD}
C {devices/lab_pin.sym} 7020 210 0 1 {name=l173 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 360 0 0 {name=MO1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6980 360 0 0 {name=l174 lab=MP}
C {devices/lab_pin.sym} 7020 330 0 1 {name=l175 lab=OUTN}
C {devices/lab_pin.sym} 7020 360 0 1 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 7020 390 0 1 {name=l177 lab=NA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 540 0 0 {name=MO2 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6980 540 0 0 {name=l178 lab=MN}
C {devices/lab_pin.sym} 7020 510 0 1 {name=l179 lab=OUTP}
C {devices/lab_pin.sym} 7020 540 0 1 {name=l180 lab=VSS}
C {devices/lab_pin.sym} 7020 570 0 1 {name=l181 lab=NA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 720 0 0 {name=MO3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6980 720 0 0 {name=l182 lab=ENR}
C {devices/lab_pin.sym} 7020 690 0 1 {name=l183 lab=NA}
C {devices/lab_pin.sym} 7020 720 0 1 {name=l184 lab=VSS}
C {devices/lab_pin.sym} 7020 750 0 1 {name=l185 lab=ST}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 900 0 0 {name=MO4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6980 900 0 0 {name=l186 lab=ENRB}
C {devices/lab_pin.sym} 7020 870 0 1 {name=l187 lab=OUTP}
C {devices/lab_pin.sym} 7020 900 0 1 {name=l188 lab=VSS}
C {devices/lab_pin.sym} 7020 930 0 1 {name=l189 lab=ST}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 1080 0 0 {name=MTO l=0.26u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6980 1080 0 0 {name=l190 lab=IBIAS}
C {devices/lab_pin.sym} 7020 1050 0 1 {name=l191 lab=ST}
C {devices/lab_pin.sym} 7020 1080 0 1 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 7020 1110 0 1 {name=l193 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 0 0 0 {name=MEQT l=0.26u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7620 -30 0 1 {name=l194 lab=EQT}
C {devices/lab_pin.sym} 7620 0 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 7620 30 0 1 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 7580 0 0 0 {name=l197 lab=IBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 180 0 0 {name=MEQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7620 150 0 1 {name=l198 lab=EQA}
C {devices/lab_pin.sym} 7620 180 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 7620 210 0 1 {name=l200 lab=EQT}
C {devices/lab_pin.sym} 7580 180 0 0 {name=l201 lab=ENR}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 360 0 0 {name=MEQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7620 330 0 1 {name=l202 lab=EQB}
C {devices/lab_pin.sym} 7620 360 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 7620 390 0 1 {name=l204 lab=EQT}
C {devices/lab_pin.sym} 7580 360 0 0 {name=l205 lab=ENRB}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 540 0 0 {name=MEQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7620 510 0 1 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 7620 540 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 7620 570 0 1 {name=l208 lab=EQA}
C {devices/lab_pin.sym} 7580 540 0 0 {name=l209 lab=EQA}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 720 0 0 {name=MEQ4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7620 690 0 1 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 7620 720 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 7620 750 0 1 {name=l212 lab=EQB}
C {devices/lab_pin.sym} 7580 720 0 0 {name=l213 lab=EQA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 900 0 0 {name=MEC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7620 870 0 1 {name=l214 lab=EOB}
C {devices/lab_pin.sym} 7620 900 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 7620 930 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 7580 900 0 0 {name=l217 lab=EQB}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 1080 0 0 {name=MEC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7620 1050 0 1 {name=l218 lab=VDD}
C {devices/lab_pin.sym} 7620 1080 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 7620 1110 0 1 {name=l220 lab=EOB}
C {devices/lab_pin.sym} 7580 1080 0 0 {name=l221 lab=EQB}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 1260 0 0 {name=MEC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7620 1230 0 1 {name=l222 lab=ENO}
C {devices/lab_pin.sym} 7620 1260 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 7620 1290 0 1 {name=l224 lab=VSS}
C {devices/lab_pin.sym} 7580 1260 0 0 {name=l225 lab=EOB}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 1440 0 0 {name=MEC4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7620 1410 0 1 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 7620 1440 0 1 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 7620 1470 0 1 {name=l228 lab=ENO}
C {devices/lab_pin.sym} 7580 1440 0 0 {name=l229 lab=EOB}
