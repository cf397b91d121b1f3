v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary coarse capacitor bank, retimed} -100 -420 0 0 0.6 0.6 {}
T {pull device gate level} -100 -200 0 0 0.4 0.4 {}
T {60 kohm, 12 uA for the divider} 140 -10 0 0 0.2 0.2 {}
T {40 kohm} 140 170 0 0 0.2 0.2 {}
T {0.94 pF against the pull gates'
coupling} 140 350 0 0 0.2 0.2 {}
T {VM sits at 0.4 VDD, so an off unit's nodes
bottom out 0.05 to 0.2 V above VSS. At VDD/2
they rode higher and the largest switch's VGD
reached 1.69 V at ff. At VDD/3 the pull devices
hardly conducted at tt and ff, the junctions
clamped the nodes instead, and the 63 to 64
carry grew to over 3 steps at tt.} -100 500 0 0 0.2 0.2 {}
T {bits, drivers scaled with the weight} 600 -200 0 0 0.4 0.4 {}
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
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=RM1 w=0.5u l=115u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VM}
C {sg13g2_pr/rppd.sym} 20 180 0 0 {name=RM2 w=0.5u l=76.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l3 lab=VM}
C {devices/lab_pin.sym} 20 210 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 20 360 0 0 {name=CM w=25u l=25u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l5 lab=VM}
C {devices/lab_pin.sym} 20 390 0 1 {name=l6 lab=VSS}
C {cells/coarse_driver.sym} 800 0 0 0 {name=XD0 scale=1}
C {devices/lab_pin.sym} 720 -40 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l9 lab=CLK}
C {devices/lab_pin.sym} 720 20 0 0 {name=l10 lab=C0}
C {devices/lab_pin.sym} 880 -40 0 1 {name=l11 lab=D0}
C {devices/lab_pin.sym} 880 -20 0 1 {name=l12 lab=DB0}
C {cells/coarse_unit.sym} 1200 0 0 0 {name=XU0 weight=1}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l13 lab=GP}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l14 lab=GN}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l15 lab=D0}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l16 lab=DB0}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=l17 lab=VM}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l18 lab=VSS}
C {cells/coarse_driver.sym} 800 200 0 0 {name=XD1 scale=2}
C {devices/lab_pin.sym} 720 160 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 720 180 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 0 {name=l21 lab=CLK}
C {devices/lab_pin.sym} 720 220 0 0 {name=l22 lab=C1}
C {devices/lab_pin.sym} 880 160 0 1 {name=l23 lab=D1}
C {devices/lab_pin.sym} 880 180 0 1 {name=l24 lab=DB1}
C {cells/coarse_unit.sym} 1200 200 0 0 {name=XU1 weight=2}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l25 lab=GP}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l26 lab=GN}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l27 lab=D1}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l28 lab=DB1}
C {devices/lab_pin.sym} 1280 160 0 1 {name=l29 lab=VM}
C {devices/lab_pin.sym} 1280 180 0 1 {name=l30 lab=VSS}
C {cells/coarse_driver.sym} 800 400 0 0 {name=XD2 scale=4}
C {devices/lab_pin.sym} 720 360 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 720 380 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 720 400 0 0 {name=l33 lab=CLK}
C {devices/lab_pin.sym} 720 420 0 0 {name=l34 lab=C2}
C {devices/lab_pin.sym} 880 360 0 1 {name=l35 lab=D2}
C {devices/lab_pin.sym} 880 380 0 1 {name=l36 lab=DB2}
C {cells/coarse_unit.sym} 1200 400 0 0 {name=XU2 weight=4}
C {devices/lab_pin.sym} 1120 360 0 0 {name=l37 lab=GP}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l38 lab=GN}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l39 lab=D2}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l40 lab=DB2}
C {devices/lab_pin.sym} 1280 360 0 1 {name=l41 lab=VM}
C {devices/lab_pin.sym} 1280 380 0 1 {name=l42 lab=VSS}
C {cells/coarse_driver.sym} 800 600 0 0 {name=XD3 scale=8}
C {devices/lab_pin.sym} 720 560 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 720 580 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 720 600 0 0 {name=l45 lab=CLK}
C {devices/lab_pin.sym} 720 620 0 0 {name=l46 lab=C3}
C {devices/lab_pin.sym} 880 560 0 1 {name=l47 lab=D3}
C {devices/lab_pin.sym} 880 580 0 1 {name=l48 lab=DB3}
C {cells/coarse_unit.sym} 1200 600 0 0 {name=XU3 weight=8}
C {devices/lab_pin.sym} 1120 560 0 0 {name=l49 lab=GP}
C {devices/lab_pin.sym} 1120 580 0 0 {name=l50 lab=GN}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l51 lab=D3}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l52 lab=DB3}
C {devices/lab_pin.sym} 1280 560 0 1 {name=l53 lab=VM}
C {devices/lab_pin.sym} 1280 580 0 1 {name=l54 lab=VSS}
C {cells/coarse_driver.sym} 800 800 0 0 {name=XD4 scale=16}
C {devices/lab_pin.sym} 720 760 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 720 780 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 720 800 0 0 {name=l57 lab=CLK}
C {devices/lab_pin.sym} 720 820 0 0 {name=l58 lab=C4}
C {devices/lab_pin.sym} 880 760 0 1 {name=l59 lab=D4}
C {devices/lab_pin.sym} 880 780 0 1 {name=l60 lab=DB4}
C {cells/coarse_unit.sym} 1200 800 0 0 {name=XU4 weight=16}
C {devices/lab_pin.sym} 1120 760 0 0 {name=l61 lab=GP}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l62 lab=GN}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l63 lab=D4}
C {devices/lab_pin.sym} 1120 820 0 0 {name=l64 lab=DB4}
C {devices/lab_pin.sym} 1280 760 0 1 {name=l65 lab=VM}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l66 lab=VSS}
C {cells/coarse_driver.sym} 800 1000 0 0 {name=XD5 scale=32}
C {devices/lab_pin.sym} 720 960 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 720 980 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l69 lab=CLK}
C {devices/lab_pin.sym} 720 1020 0 0 {name=l70 lab=C5}
C {devices/lab_pin.sym} 880 960 0 1 {name=l71 lab=D5}
C {devices/lab_pin.sym} 880 980 0 1 {name=l72 lab=DB5}
C {cells/coarse_unit.sym} 1200 1000 0 0 {name=XU5 weight=32}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l73 lab=GP}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l74 lab=GN}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l75 lab=D5}
C {devices/lab_pin.sym} 1120 1020 0 0 {name=l76 lab=DB5}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l77 lab=VM}
C {devices/lab_pin.sym} 1280 980 0 1 {name=l78 lab=VSS}
C {cells/coarse_driver.sym} 800 1200 0 0 {name=XD6 scale=64}
C {devices/lab_pin.sym} 720 1160 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 720 1180 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l81 lab=CLK}
C {devices/lab_pin.sym} 720 1220 0 0 {name=l82 lab=C6}
C {devices/lab_pin.sym} 880 1160 0 1 {name=l83 lab=D6}
C {devices/lab_pin.sym} 880 1180 0 1 {name=l84 lab=DB6}
C {cells/coarse_unit.sym} 1200 1200 0 0 {name=XU6 weight=64}
C {devices/lab_pin.sym} 1120 1160 0 0 {name=l85 lab=GP}
C {devices/lab_pin.sym} 1120 1180 0 0 {name=l86 lab=GN}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l87 lab=D6}
C {devices/lab_pin.sym} 1120 1220 0 0 {name=l88 lab=DB6}
C {devices/lab_pin.sym} 1280 1160 0 1 {name=l89 lab=VM}
C {devices/lab_pin.sym} 1280 1180 0 1 {name=l90 lab=VSS}
