v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse bank unit, scaled by its bit weight} -100 -420 0 0 0.6 0.6 {}
T {The capacitor shape keeps area and perimeter
exactly proportional to the weight, while the
drawn bank repeats the weight-1 cell.} -400 300 0 0 0.2 0.2 {}
T {arm capacitors} 600 -200 0 0 0.4 0.4 {}
T {3.2 fF an arm, 2 um2 above the
kit's smallest MIM} 840 -10 0 0 0.2 0.2 {}
T {matches CP} 840 170 0 0 0.2 0.2 {}
T {switch and pull devices} 1300 -200 0 0 0.4 0.4 {}
T {on/off ratio above 4, Q near 30
when on} 1540 -10 0 0 0.2 0.2 {}
T {minimum, on only at the swing's
bottom} 1540 170 0 0 0.2 0.2 {}
T {matches PP} 1540 350 0 0 0.2 0.2 {}
T {The junctions are given as the weight times the
single unit's, which the kit would compute as
w times 0.34 um and 2 (w + 0.34 um). Left to the
kit, a wide single finger has relatively less
perimeter, and the MSB came out 1.4 steps heavy
at the carry.} 1300 500 0 0 0.2 0.2 {}
T {The pull devices conduct only below VM less a
threshold, so an off unit's nodes ride up on
their own swing instead of forward-biasing
their junctions.} 1300 660 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=GP}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=GN}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=DB}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=VM}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
C {devices/code_shown.sym} -400 0 0 0 {name=PARAMS only_toplevel=false value=".param side=1.41
.param capw=\{side*(weight+sqrt(weight*weight-weight))\} capl=\{side*(weight-sqrt(weight*weight-weight))\}"}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CP w=\{capw*1u\} l=\{capl*1u\} m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l1 lab=GP}
C {devices/lab_pin.sym} 720 30 0 1 {name=l2 lab=AP}
C {sg13g2_pr/cap_cmim.sym} 720 180 0 0 {name=CN w=\{capw*1u\} l=\{capl*1u\} m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 720 150 0 1 {name=l3 lab=GN}
C {devices/lab_pin.sym} 720 210 0 1 {name=l4 lab=AN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=SW l=0.13u w=\{weight*0.8u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=\{weight*0.272p\} ad=\{weight*0.272p\} ps=\{weight*2.28u\} pd=\{weight*2.28u\}}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l5 lab=D}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l6 lab=AP}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l8 lab=AN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=PP l=0.13u w=\{weight*0.15u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=\{weight*0.051p\} ad=\{weight*0.051p\} ps=\{weight*0.98u\} pd=\{weight*0.98u\}}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l9 lab=VM}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l10 lab=AP}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l12 lab=DB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=PN l=0.13u w=\{weight*0.15u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=\{weight*0.051p\} ad=\{weight*0.051p\} ps=\{weight*0.98u\} pd=\{weight*0.98u\}}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l13 lab=VM}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l14 lab=AN}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l16 lab=DB}
