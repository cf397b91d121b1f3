v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse bank bit driver, retimed on CLK} -100 -420 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=C}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=D}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=DB}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=VOFF}
C {devices/code_shown.sym} -400 0 0 0 {name=PARAMS only_toplevel=false value=".param line=\{scale*0.9f+route\}
.param size=\{(line/9.9f+0.14)/1.14\}
.param dbline=\{scale*0.41f+route+size*22.75f\}
.param xsize=\{dbline/32.16f\}
.param nfp=\{5.5u*size<=2u ? 1 : 2*ceil(5.5u*size/4u)\} wfp=\{nfp*1e-8*nint(5.5u*size/nfp/1e-8)\}
.param nfn=\{3.6u*size<=2u ? 1 : 2*ceil(3.6u*size/4u)\} wfn=\{nfn*1e-8*nint(3.6u*size/nfn/1e-8)\}
.param nxp=\{4.2u*(xsize+0.27)/1.27<=2u ? 1 : 2*ceil(4.2u*(xsize+0.27)/1.27/4u)\} wxp=\{nxp*1e-8*nint(4.2u*(xsize+0.27)/1.27/nxp/1e-8)\}
.param nxn=\{3.2u*(xsize+0.27)/1.27<=2u ? 1 : 2*ceil(3.2u*(xsize+0.27)/1.27/4u)\} wxn=\{nxn*1e-8*nint(3.2u*(xsize+0.27)/1.27/nxn/1e-8)\}
.param nzp=\{1.45u*(xsize+0.8)/1.8<=2u ? 1 : 2*ceil(1.45u*(xsize+0.8)/1.8/4u)\} wzp=\{nzp*1e-8*nint(1.45u*(xsize+0.8)/1.8/nzp/1e-8)\}
.param nzn=\{0.9u*(xsize+0.8)/1.8<=2u ? 1 : 2*ceil(0.9u*(xsize+0.8)/1.8/4u)\} wzn=\{nzn*1e-8*nint(0.9u*(xsize+0.8)/1.8/nzn/1e-8)\}
.param nyp=\{0.67u*(xsize+1.3)/2.3<=2u ? 1 : 2*ceil(0.67u*(xsize+1.3)/2.3/4u)\} wyp=\{nyp*1e-8*nint(0.67u*(xsize+1.3)/2.3/nyp/1e-8)\}
.param nyn=\{0.3u*(xsize+1.3)/2.3<=2u ? 1 : 2*ceil(0.3u*(xsize+1.3)/2.3/4u)\} wyn=\{nyn*1e-8*nint(0.3u*(xsize+1.3)/2.3/nyn/1e-8)\}
.param nsp=\{1.95u*(xsize+4.5)/5.5<=2u ? 1 : 2*ceil(1.95u*(xsize+4.5)/5.5/4u)\} wsp=\{nsp*1e-8*nint(1.95u*(xsize+4.5)/5.5/nsp/1e-8)\}
.param nsn=\{0.79u*(xsize+3)/4<=2u ? 1 : 2*ceil(0.79u*(xsize+3)/4/4u)\} wsn=\{nsn*1e-8*nint(0.79u*(xsize+3)/4/nsn/1e-8)\}
.param ncp=\{1.245u*(xsize+7)/8<=2u ? 1 : 2*ceil(1.245u*(xsize+7)/8/4u)\} wcp=\{ncp*1e-8*nint(1.245u*(xsize+7)/8/ncp/1e-8)\}
.param ncn=\{0.55u*(xsize+7)/8<=2u ? 1 : 2*ceil(0.55u*(xsize+7)/8/4u)\} wcn=\{ncn*1e-8*nint(0.55u*(xsize+7)/8/ncn/1e-8)\}"}
T {Every stage after the clock edge is sized from the load it drives,
so its fan-out, and with it the delay from CLK, is the same in every
bit. line is the D line's load: 0.9 fF a unit, fitted to the
drivers' delays at tt, and the route given by the bank. dbline is
the DB line's load (0.41 fF a unit, the route, and the final stage's
gates at 2.5 fF a micrometre). A width over 2 um takes an even number
of fingers of at most 2 um, because a single long finger's gate delay
grows with the square of its width and slowed bits 5 and 6, and an odd
count gives D a larger drain than its neighbours. The fixed parts of the taper's
loads (the keeper, the smallest devices' junction perimeters) are
covered by the offsets added to xsize. Junction areas are the kit's
own for the given finger count.} -400 700 0 0 0.2 0.2 {}
T {A rising D (bit set) starts from the NMOS stack on CLK and a falling D
from the PMOS stack on CLKB, one inverter later. The falling path
ends on FN, which has only VDD less VOFF of drive, so the two paths
come out within about 15 ps of each other at tt, ss and ff.} -400 1060 0 0 0.2 0.2 {}
T {Clock inverter} 200 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=CKP l=0.13u w=\{wcp\} ng=\{ncp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 lab=CLKB}
T {the slave's PMOS clock device, so
CLKB falls alike in every bit} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=CKN l=0.13u w=\{wcn\} ng=\{ncn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 180 0 0 {name=l5 lab=CLK}
C {devices/lab_pin.sym} 320 150 0 1 {name=l6 lab=CLKB}
C {devices/lab_pin.sym} 320 180 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 210 0 1 {name=l8 lab=VSS}
T {half of CKP} 440 170 0 0 0.2 0.2 {}
T {Master, open while CLK is low} 900 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l9 lab=C}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l12 lab=MASTER_P}
T {small, the master has half a
cycle to settle} 1140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 180 0 0 {name=MP2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 180 0 0 {name=l13 lab=CLK}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l14 lab=MASTER_P}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l16 lab=MASTER}
T {matches MP1} 1140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MN2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 360 0 0 {name=l17 lab=CLKB}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l18 lab=MASTER}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l20 lab=MASTER_N}
T {half of MP1} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 540 0 0 {name=MN1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 540 0 0 {name=l21 lab=C}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l22 lab=MASTER_N}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l24 lab=VSS}
T {matches MN2} 1140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 720 0 0 {name=MFP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 720 0 0 {name=l25 lab=MASTER}
C {devices/lab_pin.sym} 1020 690 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l28 lab=MASTER_B}
T {minimum, drives only the keeper} 1140 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MFN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 900 0 0 {name=l29 lab=MASTER}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l30 lab=MASTER_B}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l32 lab=VSS}
T {minimum} 1140 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1080 0 0 {name=MKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1080 0 0 {name=l33 lab=MASTER_B}
C {devices/lab_pin.sym} 1020 1050 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1020 1080 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1020 1110 0 1 {name=l36 lab=MASTER}
T {long, so MP1 and MP2 override it} 1140 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1260 0 0 {name=MKN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1260 0 0 {name=l37 lab=MASTER_B}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l38 lab=MASTER}
C {devices/lab_pin.sym} 1020 1260 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1020 1290 0 1 {name=l40 lab=VSS}
T {long, so MN1 and MN2 override it} 1140 1250 0 0 0.2 0.2 {}
T {Slave, open while CLK is high} 1600 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=SP1 l=0.13u w=\{wsp\} ng=\{nsp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l41 lab=MASTER}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l44 lab=SLAVE_P}
T {twice SN1, from the load of SLAVE} 1840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 180 0 0 {name=SP2 l=0.13u w=\{wsp\} ng=\{nsp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 180 0 0 {name=l45 lab=CLKB}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l46 lab=SLAVE_P}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l48 lab=SLAVE}
T {matches SP1} 1840 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=SN2 l=0.13u w=\{wsn\} ng=\{nsn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l49 lab=CLK}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l50 lab=SLAVE}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l52 lab=SLAVE_N}
T {sized with the taper, plus a
share for the fixed keeper load} 1840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 540 0 0 {name=SN1 l=0.13u w=\{wsn\} ng=\{nsn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 540 0 0 {name=l53 lab=MASTER}
C {devices/lab_pin.sym} 1720 510 0 1 {name=l54 lab=SLAVE_N}
C {devices/lab_pin.sym} 1720 540 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l56 lab=VSS}
T {matches SN2} 1840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 720 0 0 {name=KP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 720 0 0 {name=l57 lab=DB}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l60 lab=SLAVE}
T {long, so the slave overrides it} 1840 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=KN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l61 lab=DB}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l62 lab=SLAVE}
C {devices/lab_pin.sym} 1720 900 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l64 lab=VSS}
T {long, so the slave overrides it} 1840 890 0 0 0.2 0.2 {}
T {Taper} 2300 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=YP l=0.13u w=\{wyp\} ng=\{nyp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l65 lab=SLAVE}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l68 lab=TAPER1}
T {drives ZP and ZN} 2540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 180 0 0 {name=YN l=0.13u w=\{wyn\} ng=\{nyn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 180 0 0 {name=l69 lab=SLAVE}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l70 lab=TAPER1}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2420 210 0 1 {name=l72 lab=VSS}
T {falls for a rising D} 2540 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 360 0 0 {name=ZP l=0.13u w=\{wzp\} ng=\{nzp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 360 0 0 {name=l73 lab=TAPER1}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 2420 360 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 2420 390 0 1 {name=l76 lab=TAPER2}
T {rises for a rising D} 2540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 540 0 0 {name=ZN l=0.13u w=\{wzn\} ng=\{nzn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 540 0 0 {name=l77 lab=TAPER1}
C {devices/lab_pin.sym} 2420 510 0 1 {name=l78 lab=TAPER2}
C {devices/lab_pin.sym} 2420 540 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l80 lab=VSS}
T {falls for a falling D} 2540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 720 0 0 {name=XP l=0.13u w=\{wxp\} ng=\{nxp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l81 lab=TAPER2}
C {devices/lab_pin.sym} 2420 690 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 2420 720 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l84 lab=DB}
T {drives the DB line and the
final stage's gates} 2540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=XN l=0.13u w=\{wxn\} ng=\{nxn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l85 lab=TAPER2}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l86 lab=DB}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l88 lab=VSS}
T {strong, so the MSB's units
settle soon after D} 2540 890 0 0 0.2 0.2 {}
T {Switch gate line D, VOFF to VDD} 3000 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=FP l=0.13u w=\{wfp\} ng=\{nfp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l89 lab=DB}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l92 lab=D}
T {5.5 um at bit 0, so the MSB's
units settle within about 70 ps} 3240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 180 0 0 {name=FN l=0.13u w=\{wfn\} ng=\{nfn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 180 0 0 {name=l93 lab=DB}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l94 lab=D}
C {devices/lab_pin.sym} 3120 180 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 3120 210 0 1 {name=l96 lab=VOFF}
T {source on VOFF, so an off unit's
gates sit at the bank's off level} 3240 170 0 0 0.2 0.2 {}
