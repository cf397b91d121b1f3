v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias reference} 0 -580 0 0 0.6 0.6 {}
T {Beta multiplier core} 0 -360 0 0 0.4 0.4 {}
T {unit device, long for low
channel-length error} 440 40 0 0 0.2 0.2 {}
T {four units, K = 4} 70 40 0 1 0.2 0.2 {}
T {sets 10 uA a branch} 120 75 0 0 0.2 0.2 {}
T {reference of every
output mirror} 70 -160 0 1 0.2 0.2 {}
T {matched to M3} 440 -160 0 0 0.2 0.2 {}
T {Gate filter} 600 -360 0 0 0.4 0.4 {}
T {about 0.3 pF, holds PB
against supply steps} 680 -150 0 0 0.2 0.2 {}
T {Start-up} 1000 -360 0 0 0.4 0.4 {}
T {long, under 1 uA
once started} 1300 -160 0 0 0.2 0.2 {}
T {outruns M5 once
NB rises} 1300 40 0 0 0.2 0.2 {}
T {pulls PB down while
the core is off} 1740 -60 0 0 0.2 0.2 {}
T {holds start-up off
while disabled} 1540 40 0 0 0.2 0.2 {}
T {Enable} 0 360 0 0 0.4 0.4 {}
T {minimum inverter} 220 475 0 0 0.2 0.2 {}
T {minimum inverter} 220 675 0 0 0.2 0.2 {}
T {turns every mirror off} 520 475 0 0 0.2 0.2 {}
T {empties the core} 520 675 0 0 0.2 0.2 {}
T {Output mirrors, ten units each} 800 360 0 0 0.4 0.4 {}
T {100 uA} 1010 475 0 0 0.2 0.2 {}
T {100 uA} 1260 475 0 0 0.2 0.2 {}
T {100 uA} 1510 475 0 0 0.2 0.2 {}
T {100 uA} 1760 475 0 0 0.2 0.2 {}
T {Fast-settle one-shot} 0 860 0 0 0.4 0.4 {}
T {a tenth of M3, about 1 uA
once the core has started} 140 975 0 0 0.2 0.2 {}
T {empties COS within
nanoseconds while EN is low} 140 1175 0 0 0.2 0.2 {}
T {0.86 pF, crosses the trip point
about 0.45 us after the bias starts} 340 1080 0 0 0.2 0.2 {}
T {long, to cut the through
current of the slow ramp} 540 975 0 0 0.2 0.2 {}
T {minimum inverter} 740 975 0 0 0.2 0.2 {}
T {long like MI1P} 540 1175 0 0 0.2 0.2 {}
T {minimum inverter} 740 1175 0 0 0.2 0.2 {}
T {twice the NMOS, as
two are in series} 940 975 0 0 0.2 0.2 {}
T {NOR pull-down} 940 1240 0 0 0.2 0.2 {}
T {NOR pull-down} 1140 1240 0 0 0.2 0.2 {}
T {NOR with ENB, so FAST stays low
while EN is low, and drives the
switch and its route in 1 to 2 ns} 940 1090 0 0 0.2 0.2 {}
T {FAST rises with EN and falls when RAMP reaches the trip point, so the
pulse follows the bias start-up and lasts about 0.5 us. RAMP rests at VDD
while enabled, which holds FAST low in steady state.} 0 1320 0 0 0.2 0.2 {}
N 80 -200 80 -230 {lab=VDD}
N 80 -230 80 -280 {lab=VDD}
N 420 -200 420 -230 {lab=VDD}
N 420 -230 420 -280 {lab=VDD}
N 80 -280 420 -280 {lab=VDD}
N 120 -200 180 -200 {lab=PB}
N 180 -200 380 -200 {lab=PB}
N 180 -200 180 -100 {lab=PB}
N 80 -170 80 -100 {lab=PB}
N 80 -100 180 -100 {lab=PB}
N 80 -100 80 -30 {lab=PB}
N 420 -170 420 -60 {lab=NB}
N 420 -60 420 -30 {lab=NB}
N 420 -60 260 -60 {lab=NB}
N 260 -60 260 0 {lab=NB}
N 380 0 260 0 {lab=NB}
N 260 0 120 0 {lab=NB}
N 80 0 -20 0 {lab=VSS}
N 80 30 80 50 {lab=RS}
N 80 50 80 70 {lab=RS}
N 80 130 80 180 {lab=VSS}
N 420 0 420 30 {lab=VSS}
N 420 30 420 180 {lab=VSS}
N 80 180 420 180 {lab=VSS}
N 660 -260 660 -230 {lab=PB}
N 660 -170 660 -140 {lab=VDD}
N 1280 -200 1280 -230 {lab=VDD}
N 1280 -230 1280 -260 {lab=VDD}
N 1280 -170 1280 -100 {lab=KICK}
N 1280 -100 1280 -30 {lab=KICK}
N 1280 -100 1520 -100 {lab=KICK}
N 1520 -100 1520 -30 {lab=KICK}
N 1520 -100 1680 -100 {lab=KICK}
N 1280 0 1280 30 {lab=VSS}
N 1280 30 1280 100 {lab=VSS}
N 1520 0 1520 30 {lab=VSS}
N 1520 30 1520 100 {lab=VSS}
N 1280 100 1520 100 {lab=VSS}
N 1720 -130 1720 -160 {lab=PB}
N 1720 -70 1720 -20 {lab=NB}
N 1720 -100 1820 -100 {lab=VSS}
N 120 500 120 470 {lab=VDD}
N 120 470 120 440 {lab=VDD}
N 80 500 60 500 {lab=EN}
N 60 500 60 600 {lab=EN}
N 60 600 60 700 {lab=EN}
N 60 700 80 700 {lab=EN}
N 120 530 120 600 {lab=ENB}
N 120 600 120 670 {lab=ENB}
N 120 700 120 730 {lab=VSS}
N 120 730 120 760 {lab=VSS}
N 420 500 420 470 {lab=VDD}
N 420 470 420 440 {lab=VDD}
N 420 530 420 560 {lab=PB}
N 420 670 420 640 {lab=NB}
N 420 700 420 730 {lab=VSS}
N 420 730 420 760 {lab=VSS}
N 920 500 920 470 {lab=VDD}
N 920 470 920 420 {lab=VDD}
N 1170 500 1170 470 {lab=VDD}
N 1170 470 1170 420 {lab=VDD}
N 1420 500 1420 470 {lab=VDD}
N 1420 470 1420 420 {lab=VDD}
N 1670 500 1670 470 {lab=VDD}
N 1670 470 1670 420 {lab=VDD}
N 920 420 1170 420 {lab=VDD}
N 1170 420 1420 420 {lab=VDD}
N 1420 420 1670 420 {lab=VDD}
N 920 530 920 560 {lab=I_DCO}
N 1170 530 1170 560 {lab=I_DIV}
N 1420 530 1420 560 {lab=I_MUX}
N 1670 530 1670 560 {lab=I_BUF}
N 880 500 880 600 {lab=PB}
N 1130 500 1130 600 {lab=PB}
N 1380 500 1380 600 {lab=PB}
N 1630 500 1630 600 {lab=PB}
N 880 600 1130 600 {lab=PB}
N 1130 600 1380 600 {lab=PB}
N 1380 600 1630 600 {lab=PB}
C {devices/iopin.sym} 160 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 160 -480 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -500 0 0 {name=p3 lab=EN}
C {devices/opin.sym} 160 -460 0 0 {name=p4 lab=I_DCO}
C {devices/opin.sym} 160 -440 0 0 {name=p5 lab=I_DIV}
C {devices/opin.sym} 160 -420 0 0 {name=p6 lab=I_MUX}
C {devices/opin.sym} 160 -400 0 0 {name=p7 lab=I_BUF}
C {devices/opin.sym} 160 -380 0 0 {name=p8 lab=FAST}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 1 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 80 100 0 1 {name=R1 w=1u l=39u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 1 {name=M3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M4 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l3 lab=NB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 80 50 0 1 {name=l5 lab=RS}
C {devices/lab_pin.sym} 80 180 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 660 -200 0 1 {name=C1 w=15u l=15u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 660 -260 0 0 {name=l7 lab=PB}
C {devices/lab_pin.sym} 660 -140 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -200 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -260 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l11 lab=KICK}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l12 lab=NB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l13 lab=ENB}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1720 -160 0 0 {name=l15 lab=PB}
C {devices/lab_pin.sym} 1720 -20 0 0 {name=l16 lab=NB}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 440 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 60 600 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 120 600 0 1 {name=l20 lab=ENB}
C {devices/lab_pin.sym} 120 760 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 420 440 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 380 500 0 0 {name=l23 lab=EN}
C {devices/lab_pin.sym} 420 560 0 0 {name=l24 lab=PB}
C {devices/lab_pin.sym} 420 640 0 0 {name=l25 lab=NB}
C {devices/lab_pin.sym} 380 700 0 0 {name=l26 lab=ENB}
C {devices/lab_pin.sym} 420 760 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=M13 l=0.5u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 500 0 0 {name=M14 l=0.5u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=M15 l=0.5u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 500 0 0 {name=M16 l=0.5u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 920 560 0 1 {name=l29 lab=I_DCO}
C {devices/lab_pin.sym} 1170 560 0 1 {name=l30 lab=I_DIV}
C {devices/lab_pin.sym} 1420 560 0 1 {name=l31 lab=I_MUX}
C {devices/lab_pin.sym} 1670 560 0 1 {name=l32 lab=I_BUF}
C {devices/lab_pin.sym} 880 600 0 0 {name=l33 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=MC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l41 lab=PB}
C {devices/lab_pin.sym} 120 970 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l44 lab=RAMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1200 0 0 {name=MR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l45 lab=ENB}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l46 lab=RAMP}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MI1P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l49 lab=RAMP}
C {devices/lab_pin.sym} 520 970 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l52 lab=RT}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MI1N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l53 lab=RAMP}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l54 lab=RT}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MI2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l57 lab=RT}
C {devices/lab_pin.sym} 720 970 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l60 lab=RH}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l61 lab=RT}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l62 lab=RH}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l65 lab=RH}
C {devices/lab_pin.sym} 920 970 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l68 lab=FX}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=MF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l69 lab=ENB}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l70 lab=FX}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l72 lab=FAST}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=MF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l73 lab=RH}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l74 lab=FAST}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1250 0 0 {name=MF4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l77 lab=ENB}
C {devices/lab_pin.sym} 1120 1220 0 1 {name=l78 lab=FAST}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1120 1280 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 1100 0 0 {name=COS w=24u l=24u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l81 lab=RAMP}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l82 lab=VSS}
