v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary coarse capacitor bank of 127 equal units, retimed} -100 -520 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=GP}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=GN}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=C0}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=C1}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=C2}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=C3}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=C4}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=C5}
C {devices/ipin.sym} -400 -70 0 0 {name=p12 lab=C6}
T {off level VOFF for the switch and discharge gates} 0 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=RO w=0.5u l=156u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VOFF}
T {about 81 kohm, 11 uA into MO} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MO l=0.13u w=120u ng=800 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 180 0 0 {name=l3 lab=VOFF}
C {devices/lab_pin.sym} 20 150 0 1 {name=l4 lab=VOFF}
C {devices/lab_pin.sym} 20 180 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 20 210 0 1 {name=l6 lab=VSS}
T {800 minimum fingers, a mirror of the
discharge devices, so an off one carries
about an 800th of MO's current (16 to 28 nA
at tt and ff) whatever the threshold} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 20 400 0 0 {name=CO w=70u l=70u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l7 lab=VOFF}
C {devices/lab_pin.sym} 20 430 0 1 {name=l8 lab=VSS}
T {7.4 pF, takes the charge of falling
gates at a carry} 140 390 0 0 0.2 0.2 {}
T {VOFF sits near 0.3 V. A lower level starves the discharge
devices, and an off node then creeps up on its leaks for
a tenth of a millisecond. A higher one opens the off
switches at the bottom of their swing. With the gates at
VSS the MSB switch saw 1.69 V from gate to drain at ff.} 0 520 0 0 0.2 0.2 {}
T {pull device gate VP, a threshold plus 0.05 V} 900 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 920 0 0 0 {name=RP w=0.5u l=414u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 920 30 0 1 {name=l10 lab=VP}
T {about 215 kohm, 3.1 uA into MP} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MP l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 180 0 0 {name=l11 lab=VP}
C {devices/lab_pin.sym} 920 150 0 1 {name=l12 lab=VP}
C {devices/lab_pin.sym} 920 180 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 920 210 0 1 {name=l14 lab=VS}
T {replica of the pull devices, 32
minimum fingers near threshold at
0.1 uA a finger} 1040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 400 0 0 {name=RS w=0.5u l=31u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 370 0 1 {name=l15 lab=VS}
C {devices/lab_pin.sym} 920 430 0 1 {name=l16 lab=VSS}
T {16 kohm, lifts the replica's source
by 0.05 V} 1040 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 580 0 0 {name=CV w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 920 550 0 1 {name=l17 lab=VP}
C {devices/lab_pin.sym} 920 610 0 1 {name=l18 lab=VSS}
T {1 pF against the pull devices'
coupling} 1040 570 0 0 0.2 0.2 {}
T {A pull device with VP on its gate conducts where its node
dips to about the replica's source, so an off node's
bottom settles near 0.06 V and its peak, the bottom plus
its swing of about 1.5 V, stays under 1.6 V at ff. With
the source lifted 0.1 V the peak reached 1.605 V there.} 900 700 0 0 0.2 0.2 {}
T {estimated routes, 2 fF and 0.2 fF a micrometre} 1800 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 1820 0 0 0 {name=WVOFF model=cparasitic C=141f spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l19 lab=VOFF}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l20 lab=VSS}
T {695 um} 1940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 180 0 0 {name=WVP model=cparasitic C=141f spiceprefix=X}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l21 lab=VP}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l22 lab=VSS}
T {695 um} 1940 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 360 0 0 {name=WD0 model=cparasitic C=9f spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l23 lab=D0}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l24 lab=VSS}
T {35 um} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 540 0 0 {name=WDB0 model=cparasitic C=9f spiceprefix=X}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l25 lab=DB0}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l26 lab=VSS}
T {35 um} 1940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 720 0 0 {name=WD1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l27 lab=D1}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l28 lab=VSS}
T {40 um} 1940 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 900 0 0 {name=WDB1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l29 lab=DB1}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l30 lab=VSS}
T {40 um} 1940 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1080 0 0 {name=WD2 model=cparasitic C=12f spiceprefix=X}
C {devices/lab_pin.sym} 1820 1050 0 1 {name=l31 lab=D2}
C {devices/lab_pin.sym} 1820 1110 0 1 {name=l32 lab=VSS}
T {50 um} 1940 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1260 0 0 {name=WDB2 model=cparasitic C=12f spiceprefix=X}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l33 lab=DB2}
C {devices/lab_pin.sym} 1820 1290 0 1 {name=l34 lab=VSS}
T {50 um} 1940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1440 0 0 {name=WD3 model=cparasitic C=16f spiceprefix=X}
C {devices/lab_pin.sym} 1820 1410 0 1 {name=l35 lab=D3}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l36 lab=VSS}
T {70 um} 1940 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1620 0 0 {name=WDB3 model=cparasitic C=16f spiceprefix=X}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l37 lab=DB3}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l38 lab=VSS}
T {70 um} 1940 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1800 0 0 {name=WD4 model=cparasitic C=24f spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l39 lab=D4}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l40 lab=VSS}
T {110 um} 1940 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1980 0 0 {name=WDB4 model=cparasitic C=24f spiceprefix=X}
C {devices/lab_pin.sym} 1820 1950 0 1 {name=l41 lab=DB4}
C {devices/lab_pin.sym} 1820 2010 0 1 {name=l42 lab=VSS}
T {110 um} 1940 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 2160 0 0 {name=WD5 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 1820 2130 0 1 {name=l43 lab=D5}
C {devices/lab_pin.sym} 1820 2190 0 1 {name=l44 lab=VSS}
T {190 um} 1940 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 2340 0 0 {name=WDB5 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 1820 2310 0 1 {name=l45 lab=DB5}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l46 lab=VSS}
T {190 um} 1940 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 2520 0 0 {name=WD6 model=cparasitic C=72f spiceprefix=X}
C {devices/lab_pin.sym} 1820 2490 0 1 {name=l47 lab=D6}
C {devices/lab_pin.sym} 1820 2550 0 1 {name=l48 lab=VSS}
T {350 um} 1940 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 2700 0 0 {name=WDB6 model=cparasitic C=72f spiceprefix=X}
C {devices/lab_pin.sym} 1820 2670 0 1 {name=l49 lab=DB6}
C {devices/lab_pin.sym} 1820 2730 0 1 {name=l50 lab=VSS}
T {350 um} 1940 2690 0 0 0.2 0.2 {}
T {Each bit line runs 5 um a unit along its units and
30 um from its driver. VOFF and VP pass every unit.} 1800 2920 0 0 0.2 0.2 {}
T {bit drivers, sized from each line's units and route} 2700 -200 0 0 0.4 0.4 {}
T {route is the line's estimated wire load (WD<k>),
so every driver has the same delay from CLK} 2700 1350 0 0 0.2 0.2 {}
C {cells/coarse_driver.sym} 2800 0 0 0 {name=XD0 scale=1 route=9f}
C {devices/lab_pin.sym} 2720 -40 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 2720 -20 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l53 lab=CLK}
C {devices/lab_pin.sym} 2720 20 0 0 {name=l54 lab=C0}
C {devices/lab_pin.sym} 2880 -40 0 1 {name=l55 lab=D0}
C {devices/lab_pin.sym} 2880 -20 0 1 {name=l56 lab=DB0}
C {devices/lab_pin.sym} 2880 0 0 1 {name=l57 lab=VOFF}
C {cells/coarse_driver.sym} 2800 200 0 0 {name=XD1 scale=2 route=10f}
C {devices/lab_pin.sym} 2720 160 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 2720 180 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l60 lab=CLK}
C {devices/lab_pin.sym} 2720 220 0 0 {name=l61 lab=C1}
C {devices/lab_pin.sym} 2880 160 0 1 {name=l62 lab=D1}
C {devices/lab_pin.sym} 2880 180 0 1 {name=l63 lab=DB1}
C {devices/lab_pin.sym} 2880 200 0 1 {name=l64 lab=VOFF}
C {cells/coarse_driver.sym} 2800 400 0 0 {name=XD2 scale=4 route=12f}
C {devices/lab_pin.sym} 2720 360 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 2720 380 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l67 lab=CLK}
C {devices/lab_pin.sym} 2720 420 0 0 {name=l68 lab=C2}
C {devices/lab_pin.sym} 2880 360 0 1 {name=l69 lab=D2}
C {devices/lab_pin.sym} 2880 380 0 1 {name=l70 lab=DB2}
C {devices/lab_pin.sym} 2880 400 0 1 {name=l71 lab=VOFF}
C {cells/coarse_driver.sym} 2800 600 0 0 {name=XD3 scale=8 route=16f}
C {devices/lab_pin.sym} 2720 560 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 2720 580 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l74 lab=CLK}
C {devices/lab_pin.sym} 2720 620 0 0 {name=l75 lab=C3}
C {devices/lab_pin.sym} 2880 560 0 1 {name=l76 lab=D3}
C {devices/lab_pin.sym} 2880 580 0 1 {name=l77 lab=DB3}
C {devices/lab_pin.sym} 2880 600 0 1 {name=l78 lab=VOFF}
C {cells/coarse_driver.sym} 2800 800 0 0 {name=XD4 scale=16 route=24f}
C {devices/lab_pin.sym} 2720 760 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 2720 780 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 2720 800 0 0 {name=l81 lab=CLK}
C {devices/lab_pin.sym} 2720 820 0 0 {name=l82 lab=C4}
C {devices/lab_pin.sym} 2880 760 0 1 {name=l83 lab=D4}
C {devices/lab_pin.sym} 2880 780 0 1 {name=l84 lab=DB4}
C {devices/lab_pin.sym} 2880 800 0 1 {name=l85 lab=VOFF}
C {cells/coarse_driver.sym} 2800 1000 0 0 {name=XD5 scale=32 route=40f}
C {devices/lab_pin.sym} 2720 960 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 2720 980 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2720 1000 0 0 {name=l88 lab=CLK}
C {devices/lab_pin.sym} 2720 1020 0 0 {name=l89 lab=C5}
C {devices/lab_pin.sym} 2880 960 0 1 {name=l90 lab=D5}
C {devices/lab_pin.sym} 2880 980 0 1 {name=l91 lab=DB5}
C {devices/lab_pin.sym} 2880 1000 0 1 {name=l92 lab=VOFF}
C {cells/coarse_driver.sym} 2800 1200 0 0 {name=XD6 scale=64 route=72f}
C {devices/lab_pin.sym} 2720 1160 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2720 1180 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l95 lab=CLK}
C {devices/lab_pin.sym} 2720 1220 0 0 {name=l96 lab=C6}
C {devices/lab_pin.sym} 2880 1160 0 1 {name=l97 lab=D6}
C {devices/lab_pin.sym} 2880 1180 0 1 {name=l98 lab=DB6}
C {devices/lab_pin.sym} 2880 1200 0 1 {name=l99 lab=VOFF}
T {units, 2^k of bit k, as the layout places them} 3300 -200 0 0 0.4 0.4 {}
T {units, 2^k of bit k, as the layout places them} 3300 -200 0 0 0.4 0.4 {}
T {Each bit is one instance array of identical units,
netlisted as 2^k instances, so every unit keeps
its own switch nodes as the drawn bank does.} 3300 1500 0 0 0.2 0.2 {}
T {bit 0, 1 unit} 3300 -100 0 0 0.3 0.3 {}
C {cells/coarse_unit.sym} 3400 0 0 0 {name=XU0[0:0]}
C {devices/lab_pin.sym} 3320 -40 0 0 {name=l1000 lab=GP}
C {devices/lab_pin.sym} 3320 -20 0 0 {name=l1001 lab=GN}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l1002 lab=D0}
C {devices/lab_pin.sym} 3320 20 0 0 {name=l1003 lab=DB0}
C {devices/lab_pin.sym} 3480 -40 0 1 {name=l1004 lab=VP}
C {devices/lab_pin.sym} 3480 -20 0 1 {name=l1005 lab=VSS}
T {bit 1, 2 units} 3300 100 0 0 0.3 0.3 {}
C {cells/coarse_unit.sym} 3400 200 0 0 {name=XU1[1:0]}
C {devices/lab_pin.sym} 3320 160 0 0 {name=l1006 lab=GP}
C {devices/lab_pin.sym} 3320 180 0 0 {name=l1007 lab=GN}
C {devices/lab_pin.sym} 3320 200 0 0 {name=l1008 lab=D1}
C {devices/lab_pin.sym} 3320 220 0 0 {name=l1009 lab=DB1}
C {devices/lab_pin.sym} 3480 160 0 1 {name=l1010 lab=VP}
C {devices/lab_pin.sym} 3480 180 0 1 {name=l1011 lab=VSS}
T {bit 2, 4 units} 3300 300 0 0 0.3 0.3 {}
C {cells/coarse_unit.sym} 3400 400 0 0 {name=XU2[3:0]}
C {devices/lab_pin.sym} 3320 360 0 0 {name=l1012 lab=GP}
C {devices/lab_pin.sym} 3320 380 0 0 {name=l1013 lab=GN}
C {devices/lab_pin.sym} 3320 400 0 0 {name=l1014 lab=D2}
C {devices/lab_pin.sym} 3320 420 0 0 {name=l1015 lab=DB2}
C {devices/lab_pin.sym} 3480 360 0 1 {name=l1016 lab=VP}
C {devices/lab_pin.sym} 3480 380 0 1 {name=l1017 lab=VSS}
T {bit 3, 8 units} 3300 500 0 0 0.3 0.3 {}
C {cells/coarse_unit.sym} 3400 600 0 0 {name=XU3[7:0]}
C {devices/lab_pin.sym} 3320 560 0 0 {name=l1018 lab=GP}
C {devices/lab_pin.sym} 3320 580 0 0 {name=l1019 lab=GN}
C {devices/lab_pin.sym} 3320 600 0 0 {name=l1020 lab=D3}
C {devices/lab_pin.sym} 3320 620 0 0 {name=l1021 lab=DB3}
C {devices/lab_pin.sym} 3480 560 0 1 {name=l1022 lab=VP}
C {devices/lab_pin.sym} 3480 580 0 1 {name=l1023 lab=VSS}
T {bit 4, 16 units} 3300 700 0 0 0.3 0.3 {}
C {cells/coarse_unit.sym} 3400 800 0 0 {name=XU4[15:0]}
C {devices/lab_pin.sym} 3320 760 0 0 {name=l1024 lab=GP}
C {devices/lab_pin.sym} 3320 780 0 0 {name=l1025 lab=GN}
C {devices/lab_pin.sym} 3320 800 0 0 {name=l1026 lab=D4}
C {devices/lab_pin.sym} 3320 820 0 0 {name=l1027 lab=DB4}
C {devices/lab_pin.sym} 3480 760 0 1 {name=l1028 lab=VP}
C {devices/lab_pin.sym} 3480 780 0 1 {name=l1029 lab=VSS}
T {bit 5, 32 units} 3300 900 0 0 0.3 0.3 {}
C {cells/coarse_unit.sym} 3400 1000 0 0 {name=XU5[31:0]}
C {devices/lab_pin.sym} 3320 960 0 0 {name=l1030 lab=GP}
C {devices/lab_pin.sym} 3320 980 0 0 {name=l1031 lab=GN}
C {devices/lab_pin.sym} 3320 1000 0 0 {name=l1032 lab=D5}
C {devices/lab_pin.sym} 3320 1020 0 0 {name=l1033 lab=DB5}
C {devices/lab_pin.sym} 3480 960 0 1 {name=l1034 lab=VP}
C {devices/lab_pin.sym} 3480 980 0 1 {name=l1035 lab=VSS}
T {bit 6, 64 units} 3300 1100 0 0 0.3 0.3 {}
C {cells/coarse_unit.sym} 3400 1200 0 0 {name=XU6[63:0]}
C {devices/lab_pin.sym} 3320 1160 0 0 {name=l1036 lab=GP}
C {devices/lab_pin.sym} 3320 1180 0 0 {name=l1037 lab=GN}
C {devices/lab_pin.sym} 3320 1200 0 0 {name=l1038 lab=D6}
C {devices/lab_pin.sym} 3320 1220 0 0 {name=l1039 lab=DB6}
C {devices/lab_pin.sym} 3480 1160 0 1 {name=l1040 lab=VP}
C {devices/lab_pin.sym} 3480 1180 0 1 {name=l1041 lab=VSS}
