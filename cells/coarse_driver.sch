v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse bank bit driver, retimed on CLK} -100 -420 0 0 0.6 0.6 {}
T {retiming flop} -100 200 0 0 0.4 0.4 {}
T {kit flop, reset held off} 120 430 0 0 0.2 0.2 {}
T {taper} 600 -200 0 0 0.4 0.4 {}
T {twice the NMOS for equal edges} 840 -10 0 0 0.2 0.2 {}
T {geometric mean of flop and load} 840 170 0 0 0.2 0.2 {}
T {twice the NMOS} 840 350 0 0 0.2 0.2 {}
T {drives the switch gates} 840 530 0 0 0.2 0.2 {}
T {twice the NMOS} 840 710 0 0 0.2 0.2 {}
T {drives only the pull sources} 840 890 0 0 0.2 0.2 {}
T {A two-inverter taper scaled with the bit's
load keeps every bit within a few
picoseconds of the others.} 600 1040 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=C}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=D}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=DB}
C {devices/code_shown.sym} -400 0 0 0 {name=PARAMS only_toplevel=false value=".param first=\{sqrt(scale)\}"}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 400 0 0 {name=XF VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -90 380 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} -90 400 0 0 {name=l2 lab=C}
C {devices/lab_pin.sym} -90 420 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 90 380 0 1 {name=l4 lab=Q}
C {devices/lab_pin.sym} 90 400 0 1 {name=l5 lab=QN}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=AP l=0.13u w=\{first*0.6u\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=Q}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 720 30 0 1 {name=l9 lab=E}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 180 0 0 {name=AN l=0.13u w=\{first*0.3u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 180 0 0 {name=l10 lab=Q}
C {devices/lab_pin.sym} 720 150 0 1 {name=l11 lab=E}
C {devices/lab_pin.sym} 720 180 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 720 210 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 360 0 0 {name=BP l=0.13u w=\{scale*0.6u\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 360 0 0 {name=l14 lab=E}
C {devices/lab_pin.sym} 720 330 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 720 360 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 720 390 0 1 {name=l17 lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=BN l=0.13u w=\{scale*0.3u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 540 0 0 {name=l18 lab=E}
C {devices/lab_pin.sym} 720 510 0 1 {name=l19 lab=D}
C {devices/lab_pin.sym} 720 540 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 720 570 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 720 0 0 {name=CP l=0.13u w=\{scale*0.3u\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 720 0 0 {name=l22 lab=D}
C {devices/lab_pin.sym} 720 690 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 720 720 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 720 750 0 1 {name=l25 lab=DB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=CN l=0.13u w=\{scale*0.15u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 900 0 0 {name=l26 lab=D}
C {devices/lab_pin.sym} 720 870 0 1 {name=l27 lab=DB}
C {devices/lab_pin.sym} 720 900 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 720 930 0 1 {name=l29 lab=VSS}
