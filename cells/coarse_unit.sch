v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse bank unit} -100 -420 0 0 0.6 0.6 {}
T {arm capacitors} 0 -200 0 0 0.4 0.4 {}
T {3.5 fF, 1.48 um square, above the
kit's smallest MIM (1.14 um, 1.30 um2)} 240 -10 0 0 0.2 0.2 {}
T {matches CP} 240 170 0 0 0.2 0.2 {}
T {bottom plate and the route to the
diffusions, an estimate until the
bank is extracted} 240 350 0 0 0.2 0.2 {}
T {matches PAP} 240 530 0 0 0.2 0.2 {}
T {switch} 700 -200 0 0 0.4 0.4 {}
T {0.8 um, on over off about 3.5 with
the node's other loads (k 0.70 to 0.72),
Q near 30 when on} 940 -10 0 0 0.2 0.2 {}
T {Each end is a 0.8 by 0.34 um diffusion.} 700 150 0 0 0.2 0.2 {}
T {discharge devices, gate on the bit line} 1400 -200 0 0 0.4 0.4 {}
T {minimum, takes an on node to VSS
within tens of picoseconds} 1640 -10 0 0 0.2 0.2 {}
T {matches DP} 1640 170 0 0 0.2 0.2 {}
T {With D at the bank's off level (about 0.3 V)
each carries about 20 nA, far above the
node's leaks, so an off node settles near the
pull device's clamp instead of creeping up.} 1400 320 0 0 0.2 0.2 {}
T {pull devices, drain on the inverted bit line} 2100 -200 0 0 0.4 0.4 {}
T {minimum, conducts only where the
node dips below VP less a threshold} 2340 -10 0 0 0.2 0.2 {}
T {matches PP} 2340 170 0 0 0.2 0.2 {}
T {A pull device can only raise its node, so
an off node rides on its swing with its
bottom near 0.06 V. DB is at VSS in an on
unit, so no static current flows there.} 2100 320 0 0 0.2 0.2 {}
T {The discharge and pull devices of a node share
one contacted 0.30 by 0.38 um diffusion on the
node, given half to each (0.057 um2, 0.68 um).
Their outer ends are 0.30 by 0.34 um landings
for the contact (0.102 um2, 1.28 um).} 1400 500 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=GP}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=GN}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=DB}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=VP}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=CP w=1.48u l=1.48u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=GP}
C {devices/lab_pin.sym} 120 30 0 1 {name=l2 lab=AP}
C {sg13g2_pr/cap_cmim.sym} 120 180 0 0 {name=CN w=1.48u l=1.48u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 120 150 0 1 {name=l3 lab=GN}
C {devices/lab_pin.sym} 120 210 0 1 {name=l4 lab=AN}
C {sg13g2_pr/cap_cpara.sym} 120 360 0 0 {name=PAP model=cparasitic C=0.3f spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 1 {name=l5 lab=AP}
C {devices/lab_pin.sym} 120 390 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 540 0 0 {name=PAN model=cparasitic C=0.3f spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 1 {name=l7 lab=AN}
C {devices/lab_pin.sym} 120 570 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=SW l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=D}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=AP}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 30 0 1 {name=l12 lab=AN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=DP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.057p pd=0.68u as=0.102p ps=1.28u}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l13 lab=D}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l14 lab=AP}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 180 0 0 {name=DN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.057p pd=0.68u as=0.102p ps=1.28u}
C {devices/lab_pin.sym} 1480 180 0 0 {name=l17 lab=D}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l18 lab=AN}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=PP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.102p pd=1.28u as=0.057p ps=0.68u}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l21 lab=VP}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l22 lab=DB}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l24 lab=AP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 180 0 0 {name=PN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.102p pd=1.28u as=0.057p ps=0.68u}
C {devices/lab_pin.sym} 2180 180 0 0 {name=l25 lab=VP}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l26 lab=DB}
C {devices/lab_pin.sym} 2220 180 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2220 210 0 1 {name=l28 lab=AN}
