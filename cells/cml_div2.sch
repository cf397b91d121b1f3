v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML divide-by-2} 0 -1220 0 0 0.6 0.6 {}
T {Clock coupling from the DCO taps} 400 -1120 0 0 0.4 0.4 {}
T {about 150 fF, many times
the clock pair gate} 480 -935 0 0 0.2 0.2 {}
T {matches C1} 980 -935 0 0 0.2 0.2 {}
T {Clock pair bias with a static offset} 1200 -1120 0 0 0.4 0.4 {}
T {top of a divider
of about 40 uA} 1390 -1010 0 0 0.2 0.2 {}
T {CKP rests about 160 mV
above CKN, enough to stop
the latches free-running
with the taps at rest} 1390 -850 0 0 0.2 0.2 {}
T {sets the clock gate
bias near 0.8 V} 1390 -690 0 0 0.2 0.2 {}
T {about 20 kOhm, corner
near 80 MHz with C1} 1730 -890 0 0 0.2 0.2 {}
T {matches R4} 1930 -730 0 0 0.2 0.2 {}
T {Tail mirror} 1700 -360 0 0 0.4 0.4 {}
T {takes 100 uA from the bias
mirror, low overdrive for
tail headroom} 1770 -140 0 1 0.2 0.2 {}
T {0.8 mA master tail,
eight times M1} 2040 -140 0 0 0.2 0.2 {}
T {0.8 mA slave tail} 2340 -140 0 0 0.2 0.2 {}
T {Master latch, tracks while CKP is high} 0 -360 0 0 0.4 0.4 {}
T {clock pair, switches the tail
with a 0.3 V peak clock} 220 230 0 0 0.2 0.2 {}
T {matches M4} 720 230 0 0 0.2 0.2 {}
T {track pair, fed back inverted
from the slave, low overdrive
for headroom} 70 40 0 1 0.2 0.2 {}
T {matches M6} 330 40 0 0 0.2 0.2 {}
T {hold pair, wide for a
loop gain near 3 at
0.4 mA a side} 570 40 0 1 0.2 0.2 {}
T {matches M8} 830 40 0 0 0.2 0.2 {}
T {about 600 Ohm, 0.48 V
swing at 0.8 mA} 1030 -250 0 0 0.2 0.2 {}
T {matches R6} 270 -250 0 1 0.2 0.2 {}
T {Slave latch, tracks while CKN is high} 0 440 0 0 0.4 0.4 {}
T {as M4} 220 1030 0 0 0.2 0.2 {}
T {as M4} 720 1030 0 0 0.2 0.2 {}
T {as M6} 70 840 0 1 0.2 0.2 {}
T {as M6} 330 840 0 0 0.2 0.2 {}
T {as M8} 570 840 0 1 0.2 0.2 {}
T {as M8} 830 840 0 0 0.2 0.2 {}
T {as R6, also drives the
next stage's coupling} 1030 550 0 0 0.2 0.2 {}
T {as R6} 270 550 0 1 0.2 0.2 {}
N 460 -1040 460 -1010 {lab=INP}
N 460 -950 460 -920 {lab=CKP}
N 960 -1040 960 -1010 {lab=INN}
N 960 -950 960 -920 {lab=CKN}
N 1260 -1040 1260 -1010 {lab=VDD}
N 1260 -950 1260 -900 {lab=VBP}
N 1260 -900 1260 -850 {lab=VBP}
N 1260 -790 1260 -740 {lab=VBN}
N 1260 -740 1260 -690 {lab=VBN}
N 1260 -630 1260 -600 {lab=VSS}
N 1260 -900 1600 -900 {lab=VBP}
N 1600 -900 1600 -890 {lab=VBP}
N 1600 -830 1600 -810 {lab=CKP}
N 1260 -740 1800 -740 {lab=VBN}
N 1800 -740 1800 -730 {lab=VBN}
N 1800 -670 1800 -650 {lab=CKN}
N 1780 -210 1780 -280 {lab=IBIAS}
N 1780 -280 1900 -280 {lab=IBIAS}
N 1900 -280 2240 -280 {lab=IBIAS}
N 1900 -280 1900 -180 {lab=IBIAS}
N 1820 -180 1900 -180 {lab=IBIAS}
N 1900 -180 1980 -180 {lab=IBIAS}
N 2240 -280 2240 -180 {lab=IBIAS}
N 2240 -180 2280 -180 {lab=IBIAS}
N 2020 -210 2020 -240 {lab=TM}
N 2320 -210 2320 -240 {lab=TS}
N 1780 -180 1780 -150 {lab=VSS}
N 2020 -180 2020 -150 {lab=VSS}
N 2320 -180 2320 -150 {lab=VSS}
N 1780 -150 1780 -80 {lab=VSS}
N 2020 -150 2020 -80 {lab=VSS}
N 2320 -150 2320 -80 {lab=VSS}
N 1780 -80 2020 -80 {lab=VSS}
N 2020 -80 2320 -80 {lab=VSS}
N 200 190 300 190 {lab=VSS}
N 700 190 800 190 {lab=VSS}
N 200 220 200 280 {lab=TM}
N 200 280 700 280 {lab=TM}
N 700 280 700 220 {lab=TM}
N 80 -30 80 -130 {lab=QMP}
N 320 -30 320 -80 {lab=QMN}
N 580 -30 580 -130 {lab=QMP}
N 820 -30 820 -80 {lab=QMN}
N 620 0 660 0 {lab=QMN}
N 660 0 660 -80 {lab=QMN}
N 780 0 740 0 {lab=QMP}
N 740 0 740 -130 {lab=QMP}
N 80 0 -20 0 {lab=VSS}
N 320 0 450 0 {lab=VSS}
N 450 0 580 0 {lab=VSS}
N 820 0 920 0 {lab=VSS}
N 80 30 80 100 {lab=SMT}
N 320 30 320 100 {lab=SMT}
N 80 100 200 100 {lab=SMT}
N 200 100 320 100 {lab=SMT}
N 200 100 200 160 {lab=SMT}
N 580 30 580 100 {lab=SMH}
N 820 30 820 100 {lab=SMH}
N 580 100 700 100 {lab=SMH}
N 700 100 820 100 {lab=SMH}
N 700 100 700 160 {lab=SMH}
N 400 -280 900 -280 {lab=VDD}
N 400 -280 400 -250 {lab=VDD}
N 900 -280 900 -250 {lab=VDD}
N 400 -190 400 -130 {lab=QMP}
N 900 -190 900 -80 {lab=QMN}
N 80 -130 400 -130 {lab=QMP}
N 400 -130 580 -130 {lab=QMP}
N 580 -130 740 -130 {lab=QMP}
N 320 -80 660 -80 {lab=QMN}
N 660 -80 820 -80 {lab=QMN}
N 820 -80 900 -80 {lab=QMN}
N 200 990 300 990 {lab=VSS}
N 700 990 800 990 {lab=VSS}
N 200 1020 200 1080 {lab=TS}
N 200 1080 700 1080 {lab=TS}
N 700 1080 700 1020 {lab=TS}
N 80 770 80 670 {lab=OUTN}
N 320 770 320 720 {lab=OUTP}
N 580 770 580 670 {lab=OUTN}
N 820 770 820 720 {lab=OUTP}
N 620 800 660 800 {lab=OUTP}
N 660 800 660 720 {lab=OUTP}
N 780 800 740 800 {lab=OUTN}
N 740 800 740 670 {lab=OUTN}
N 80 800 -20 800 {lab=VSS}
N 320 800 450 800 {lab=VSS}
N 450 800 580 800 {lab=VSS}
N 820 800 920 800 {lab=VSS}
N 80 830 80 900 {lab=SST}
N 320 830 320 900 {lab=SST}
N 80 900 200 900 {lab=SST}
N 200 900 320 900 {lab=SST}
N 200 900 200 960 {lab=SST}
N 580 830 580 900 {lab=SSH}
N 820 830 820 900 {lab=SSH}
N 580 900 700 900 {lab=SSH}
N 700 900 820 900 {lab=SSH}
N 700 900 700 960 {lab=SSH}
N 400 520 900 520 {lab=VDD}
N 400 520 400 550 {lab=VDD}
N 900 520 900 550 {lab=VDD}
N 400 610 400 670 {lab=OUTN}
N 900 610 900 720 {lab=OUTP}
N 80 670 400 670 {lab=OUTN}
N 400 670 580 670 {lab=OUTN}
N 580 670 740 670 {lab=OUTN}
N 320 720 660 720 {lab=OUTP}
N 660 720 820 720 {lab=OUTP}
N 820 720 900 720 {lab=OUTP}
C {devices/iopin.sym} 160 -1060 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 160 -1040 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -1060 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 100 -1040 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 160 -1020 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 160 -1000 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} 100 -1020 0 0 {name=p7 lab=IBIAS}
C {sg13g2_pr/cap_cmim.sym} 460 -980 0 0 {name=C1 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 -980 0 0 {name=C2 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 460 -1040 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 460 -920 0 0 {name=l2 lab=CKP}
C {devices/lab_pin.sym} 960 -1040 0 0 {name=l3 lab=INN}
C {devices/lab_pin.sym} 960 -920 0 0 {name=l4 lab=CKN}
C {sg13g2_pr/rppd.sym} 1260 -980 0 0 {name=R1 w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1260 -820 0 0 {name=R2 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1260 -660 0 0 {name=R3 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 -860 0 0 {name=R4 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -700 0 0 {name=R5 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 -1040 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 1260 -900 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 1260 -740 0 0 {name=l7 lab=VBN}
C {devices/lab_pin.sym} 1260 -600 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 1600 -810 0 0 {name=l9 lab=CKP}
C {devices/lab_pin.sym} 1800 -650 0 0 {name=l10 lab=CKN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -180 0 1 {name=M1 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -180 0 0 {name=M2 l=0.3u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -180 0 0 {name=M3 l=0.3u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -280 0 0 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 2020 -240 0 1 {name=l12 lab=TM}
C {devices/lab_pin.sym} 2320 -240 0 1 {name=l13 lab=TS}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 190 0 0 {name=M4 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 190 0 0 {name=M5 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 1 {name=M6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M7 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 1 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M9 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 -220 0 0 {name=R6 w=2u l=4.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 -220 0 1 {name=R7 w=2u l=4.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 190 0 0 {name=l15 lab=CKP}
C {devices/lab_pin.sym} 660 190 0 0 {name=l16 lab=CKN}
C {devices/lab_pin.sym} 300 190 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 800 190 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 200 280 0 0 {name=l19 lab=TM}
C {devices/lab_pin.sym} 120 0 0 1 {name=l20 lab=OUTP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 450 0 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 80 100 0 0 {name=l25 lab=SMT}
C {devices/lab_pin.sym} 820 100 0 1 {name=l26 lab=SMH}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 80 -130 0 0 {name=l28 lab=QMP}
C {devices/lab_pin.sym} 900 -80 0 1 {name=l29 lab=QMN}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 990 0 0 {name=M10 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 990 0 0 {name=M11 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 1 {name=M12 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M13 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 1 {name=M14 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M15 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 580 0 0 {name=R8 w=2u l=4.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 580 0 1 {name=R9 w=2u l=4.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 990 0 0 {name=l30 lab=CKN}
C {devices/lab_pin.sym} 660 990 0 0 {name=l31 lab=CKP}
C {devices/lab_pin.sym} 300 990 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 800 990 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 200 1080 0 0 {name=l34 lab=TS}
C {devices/lab_pin.sym} 120 800 0 1 {name=l35 lab=QMP}
C {devices/lab_pin.sym} 280 800 0 0 {name=l36 lab=QMN}
C {devices/lab_pin.sym} -20 800 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 450 800 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 80 900 0 0 {name=l40 lab=SST}
C {devices/lab_pin.sym} 820 900 0 1 {name=l41 lab=SSH}
C {devices/lab_pin.sym} 400 520 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 80 670 0 0 {name=l43 lab=OUTN}
C {devices/lab_pin.sym} 900 720 0 1 {name=l44 lab=OUTP}
