v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM bang-bang detector} -300 -1140 0 0 0.6 0.6 {}
T {input delay} 0 -1020 0 0 0.4 0.4 {}
T {The two inverters delay DIV and DIVB by about the time the latch takes
from the CLK crossing to its effective sampling instant (about 60 ps at tt),
so the flip point sits near zero skew at the pins.} 0 -980 0 0 0.2 0.2 {}
T {1.5x NMOS for a
mid-rail threshold} 130 -744 0 0 0.2 0.2 {}
T {wide first stage,
low delay mismatch} 130 -690 0 0 0.2 0.2 {}
T {1.5x NMOS} 430 -744 0 0 0.2 0.2 {}
T {strength sets the
compensating delay} 430 -690 0 0 0.2 0.2 {}
T {as XM2} 130 -424 0 0 0.2 0.2 {}
T {as XM1} 130 -370 0 0 0.2 0.2 {}
T {as XM4} 430 -424 0 0 0.2 0.2 {}
T {as XM3} 430 -370 0 0 0.2 0.2 {}
T {precharge} 820 -920 0 0 0.4 0.4 {}
T {precharge} 1880 -920 0 0 0.4 0.4 {}
T {regenerative latch} 1440 -920 0 0 0.4 0.4 {}
T {clocked tail and input pair} 960 -500 0 0 0.4 0.4 {}
T {as XM18} 890 -722 0 1 0.2 0.2 {}
T {4 ns of precharge
needs little} 1140 -722 0 1 0.2 0.2 {}
T {restores the losing side} 1390 -722 0 1 0.2 0.2 {}
T {as XM14} 1710 -722 0 0 0.2 0.2 {}
T {as XM18} 1960 -722 0 0 0.2 0.2 {}
T {as XM18} 2210 -722 0 0 0.2 0.2 {}
T {half the input pair,
fast regeneration} 1390 -562 0 1 0.2 0.2 {}
T {as XM12} 1710 -562 0 0 0.2 0.2 {}
T {offset sigma about 8 mV} 1390 -402 0 1 0.2 0.2 {}
T {as XM10} 1710 -402 0 0 0.2 0.2 {}
T {light load on the
reference buffer} 1640 -275 0 0 0.2 0.2 {}
T {latch completion} 1900 -560 0 0 0.4 0.4 {}
T {The inputs still move after the decision, which can starve the winning
side through its input device and leave OA and OB half way. This weak
pair finishes the regeneration from the tail.} 1900 -520 0 0 0.2 0.2 {}
T {weak: its current mismatch
reaches OA and OB past
the input pair, so long L
halves the current and
doubles the area} 2115 -350 0 0 0.2 0.2 {}
T {as XM16} 2415 -350 0 0 0.2 0.2 {}
T {output buffers} 2500 -1020 0 0 0.4 0.4 {}
T {The inverters keep the set-reset latch's state off OA and OB,
so the decision does not depend on the previous one.} 2500 -980 0 0 0.2 0.2 {}
T {minimum load on OA} 2630 -744 0 0 0.2 0.2 {}
T {minimum load on OA} 2630 -690 0 0 0.2 0.2 {}
T {drives one NAND input} 2930 -744 0 0 0.2 0.2 {}
T {drives one NAND input} 2930 -690 0 0 0.2 0.2 {}
T {minimum load on OB} 2630 -244 0 0 0.2 0.2 {}
T {minimum load on OB} 2630 -190 0 0 0.2 0.2 {}
T {drives one NAND input} 2930 -244 0 0 0.2 0.2 {}
T {drives one NAND input} 2930 -190 0 0 0.2 0.2 {}
T {NAND set-reset latch} 3100 -1020 0 0 0.4 0.4 {}
T {small, drives the
retiming flop} 3180 -762 0 0 0.2 0.2 {}
T {small feedback} 3430 -762 0 0 0.2 0.2 {}
T {small, drives the
retiming flop} 3180 -602 0 0 0.2 0.2 {}
T {small feedback} 3180 -462 0 0 0.2 0.2 {}
T {as XM30} 3180 -262 0 0 0.2 0.2 {}
T {as XM31} 3430 -262 0 0 0.2 0.2 {}
T {as XM32} 3180 -102 0 0 0.2 0.2 {}
T {as XM33} 3180 38 0 0 0.2 0.2 {}
N 0 -700 80 -700 {lab=INP}
N 80 -780 80 -700 {lab=INP}
N 80 -700 80 -620 {lab=INP}
N 120 -780 120 -810 {lab=VDD}
N 120 -810 120 -840 {lab=VDD}
N 120 -650 120 -700 {lab=DP1}
N 120 -700 120 -750 {lab=DP1}
N 120 -620 120 -590 {lab=VSS}
N 120 -590 120 -560 {lab=VSS}
N 120 -700 330 -700 {lab=DP1}
N 330 -700 380 -700 {lab=DP1}
N 380 -780 380 -700 {lab=DP1}
N 380 -700 380 -620 {lab=DP1}
N 420 -780 420 -810 {lab=VDD}
N 420 -810 420 -840 {lab=VDD}
N 420 -650 420 -700 {lab=GP}
N 420 -700 420 -750 {lab=GP}
N 420 -620 420 -590 {lab=VSS}
N 420 -590 420 -560 {lab=VSS}
N 420 -700 580 -700 {lab=GP}
N 0 -380 80 -380 {lab=INN}
N 80 -460 80 -380 {lab=INN}
N 80 -380 80 -300 {lab=INN}
N 120 -460 120 -490 {lab=VDD}
N 120 -490 120 -520 {lab=VDD}
N 120 -330 120 -380 {lab=DN1}
N 120 -380 120 -430 {lab=DN1}
N 120 -300 120 -270 {lab=VSS}
N 120 -270 120 -240 {lab=VSS}
N 120 -380 330 -380 {lab=DN1}
N 330 -380 380 -380 {lab=DN1}
N 380 -460 380 -380 {lab=DN1}
N 380 -380 380 -300 {lab=DN1}
N 420 -460 420 -490 {lab=VDD}
N 420 -490 420 -520 {lab=VDD}
N 420 -330 420 -380 {lab=GN}
N 420 -380 420 -430 {lab=GN}
N 420 -300 420 -270 {lab=VSS}
N 420 -270 420 -240 {lab=VSS}
N 420 -380 580 -380 {lab=GN}
N 900 -760 900 -790 {lab=VDD}
N 900 -790 900 -820 {lab=VDD}
N 900 -730 900 -700 {lab=DP}
N 1150 -760 1150 -790 {lab=VDD}
N 1150 -790 1150 -820 {lab=VDD}
N 1150 -730 1150 -690 {lab=OA}
N 1150 -690 1400 -690 {lab=OA}
N 1400 -760 1400 -790 {lab=VDD}
N 1400 -790 1400 -820 {lab=VDD}
N 1400 -730 1400 -690 {lab=OA}
N 1400 -690 1400 -650 {lab=OA}
N 1400 -650 1400 -630 {lab=OA}
N 1400 -690 1660 -640 {lab=OA}
N 1660 -760 1660 -640 {lab=OA}
N 1660 -640 1660 -600 {lab=OA}
N 1440 -760 1440 -640 {lab=OB}
N 1440 -640 1440 -600 {lab=OB}
N 1700 -690 1440 -640 {lab=OB}
N 1700 -760 1700 -790 {lab=VDD}
N 1700 -790 1700 -820 {lab=VDD}
N 1700 -730 1700 -690 {lab=OB}
N 1700 -690 1700 -650 {lab=OB}
N 1700 -650 1700 -630 {lab=OB}
N 1700 -690 1950 -690 {lab=OB}
N 1950 -760 1950 -790 {lab=VDD}
N 1950 -790 1950 -820 {lab=VDD}
N 1950 -730 1950 -690 {lab=OB}
N 2200 -760 2200 -790 {lab=VDD}
N 2200 -790 2200 -820 {lab=VDD}
N 2200 -730 2200 -700 {lab=DN}
N 1400 -570 1400 -520 {lab=DP}
N 1400 -520 1400 -470 {lab=DP}
N 1700 -570 1700 -520 {lab=DN}
N 1700 -520 1700 -470 {lab=DN}
N 1400 -410 1400 -350 {lab=TAIL}
N 1400 -350 1550 -350 {lab=TAIL}
N 1550 -350 1700 -350 {lab=TAIL}
N 1700 -410 1700 -350 {lab=TAIL}
N 1550 -350 1550 -290 {lab=TAIL}
N 1450 -260 1510 -260 {lab=CLK}
N 1550 -260 1550 -230 {lab=VSS}
N 1550 -230 1550 -200 {lab=VSS}
N 2020 -370 2020 -410 {lab=OA}
N 2020 -310 2020 -270 {lab=TAIL}
N 2320 -370 2320 -410 {lab=OB}
N 2320 -310 2320 -270 {lab=TAIL}
N 2520 -700 2580 -700 {lab=OA}
N 2580 -780 2580 -700 {lab=OA}
N 2580 -700 2580 -620 {lab=OA}
N 2620 -780 2620 -810 {lab=VDD}
N 2620 -810 2620 -840 {lab=VDD}
N 2620 -650 2620 -700 {lab=AB}
N 2620 -700 2620 -750 {lab=AB}
N 2620 -620 2620 -590 {lab=VSS}
N 2620 -590 2620 -560 {lab=VSS}
N 2620 -700 2830 -700 {lab=AB}
N 2830 -700 2880 -700 {lab=AB}
N 2880 -780 2880 -700 {lab=AB}
N 2880 -700 2880 -620 {lab=AB}
N 2920 -780 2920 -810 {lab=VDD}
N 2920 -810 2920 -840 {lab=VDD}
N 2920 -650 2920 -700 {lab=SETB}
N 2920 -700 2920 -750 {lab=SETB}
N 2920 -620 2920 -590 {lab=VSS}
N 2920 -590 2920 -560 {lab=VSS}
N 2920 -700 3040 -700 {lab=SETB}
N 3040 -700 3130 -700 {lab=SETB}
N 2520 -200 2580 -200 {lab=OB}
N 2580 -280 2580 -200 {lab=OB}
N 2580 -200 2580 -120 {lab=OB}
N 2620 -280 2620 -310 {lab=VDD}
N 2620 -310 2620 -340 {lab=VDD}
N 2620 -150 2620 -200 {lab=BB}
N 2620 -200 2620 -250 {lab=BB}
N 2620 -120 2620 -90 {lab=VSS}
N 2620 -90 2620 -60 {lab=VSS}
N 2620 -200 2830 -200 {lab=BB}
N 2830 -200 2880 -200 {lab=BB}
N 2880 -280 2880 -200 {lab=BB}
N 2880 -200 2880 -120 {lab=BB}
N 2920 -280 2920 -310 {lab=VDD}
N 2920 -310 2920 -340 {lab=VDD}
N 2920 -150 2920 -200 {lab=RESETB}
N 2920 -200 2920 -250 {lab=RESETB}
N 2920 -120 2920 -90 {lab=VSS}
N 2920 -90 2920 -60 {lab=VSS}
N 2920 -200 3040 -200 {lab=RESETB}
N 3040 -200 3130 -200 {lab=RESETB}
N 3130 -800 3130 -700 {lab=SETB}
N 3130 -700 3130 -640 {lab=SETB}
N 3170 -800 3170 -830 {lab=VDD}
N 3170 -830 3170 -860 {lab=VDD}
N 3420 -800 3420 -830 {lab=VDD}
N 3420 -830 3420 -860 {lab=VDD}
N 3170 -770 3170 -720 {lab=OUTP}
N 3420 -770 3420 -720 {lab=OUTP}
N 3170 -720 3420 -720 {lab=OUTP}
N 3420 -720 3560 -720 {lab=OUTP}
N 3170 -720 3170 -670 {lab=OUTP}
N 3170 -610 3170 -570 {lab=SP}
N 3170 -570 3170 -530 {lab=SP}
N 3170 -500 3170 -470 {lab=VSS}
N 3170 -470 3170 -430 {lab=VSS}
N 3130 -300 3130 -200 {lab=RESETB}
N 3130 -200 3130 -140 {lab=RESETB}
N 3170 -300 3170 -330 {lab=VDD}
N 3170 -330 3170 -360 {lab=VDD}
N 3420 -300 3420 -330 {lab=VDD}
N 3420 -330 3420 -360 {lab=VDD}
N 3170 -270 3170 -220 {lab=OUTN}
N 3420 -270 3420 -220 {lab=OUTN}
N 3170 -220 3420 -220 {lab=OUTN}
N 3420 -220 3560 -220 {lab=OUTN}
N 3170 -220 3170 -170 {lab=OUTN}
N 3170 -110 3170 -70 {lab=SN}
N 3170 -70 3170 -30 {lab=SN}
N 3170 0 3170 30 {lab=VSS}
N 3170 30 3170 70 {lab=VSS}
C {devices/iopin.sym} -300 -1020 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -990 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 1450 -260 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 0 -700 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 0 -380 0 0 {name=p5 lab=INN}
C {devices/opin.sym} 3560 -720 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} 3560 -220 0 0 {name=p7 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -620 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -780 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -620 0 0 {name=M3 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -780 0 0 {name=M4 l=0.13u w=0.825u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -460 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M7 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -460 0 0 {name=M8 l=0.13u w=0.825u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -840 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l2 lab=VSS}
C {devices/lab_wire.sym} 330 -700 0 0 {name=l3 lab=DP1}
C {devices/lab_pin.sym} 420 -840 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 580 -700 0 1 {name=l6 lab=GP}
C {devices/lab_pin.sym} 120 -520 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l8 lab=VSS}
C {devices/lab_wire.sym} 330 -380 0 0 {name=l9 lab=DN1}
C {devices/lab_pin.sym} 420 -520 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 580 -380 0 1 {name=l12 lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 -260 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -440 0 1 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -440 0 0 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1550 -200 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1400 -350 0 0 {name=l14 lab=TAIL}
C {devices/lab_pin.sym} 1400 -440 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1700 -440 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 1440 -440 0 1 {name=l17 lab=GP}
C {devices/lab_pin.sym} 1660 -440 0 0 {name=l18 lab=GN}
C {devices/lab_pin.sym} 1400 -520 0 0 {name=l19 lab=DP}
C {devices/lab_pin.sym} 1700 -520 0 1 {name=l20 lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -600 0 1 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -600 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -760 0 1 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -760 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -600 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1700 -600 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1400 -820 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1700 -820 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1400 -650 0 0 {name=l25 lab=OA}
C {devices/lab_pin.sym} 1700 -650 0 1 {name=l26 lab=OB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -340 0 0 {name=M16 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -340 0 0 {name=M17 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -410 0 1 {name=l27 lab=OA}
C {devices/lab_pin.sym} 1980 -340 0 0 {name=l28 lab=OB}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 2020 -340 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 2320 -410 0 1 {name=l31 lab=OB}
C {devices/lab_pin.sym} 2280 -340 0 0 {name=l32 lab=OA}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l33 lab=TAIL}
C {devices/lab_pin.sym} 2320 -340 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 -760 0 1 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1930 -760 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -760 0 1 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -760 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -820 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 940 -760 0 1 {name=l36 lab=CLK}
C {devices/lab_pin.sym} 900 -700 0 1 {name=l37 lab=DP}
C {devices/lab_pin.sym} 1150 -820 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1190 -760 0 1 {name=l39 lab=CLK}
C {devices/lab_pin.sym} 1950 -820 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1910 -760 0 0 {name=l41 lab=CLK}
C {devices/lab_pin.sym} 2200 -820 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 2160 -760 0 0 {name=l43 lab=CLK}
C {devices/lab_pin.sym} 2200 -700 0 0 {name=l44 lab=DN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -780 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -620 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -280 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -120 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -780 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -620 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -280 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -120 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -700 0 0 {name=l45 lab=OA}
C {devices/lab_pin.sym} 2620 -840 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 2620 -560 0 1 {name=l47 lab=VSS}
C {devices/lab_wire.sym} 2830 -700 0 0 {name=l48 lab=AB}
C {devices/lab_pin.sym} 2920 -840 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 2920 -560 0 1 {name=l50 lab=VSS}
C {devices/lab_wire.sym} 3040 -700 0 0 {name=l51 lab=SETB}
C {devices/lab_pin.sym} 2520 -200 0 0 {name=l52 lab=OB}
C {devices/lab_pin.sym} 2620 -340 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 2620 -60 0 1 {name=l54 lab=VSS}
C {devices/lab_wire.sym} 2830 -200 0 0 {name=l55 lab=BB}
C {devices/lab_pin.sym} 2920 -340 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 2920 -60 0 1 {name=l57 lab=VSS}
C {devices/lab_wire.sym} 3040 -200 0 0 {name=l58 lab=RESETB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 -800 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -800 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 -640 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 -500 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 -300 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -300 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 -140 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 0 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 -860 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 3420 -860 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 3380 -800 0 0 {name=l61 lab=OUTN}
C {devices/lab_pin.sym} 3170 -640 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 3170 -570 0 0 {name=l63 lab=SP}
C {devices/lab_pin.sym} 3130 -500 0 0 {name=l64 lab=OUTN}
C {devices/lab_pin.sym} 3170 -430 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 3170 -360 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 3420 -360 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 3380 -300 0 0 {name=l68 lab=OUTP}
C {devices/lab_pin.sym} 3170 -140 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 3170 -70 0 0 {name=l70 lab=SN}
C {devices/lab_pin.sym} 3130 0 0 0 {name=l71 lab=OUTP}
C {devices/lab_pin.sym} 3170 70 0 1 {name=l72 lab=VSS}
