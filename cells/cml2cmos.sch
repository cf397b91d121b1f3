v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS clock buffer with output gate} -100 -420 0 0 0.6 0.6 {}
T {bias mirror and tail switches} -100 -200 0 0 0.4 0.4 {}
T {unit of the mirrors, 100 uA} 240 -10 0 0 0.2 0.2 {}
T {passes the bias to the input tail} 240 170 0 0 0.2 0.2 {}
T {clamps the input tail off in hold} 240 350 0 0 0.2 0.2 {}
T {passes the bias to the replica tail} 240 530 0 0 0.2 0.2 {}
T {clamps the replica tail off} 240 710 0 0 0.2 0.2 {}
T {input stage, mirror-loaded pair} 600 -200 0 0 0.4 0.4 {}
T {4 x mirror, 400 uA} 940 -10 0 0 0.2 0.2 {}
T {steers the tail fully
with 0.25 V a side} 940 170 0 0 0.2 0.2 {}
T {mirror pole near 10 GHz} 940 530 0 0 0.2 0.2 {}
T {GP swings about 0.65 V
at 1.14 V and 125 C} 940 710 0 0 0.2 0.2 {}
T {hold at the quiescent level} 1300 -200 0 0 0.4 0.4 {}
T {same tail as MT} 1640 -10 0 0 0.2 0.2 {}
T {Equal halves of the tail, so the
mirror sits at its quiescent
level. Gates on HOLD, so they
are off while the clock runs.} 1640 170 0 0 0.2 0.2 {}
T {ties GP to D1 in hold, which
settles GP in about 100 ps} 1640 530 0 0 0.2 0.2 {}
T {AC coupling, self bias} 2000 -200 0 0 0.4 0.4 {}
T {about 100 fF, passes 85 %
of GP to the first inverter} 2340 -10 0 0 0.2 0.2 {}
T {20 kohm, AX1 recovers in
about 1 ns after a step} 2340 170 0 0 0.2 0.2 {}
T {shorts the first inverter in
hold, so AX1 sits at its trip
point when the clock resumes} 2340 350 0 0 0.2 0.2 {}
T {inverter chain} 2700 -200 0 0 0.4 0.4 {}
T {first inverter, light load
for gain at 4 GHz} 3040 -10 0 0 0.2 0.2 {}
T {fan-out of 1.5} 3040 350 0 0 0.2 0.2 {}
T {fan-out of 2, also clocks
the gate flop and latch} 3040 710 0 0 0.2 0.2 {}
T {output gate and spine driver} 3400 -200 0 0 0.4 0.4 {}
T {NAND with GATE, X4 held high
while GATE is low} 3740 -10 0 0 0.2 0.2 {}
T {about 25 ps edges into the
50 fF spine and its route} 3740 710 0 0 0.2 0.2 {}
T {enable buffer} 4100 -200 0 0 0.4 0.4 {}
T {retimed enable from clk_mux} 4440 -10 0 0 0.2 0.2 {}
T {opening delay} 4800 -200 0 0 0.4 0.4 {}
T {20 kohm} 5140 -10 0 0 0.2 0.2 {}
T {about 30 fF, with RD and the
Schmitt trigger about 1.5 ns} 5140 170 0 0 0.2 0.2 {}
T {empties CD as EN falls} 5140 350 0 0 0.2 0.2 {}
T {Schmitt trigger, regenerates
the slow ramp on DT} 5140 530 0 0 0.2 0.2 {}
T {flop on the rising edge of X3} 5500 -200 0 0 0.4 0.4 {}
T {Synchronises the delayed enable to the clock, so it
reaches the gate latch only during a high phase.
ENB clears it at once.} 5500 -140 0 0 0.2 0.2 {}
T {master, transparent while X3 is low} 5840 -10 0 0 0.2 0.2 {}
T {NAND with ENP clears the master} 5840 350 0 0 0.2 0.2 {}
T {master keeper} 5840 1070 0 0 0.2 0.2 {}
T {flop slave} 6200 -200 0 0 0.4 0.4 {}
T {slave, transparent while X3 is high} 6540 -10 0 0 0.2 0.2 {}
T {NOR with ENB clears Q1} 6540 350 0 0 0.2 0.2 {}
T {slave keeper} 6540 1070 0 0 0.2 0.2 {}
T {gate latches} 6900 -200 0 0 0.4 0.4 {}
T {A latch transparent while X3 is high, then one transparent
while X3 is low, so GATE changes only early in a low phase
and a late Q1 waits a cycle. The NAND never cuts a pulse,
whether the gate opens or closes.} 6900 -160 0 0 0.2 0.2 {}
T {transparent while X3 is high,
wide so LM settles at ss, where
X2 stops short of the rails} 7240 -10 0 0 0.2 0.2 {}
T {clears LM as EN falls, so
the gate closes while the
clock is stopped} 7240 350 0 0 0.2 0.2 {}
T {very weak keeper} 7240 890 0 0 0.2 0.2 {}
T {transparent while X3 is low,
wide so LN settles in about
30 ps of the low phase} 7240 1250 0 0 0.2 0.2 {}
T {weak keeper} 7240 1610 0 0 0.2 0.2 {}
T {drives the NAND's 22.5 um of
gate in about 30 ps} 7240 1970 0 0 0.2 0.2 {}
T {hold while disabled} 7600 -200 0 0 0.4 0.4 {}
T {HOLD rises only after GATE has closed, so
the chain can go to its trip points unseen.} 7600 -140 0 0 0.2 0.2 {}
T {NOR of ENP and GATE} 7940 -10 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=IBIAS}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=EN}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=IBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MGA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l5 lab=GA}
C {devices/lab_pin.sym} 20 180 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 210 0 1 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} -20 180 0 0 {name=l8 lab=RUN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MGA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l9 lab=GA}
C {devices/lab_pin.sym} 20 360 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 390 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -20 360 0 0 {name=l12 lab=HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MGB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l13 lab=GB}
C {devices/lab_pin.sym} 20 540 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 570 0 1 {name=l15 lab=IBIAS}
C {devices/lab_pin.sym} -20 540 0 0 {name=l16 lab=HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MGB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l17 lab=GB}
C {devices/lab_pin.sym} 20 720 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 20 750 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -20 720 0 0 {name=l20 lab=RUN}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MT l=0.26u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l21 lab=S}
C {devices/lab_pin.sym} 720 0 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 720 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l24 lab=GA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 180 0 0 {name=M1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 150 0 1 {name=l25 lab=D1}
C {devices/lab_pin.sym} 720 180 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 720 210 0 1 {name=l27 lab=S}
C {devices/lab_pin.sym} 680 180 0 0 {name=l28 lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=M2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l29 lab=GP}
C {devices/lab_pin.sym} 720 360 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 720 390 0 1 {name=l31 lab=S}
C {devices/lab_pin.sym} 680 360 0 0 {name=l32 lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 540 0 0 {name=M3 l=0.13u w=8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 510 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 720 540 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 720 570 0 1 {name=l35 lab=D1}
C {devices/lab_pin.sym} 680 540 0 0 {name=l36 lab=D1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 720 0 0 {name=M4 l=0.13u w=8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 690 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 720 720 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 720 750 0 1 {name=l39 lab=GP}
C {devices/lab_pin.sym} 680 720 0 0 {name=l40 lab=D1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MTR l=0.26u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l41 lab=SR}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l44 lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=M1R l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l45 lab=D1}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l47 lab=SR}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l48 lab=HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=M2R l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l49 lab=GP}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l51 lab=SR}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l52 lab=HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 540 0 0 {name=MSGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l53 lab=GP}
C {devices/lab_pin.sym} 1420 540 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l55 lab=D1}
C {devices/lab_pin.sym} 1380 540 0 0 {name=l56 lab=HOLD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 720 0 0 {name=MSGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l57 lab=D1}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l59 lab=GP}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l60 lab=RUN}
C {sg13g2_pr/cap_cmim.sym} 2120 0 0 0 {name=CC w=8.2u l=8.2u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l61 lab=GP}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l62 lab=AX1}
C {sg13g2_pr/rppd.sym} 2120 180 0 0 {name=RF w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l63 lab=AX1}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l64 lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=MSWN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l65 lab=AX1}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l67 lab=X1}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l68 lab=HOLD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 540 0 0 {name=MSWP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l69 lab=X1}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l71 lab=AX1}
C {devices/lab_pin.sym} 2080 540 0 0 {name=l72 lab=RUN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l73 lab=X1}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l76 lab=AX1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 180 0 0 {name=MP1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l79 lab=X1}
C {devices/lab_pin.sym} 2780 180 0 0 {name=l80 lab=AX1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 360 0 0 {name=MN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l81 lab=X2}
C {devices/lab_pin.sym} 2820 360 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 2820 390 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2780 360 0 0 {name=l84 lab=X1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 540 0 0 {name=MP2 l=0.13u w=7.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2820 540 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l87 lab=X2}
C {devices/lab_pin.sym} 2780 540 0 0 {name=l88 lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 720 0 0 {name=MN3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l89 lab=X3}
C {devices/lab_pin.sym} 2820 720 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2820 750 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2780 720 0 0 {name=l92 lab=X2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MP3 l=0.13u w=15u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l95 lab=X3}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l96 lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MNA l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l97 lab=X4}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l99 lab=N4}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l100 lab=X3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 180 0 0 {name=MNB l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 150 0 1 {name=l101 lab=N4}
C {devices/lab_pin.sym} 3520 180 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 3520 210 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 3480 180 0 0 {name=l104 lab=GATE}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 360 0 0 {name=MPA l=0.13u w=12.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 3520 360 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 3520 390 0 1 {name=l107 lab=X4}
C {devices/lab_pin.sym} 3480 360 0 0 {name=l108 lab=X3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 540 0 0 {name=MPB l=0.13u w=12.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 510 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 3520 540 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 3520 570 0 1 {name=l111 lab=X4}
C {devices/lab_pin.sym} 3480 540 0 0 {name=l112 lab=GATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 720 0 0 {name=MN5 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 690 0 1 {name=l113 lab=OUT}
C {devices/lab_pin.sym} 3520 720 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 3520 750 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 3480 720 0 0 {name=l116 lab=X4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 900 0 0 {name=MP5 l=0.13u w=30u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 870 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 3520 900 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 3520 930 0 1 {name=l119 lab=OUT}
C {devices/lab_pin.sym} 3480 900 0 0 {name=l120 lab=X4}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=ME1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l121 lab=ENB}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l124 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 180 0 0 {name=ME1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 150 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 4220 180 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 4220 210 0 1 {name=l127 lab=ENB}
C {devices/lab_pin.sym} 4180 180 0 0 {name=l128 lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 360 0 0 {name=ME2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 330 0 1 {name=l129 lab=ENP}
C {devices/lab_pin.sym} 4220 360 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 4220 390 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 4180 360 0 0 {name=l132 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 540 0 0 {name=ME2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 510 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 4220 540 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 4220 570 0 1 {name=l135 lab=ENP}
C {devices/lab_pin.sym} 4180 540 0 0 {name=l136 lab=ENB}
C {sg13g2_pr/rppd.sym} 4920 0 0 0 {name=RD w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l137 lab=ENP}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l138 lab=DT}
C {sg13g2_pr/cap_cmim.sym} 4920 180 0 0 {name=CD w=4.5u l=4.5u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 4920 150 0 1 {name=l139 lab=DT}
C {devices/lab_pin.sym} 4920 210 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 360 0 0 {name=MD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 330 0 1 {name=l141 lab=DT}
C {devices/lab_pin.sym} 4920 360 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 4920 390 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 4880 360 0 0 {name=l144 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 540 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 510 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 4920 540 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 4920 570 0 1 {name=l147 lab=SP}
C {devices/lab_pin.sym} 4880 540 0 0 {name=l148 lab=DT}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 720 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 690 0 1 {name=l149 lab=SP}
C {devices/lab_pin.sym} 4920 720 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 4920 750 0 1 {name=l151 lab=SB}
C {devices/lab_pin.sym} 4880 720 0 0 {name=l152 lab=DT}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 900 0 0 {name=MSP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 870 0 1 {name=l153 lab=SP}
C {devices/lab_pin.sym} 4920 900 0 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 4920 930 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 4880 900 0 0 {name=l156 lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1080 0 0 {name=MSN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 1050 0 1 {name=l157 lab=SN}
C {devices/lab_pin.sym} 4920 1080 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 4920 1110 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 4880 1080 0 0 {name=l160 lab=DT}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1260 0 0 {name=MSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 1230 0 1 {name=l161 lab=SB}
C {devices/lab_pin.sym} 4920 1260 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 4920 1290 0 1 {name=l163 lab=SN}
C {devices/lab_pin.sym} 4880 1260 0 0 {name=l164 lab=DT}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1440 0 0 {name=MSN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 1410 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 4920 1440 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 4920 1470 0 1 {name=l167 lab=SN}
C {devices/lab_pin.sym} 4880 1440 0 0 {name=l168 lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1620 0 0 {name=MSIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 1590 0 1 {name=l169 lab=SD}
C {devices/lab_pin.sym} 4920 1620 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 4920 1650 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 4880 1620 0 0 {name=l172 lab=SB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1800 0 0 {name=MSIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 1770 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 4920 1800 0 1 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 4920 1830 0 1 {name=l175 lab=SD}
C {devices/lab_pin.sym} 4880 1800 0 0 {name=l176 lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 0 0 0 {name=MT1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=l177 lab=MA}
C {devices/lab_pin.sym} 5620 0 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 5620 30 0 1 {name=l179 lab=SD}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l180 lab=X2}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 180 0 0 {name=MT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 150 0 1 {name=l181 lab=SD}
C {devices/lab_pin.sym} 5620 180 0 1 {name=l182 lab=VDD}
C {devices/lab_pin.sym} 5620 210 0 1 {name=l183 lab=MA}
C {devices/lab_pin.sym} 5580 180 0 0 {name=l184 lab=X3}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 360 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 330 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 5620 360 0 1 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 5620 390 0 1 {name=l187 lab=MB}
C {devices/lab_pin.sym} 5580 360 0 0 {name=l188 lab=MA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 540 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 510 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 5620 540 0 1 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 5620 570 0 1 {name=l191 lab=MB}
C {devices/lab_pin.sym} 5580 540 0 0 {name=l192 lab=ENP}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 720 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 690 0 1 {name=l193 lab=MB}
C {devices/lab_pin.sym} 5620 720 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 5620 750 0 1 {name=l195 lab=NA1}
C {devices/lab_pin.sym} 5580 720 0 0 {name=l196 lab=MA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 900 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 870 0 1 {name=l197 lab=NA1}
C {devices/lab_pin.sym} 5620 900 0 1 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 5620 930 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 5580 900 0 0 {name=l200 lab=ENP}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1080 0 0 {name=MF1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 1050 0 1 {name=l201 lab=MF}
C {devices/lab_pin.sym} 5620 1080 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 5620 1110 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 5580 1080 0 0 {name=l204 lab=MB}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1260 0 0 {name=MF1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 1230 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 5620 1260 0 1 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 5620 1290 0 1 {name=l207 lab=MF}
C {devices/lab_pin.sym} 5580 1260 0 0 {name=l208 lab=MB}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1440 0 0 {name=MT2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 1410 0 1 {name=l209 lab=MA}
C {devices/lab_pin.sym} 5620 1440 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 5620 1470 0 1 {name=l211 lab=MF}
C {devices/lab_pin.sym} 5580 1440 0 0 {name=l212 lab=X3}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1620 0 0 {name=MT2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 1590 0 1 {name=l213 lab=MF}
C {devices/lab_pin.sym} 5620 1620 0 1 {name=l214 lab=VDD}
C {devices/lab_pin.sym} 5620 1650 0 1 {name=l215 lab=MA}
C {devices/lab_pin.sym} 5580 1620 0 0 {name=l216 lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 0 0 0 {name=MT3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 -30 0 1 {name=l217 lab=SL}
C {devices/lab_pin.sym} 6320 0 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 6320 30 0 1 {name=l219 lab=MB}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l220 lab=X3}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 180 0 0 {name=MT3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 150 0 1 {name=l221 lab=MB}
C {devices/lab_pin.sym} 6320 180 0 1 {name=l222 lab=VDD}
C {devices/lab_pin.sym} 6320 210 0 1 {name=l223 lab=SL}
C {devices/lab_pin.sym} 6280 180 0 0 {name=l224 lab=X2}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 360 0 0 {name=MO1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 330 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 6320 360 0 1 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 6320 390 0 1 {name=l227 lab=NO1}
C {devices/lab_pin.sym} 6280 360 0 0 {name=l228 lab=SL}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 540 0 0 {name=MO2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 510 0 1 {name=l229 lab=NO1}
C {devices/lab_pin.sym} 6320 540 0 1 {name=l230 lab=VDD}
C {devices/lab_pin.sym} 6320 570 0 1 {name=l231 lab=Q1}
C {devices/lab_pin.sym} 6280 540 0 0 {name=l232 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 720 0 0 {name=MO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 690 0 1 {name=l233 lab=Q1}
C {devices/lab_pin.sym} 6320 720 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 6320 750 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 6280 720 0 0 {name=l236 lab=SL}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 900 0 0 {name=MO4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 870 0 1 {name=l237 lab=Q1}
C {devices/lab_pin.sym} 6320 900 0 1 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 6320 930 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 6280 900 0 0 {name=l240 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 1080 0 0 {name=MF2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 1050 0 1 {name=l241 lab=SF}
C {devices/lab_pin.sym} 6320 1080 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 6320 1110 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 6280 1080 0 0 {name=l244 lab=Q1}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 1260 0 0 {name=MF2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 1230 0 1 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 6320 1260 0 1 {name=l246 lab=VDD}
C {devices/lab_pin.sym} 6320 1290 0 1 {name=l247 lab=SF}
C {devices/lab_pin.sym} 6280 1260 0 0 {name=l248 lab=Q1}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 1440 0 0 {name=MT4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 1410 0 1 {name=l249 lab=SL}
C {devices/lab_pin.sym} 6320 1440 0 1 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 6320 1470 0 1 {name=l251 lab=SF}
C {devices/lab_pin.sym} 6280 1440 0 0 {name=l252 lab=X2}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 1620 0 0 {name=MT4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 1590 0 1 {name=l253 lab=SF}
C {devices/lab_pin.sym} 6320 1620 0 1 {name=l254 lab=VDD}
C {devices/lab_pin.sym} 6320 1650 0 1 {name=l255 lab=SL}
C {devices/lab_pin.sym} 6280 1620 0 0 {name=l256 lab=X3}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 0 0 0 {name=MT6N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 -30 0 1 {name=l257 lab=LM}
C {devices/lab_pin.sym} 7020 0 0 1 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 7020 30 0 1 {name=l259 lab=Q1}
C {devices/lab_pin.sym} 6980 0 0 0 {name=l260 lab=X3}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 180 0 0 {name=MT6P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 150 0 1 {name=l261 lab=Q1}
C {devices/lab_pin.sym} 7020 180 0 1 {name=l262 lab=VDD}
C {devices/lab_pin.sym} 7020 210 0 1 {name=l263 lab=LM}
C {devices/lab_pin.sym} 6980 180 0 0 {name=l264 lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 360 0 0 {name=MCL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 330 0 1 {name=l265 lab=LM}
C {devices/lab_pin.sym} 7020 360 0 1 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 7020 390 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 6980 360 0 0 {name=l268 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 540 0 0 {name=ML2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 510 0 1 {name=l269 lab=LMB}
C {devices/lab_pin.sym} 7020 540 0 1 {name=l270 lab=VSS}
C {devices/lab_pin.sym} 7020 570 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 6980 540 0 0 {name=l272 lab=LM}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 720 0 0 {name=ML2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 690 0 1 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 7020 720 0 1 {name=l274 lab=VDD}
C {devices/lab_pin.sym} 7020 750 0 1 {name=l275 lab=LMB}
C {devices/lab_pin.sym} 6980 720 0 0 {name=l276 lab=LM}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 900 0 0 {name=MK2N l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 870 0 1 {name=l277 lab=LM}
C {devices/lab_pin.sym} 7020 900 0 1 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 7020 930 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 6980 900 0 0 {name=l280 lab=LMB}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 1080 0 0 {name=MK2P l=3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 1050 0 1 {name=l281 lab=VDD}
C {devices/lab_pin.sym} 7020 1080 0 1 {name=l282 lab=VDD}
C {devices/lab_pin.sym} 7020 1110 0 1 {name=l283 lab=LM}
C {devices/lab_pin.sym} 6980 1080 0 0 {name=l284 lab=LMB}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 1260 0 0 {name=MT5N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 1230 0 1 {name=l285 lab=LN}
C {devices/lab_pin.sym} 7020 1260 0 1 {name=l286 lab=VSS}
C {devices/lab_pin.sym} 7020 1290 0 1 {name=l287 lab=LMB}
C {devices/lab_pin.sym} 6980 1260 0 0 {name=l288 lab=X2}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 1440 0 0 {name=MT5P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 1410 0 1 {name=l289 lab=LMB}
C {devices/lab_pin.sym} 7020 1440 0 1 {name=l290 lab=VDD}
C {devices/lab_pin.sym} 7020 1470 0 1 {name=l291 lab=LN}
C {devices/lab_pin.sym} 6980 1440 0 0 {name=l292 lab=X3}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 1620 0 0 {name=MK1N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 1590 0 1 {name=l293 lab=LN}
C {devices/lab_pin.sym} 7020 1620 0 1 {name=l294 lab=VSS}
C {devices/lab_pin.sym} 7020 1650 0 1 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 6980 1620 0 0 {name=l296 lab=GATE}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 1800 0 0 {name=MK1P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 1770 0 1 {name=l297 lab=VDD}
C {devices/lab_pin.sym} 7020 1800 0 1 {name=l298 lab=VDD}
C {devices/lab_pin.sym} 7020 1830 0 1 {name=l299 lab=LN}
C {devices/lab_pin.sym} 6980 1800 0 0 {name=l300 lab=GATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 1980 0 0 {name=MG1N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 1950 0 1 {name=l301 lab=GATE}
C {devices/lab_pin.sym} 7020 1980 0 1 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 7020 2010 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 6980 1980 0 0 {name=l304 lab=LN}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 2160 0 0 {name=MG1P l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 2130 0 1 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 7020 2160 0 1 {name=l306 lab=VDD}
C {devices/lab_pin.sym} 7020 2190 0 1 {name=l307 lab=GATE}
C {devices/lab_pin.sym} 6980 2160 0 0 {name=l308 lab=LN}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 0 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7720 -30 0 1 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 7720 0 0 1 {name=l310 lab=VDD}
C {devices/lab_pin.sym} 7720 30 0 1 {name=l311 lab=NH1}
C {devices/lab_pin.sym} 7680 0 0 0 {name=l312 lab=ENP}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 180 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7720 150 0 1 {name=l313 lab=NH1}
C {devices/lab_pin.sym} 7720 180 0 1 {name=l314 lab=VDD}
C {devices/lab_pin.sym} 7720 210 0 1 {name=l315 lab=HOLD}
C {devices/lab_pin.sym} 7680 180 0 0 {name=l316 lab=GATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 360 0 0 {name=MH3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7720 330 0 1 {name=l317 lab=HOLD}
C {devices/lab_pin.sym} 7720 360 0 1 {name=l318 lab=VSS}
C {devices/lab_pin.sym} 7720 390 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 7680 360 0 0 {name=l320 lab=ENP}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 540 0 0 {name=MH4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7720 510 0 1 {name=l321 lab=HOLD}
C {devices/lab_pin.sym} 7720 540 0 1 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 7720 570 0 1 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 7680 540 0 0 {name=l324 lab=GATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 720 0 0 {name=MH5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7720 690 0 1 {name=l325 lab=RUN}
C {devices/lab_pin.sym} 7720 720 0 1 {name=l326 lab=VSS}
C {devices/lab_pin.sym} 7720 750 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 7680 720 0 0 {name=l328 lab=HOLD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 900 0 0 {name=MH6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7720 870 0 1 {name=l329 lab=VDD}
C {devices/lab_pin.sym} 7720 900 0 1 {name=l330 lab=VDD}
C {devices/lab_pin.sym} 7720 930 0 1 {name=l331 lab=RUN}
C {devices/lab_pin.sym} 7680 900 0 0 {name=l332 lab=HOLD}
