v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse bank bit driver, retimed on CLK} -100 -420 0 0 0.6 0.6 {}
T {retiming flop} -100 200 0 0 0.4 0.4 {}
T {kit flop, reset held off} 120 430 0 0 0.2 0.2 {}
T {switch gate line D, VOFF to VDD} 600 -200 0 0 0.4 0.4 {}
T {first stage: the cube root of the
weight, twice the NMOS} 300 260 0 0 0.2 0.2 {}
T {the cube root of the weight above the
first stage, twice the NMOS} 840 -10 0 0 0.2 0.2 {}
T {matches AP} 840 170 0 0 0.2 0.2 {}
T {1.2 um a unit of weight, so the MSB's
gates rise within about 0.1 ns} 840 350 0 0 0.2 0.2 {}
T {source on VOFF, so an off unit's gates
sit at the bank's off level. With only
VDD less VOFF of drive and a body bias
it is 0.9 um a unit of weight; at 0.3 um
bit 0's line took 0.8 ns to fall.} 840 530 0 0 0.2 0.2 {}
T {pull device line DB, VSS to VDD} 1300 -200 0 0 0.4 0.4 {}
T {from the flop's inverted output, the
cube root of the weight} 1540 -10 0 0 0.2 0.2 {}
T {matches CP} 1540 170 0 0 0.2 0.2 {}
T {twice the NMOS} 1540 350 0 0 0.2 0.2 {}
T {half the D stage, DB carries only
the pull devices' drains} 1540 530 0 0 0.2 0.2 {}
T {D's stages grow by the cube root of the weight,
so the MSB's 64 units get no slow stage. With
two stages of the square root of the weight
their nodes settled 97 ps after the line's
mid-swing at tt and 114 ps at ss, and with
these 80 and 95 ps. DB is driven from the flop
rather than from D, because an inverter on D
would leak through its NMOS at the off level.} 600 760 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=C}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=D}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=DB}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=VOFF}
C {devices/code_shown.sym} -400 0 0 0 {name=PARAMS only_toplevel=false value=".param first=\{pow(scale, 1/3)\} second=\{pow(scale, 2/3)\}"}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 400 0 0 {name=XF VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -90 380 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} -90 400 0 0 {name=l2 lab=C}
C {devices/lab_pin.sym} -90 420 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 90 380 0 1 {name=l4 lab=Q}
C {devices/lab_pin.sym} 90 400 0 1 {name=l5 lab=QN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=HP l=0.13u w=\{first*4.0u\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l38 lab=QN}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 1 {name=l41 lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=HN l=0.13u w=\{first*2.0u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 180 0 0 {name=l42 lab=QN}
C {devices/lab_pin.sym} 420 150 0 1 {name=l43 lab=G}
C {devices/lab_pin.sym} 420 180 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 420 210 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=AP l=0.13u w=\{second*4.0u\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 720 30 0 1 {name=l9 lab=E}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 180 0 0 {name=AN l=0.13u w=\{second*2.0u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 180 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 720 150 0 1 {name=l11 lab=E}
C {devices/lab_pin.sym} 720 180 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 720 210 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 360 0 0 {name=BP l=0.13u w=\{scale*1.2u\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 360 0 0 {name=l14 lab=E}
C {devices/lab_pin.sym} 720 330 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 720 360 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 720 390 0 1 {name=l17 lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=BN l=0.13u w=\{scale*0.9u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 540 0 0 {name=l18 lab=E}
C {devices/lab_pin.sym} 720 510 0 1 {name=l19 lab=D}
C {devices/lab_pin.sym} 720 540 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 720 570 0 1 {name=l21 lab=VOFF}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=CP l=0.13u w=\{first*0.6u\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 lab=QN}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l25 lab=F}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=CN l=0.13u w=\{first*0.3u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l26 lab=QN}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l27 lab=F}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 360 0 0 {name=KP l=0.13u w=\{scale*0.3u\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l30 lab=F}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l33 lab=DB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 540 0 0 {name=KN l=0.13u w=\{scale*0.15u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 540 0 0 {name=l34 lab=F}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l35 lab=DB}
C {devices/lab_pin.sym} 1420 540 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l37 lab=VSS}
