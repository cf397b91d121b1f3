v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine varactor unit with its driver} -100 -420 0 0 0.6 0.6 {}
T {control inverters} -100 -200 0 0 0.4 0.4 {}
T {static control} 140 -10 0 0 0.2 0.2 {}
T {static control, minimum drive} 140 170 0 0 0.2 0.2 {}
T {static control} 140 350 0 0 0.2 0.2 {}
T {static control} 140 530 0 0 0.2 0.2 {}
T {varactors} 600 -200 0 0 0.4 0.4 {}
T {about 0.2 MHz at 4 GHz through
the tap ratio; l 0.22 um keeps the
fine range above a coarse step} 840 -10 0 0 0.2 0.2 {}
T {matches VP} 840 170 0 0 0.2 0.2 {}
T {The channel ends sit on the tap and the
driver swings the gate, so a set bit
inverts the channel with the full VDD at
every corner. The tap's swing still
depletes the channel near its peaks, so
the step shrinks as the swing grows.} 600 320 0 0 0.2 0.2 {}
T {The varactors stay at rfmode=0, because
rfmode=1 selects the non-quasi-static
model, which doubles the bench's CPU time.} 600 460 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=SP}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=SN}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=F}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=AP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=F}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=FB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=AN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 180 0 0 {name=l5 lab=F}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 lab=FB}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 210 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=BP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 360 0 0 {name=l9 lab=FB}
C {devices/lab_pin.sym} 20 330 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 20 360 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 390 0 1 {name=l12 lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=BN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 540 0 0 {name=l13 lab=FB}
C {devices/lab_pin.sym} 20 510 0 1 {name=l14 lab=G}
C {devices/lab_pin.sym} 20 540 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 570 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=VP l=0.22u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l17 lab=G}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l18 lab=SP}
C {devices/lab_pin.sym} 720 0 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 720 30 0 1 {name=l20 lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 180 0 0 {name=VN l=0.22u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 180 0 0 {name=l21 lab=G}
C {devices/lab_pin.sym} 720 150 0 1 {name=l22 lab=SN}
C {devices/lab_pin.sym} 720 180 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 210 0 1 {name=l24 lab=SN}
