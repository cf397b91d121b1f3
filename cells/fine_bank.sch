v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Thermometer fine varactor bank} -100 -420 0 0 0.6 0.6 {}
T {64 equal units, one a fine code step} -100 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=SP}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=SN}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=F0}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=F1}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=F2}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=F3}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=F4}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=F5}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=F6}
C {devices/ipin.sym} -400 -70 0 0 {name=p12 lab=F7}
C {devices/ipin.sym} -400 -40 0 0 {name=p13 lab=F8}
C {devices/ipin.sym} -400 -10 0 0 {name=p14 lab=F9}
C {devices/ipin.sym} -400 20 0 0 {name=p15 lab=F10}
C {devices/ipin.sym} -400 50 0 0 {name=p16 lab=F11}
C {devices/ipin.sym} -400 80 0 0 {name=p17 lab=F12}
C {devices/ipin.sym} -400 110 0 0 {name=p18 lab=F13}
C {devices/ipin.sym} -400 140 0 0 {name=p19 lab=F14}
C {devices/ipin.sym} -400 170 0 0 {name=p20 lab=F15}
C {devices/ipin.sym} -400 200 0 0 {name=p21 lab=F16}
C {devices/ipin.sym} -400 230 0 0 {name=p22 lab=F17}
C {devices/ipin.sym} -400 260 0 0 {name=p23 lab=F18}
C {devices/ipin.sym} -400 290 0 0 {name=p24 lab=F19}
C {devices/ipin.sym} -400 320 0 0 {name=p25 lab=F20}
C {devices/ipin.sym} -400 350 0 0 {name=p26 lab=F21}
C {devices/ipin.sym} -400 380 0 0 {name=p27 lab=F22}
C {devices/ipin.sym} -400 410 0 0 {name=p28 lab=F23}
C {devices/ipin.sym} -400 440 0 0 {name=p29 lab=F24}
C {devices/ipin.sym} -400 470 0 0 {name=p30 lab=F25}
C {devices/ipin.sym} -400 500 0 0 {name=p31 lab=F26}
C {devices/ipin.sym} -400 530 0 0 {name=p32 lab=F27}
C {devices/ipin.sym} -400 560 0 0 {name=p33 lab=F28}
C {devices/ipin.sym} -400 590 0 0 {name=p34 lab=F29}
C {devices/ipin.sym} -400 620 0 0 {name=p35 lab=F30}
C {devices/ipin.sym} -400 650 0 0 {name=p36 lab=F31}
C {devices/ipin.sym} -400 680 0 0 {name=p37 lab=F32}
C {devices/ipin.sym} -400 710 0 0 {name=p38 lab=F33}
C {devices/ipin.sym} -400 740 0 0 {name=p39 lab=F34}
C {devices/ipin.sym} -400 770 0 0 {name=p40 lab=F35}
C {devices/ipin.sym} -400 800 0 0 {name=p41 lab=F36}
C {devices/ipin.sym} -400 830 0 0 {name=p42 lab=F37}
C {devices/ipin.sym} -400 860 0 0 {name=p43 lab=F38}
C {devices/ipin.sym} -400 890 0 0 {name=p44 lab=F39}
C {devices/ipin.sym} -400 920 0 0 {name=p45 lab=F40}
C {devices/ipin.sym} -400 950 0 0 {name=p46 lab=F41}
C {devices/ipin.sym} -400 980 0 0 {name=p47 lab=F42}
C {devices/ipin.sym} -400 1010 0 0 {name=p48 lab=F43}
C {devices/ipin.sym} -400 1040 0 0 {name=p49 lab=F44}
C {devices/ipin.sym} -400 1070 0 0 {name=p50 lab=F45}
C {devices/ipin.sym} -400 1100 0 0 {name=p51 lab=F46}
C {devices/ipin.sym} -400 1130 0 0 {name=p52 lab=F47}
C {devices/ipin.sym} -400 1160 0 0 {name=p53 lab=F48}
C {devices/ipin.sym} -400 1190 0 0 {name=p54 lab=F49}
C {devices/ipin.sym} -400 1220 0 0 {name=p55 lab=F50}
C {devices/ipin.sym} -400 1250 0 0 {name=p56 lab=F51}
C {devices/ipin.sym} -400 1280 0 0 {name=p57 lab=F52}
C {devices/ipin.sym} -400 1310 0 0 {name=p58 lab=F53}
C {devices/ipin.sym} -400 1340 0 0 {name=p59 lab=F54}
C {devices/ipin.sym} -400 1370 0 0 {name=p60 lab=F55}
C {devices/ipin.sym} -400 1400 0 0 {name=p61 lab=F56}
C {devices/ipin.sym} -400 1430 0 0 {name=p62 lab=F57}
C {devices/ipin.sym} -400 1460 0 0 {name=p63 lab=F58}
C {devices/ipin.sym} -400 1490 0 0 {name=p64 lab=F59}
C {devices/ipin.sym} -400 1520 0 0 {name=p65 lab=F60}
C {devices/ipin.sym} -400 1550 0 0 {name=p66 lab=F61}
C {devices/ipin.sym} -400 1580 0 0 {name=p67 lab=F62}
C {devices/ipin.sym} -400 1610 0 0 {name=p68 lab=F63}
C {cells/fine_unit.sym} 0 0 0 0 {name=XU0}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l3 lab=SP}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l4 lab=SN}
C {devices/lab_pin.sym} -80 0 0 0 {name=l5 lab=F0}
C {cells/fine_unit.sym} 400 0 0 0 {name=XU1}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l8 lab=SP}
C {devices/lab_pin.sym} 480 -20 0 1 {name=l9 lab=SN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l10 lab=F1}
C {cells/fine_unit.sym} 800 0 0 0 {name=XU2}
C {devices/lab_pin.sym} 720 -40 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 880 -40 0 1 {name=l13 lab=SP}
C {devices/lab_pin.sym} 880 -20 0 1 {name=l14 lab=SN}
C {devices/lab_pin.sym} 720 0 0 0 {name=l15 lab=F2}
C {cells/fine_unit.sym} 1200 0 0 0 {name=XU3}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=l18 lab=SP}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l19 lab=SN}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l20 lab=F3}
C {cells/fine_unit.sym} 1600 0 0 0 {name=XU4}
C {devices/lab_pin.sym} 1520 -40 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1680 -40 0 1 {name=l23 lab=SP}
C {devices/lab_pin.sym} 1680 -20 0 1 {name=l24 lab=SN}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l25 lab=F4}
C {cells/fine_unit.sym} 2000 0 0 0 {name=XU5}
C {devices/lab_pin.sym} 1920 -40 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1920 -20 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2080 -40 0 1 {name=l28 lab=SP}
C {devices/lab_pin.sym} 2080 -20 0 1 {name=l29 lab=SN}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l30 lab=F5}
C {cells/fine_unit.sym} 2400 0 0 0 {name=XU6}
C {devices/lab_pin.sym} 2320 -40 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 2320 -20 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 2480 -40 0 1 {name=l33 lab=SP}
C {devices/lab_pin.sym} 2480 -20 0 1 {name=l34 lab=SN}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l35 lab=F6}
C {cells/fine_unit.sym} 2800 0 0 0 {name=XU7}
C {devices/lab_pin.sym} 2720 -40 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 2720 -20 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 2880 -40 0 1 {name=l38 lab=SP}
C {devices/lab_pin.sym} 2880 -20 0 1 {name=l39 lab=SN}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l40 lab=F7}
C {cells/fine_unit.sym} 0 200 0 0 {name=XU8}
C {devices/lab_pin.sym} -80 160 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -80 180 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 80 160 0 1 {name=l43 lab=SP}
C {devices/lab_pin.sym} 80 180 0 1 {name=l44 lab=SN}
C {devices/lab_pin.sym} -80 200 0 0 {name=l45 lab=F8}
C {cells/fine_unit.sym} 400 200 0 0 {name=XU9}
C {devices/lab_pin.sym} 320 160 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 320 180 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 480 160 0 1 {name=l48 lab=SP}
C {devices/lab_pin.sym} 480 180 0 1 {name=l49 lab=SN}
C {devices/lab_pin.sym} 320 200 0 0 {name=l50 lab=F9}
C {cells/fine_unit.sym} 800 200 0 0 {name=XU10}
C {devices/lab_pin.sym} 720 160 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 720 180 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 880 160 0 1 {name=l53 lab=SP}
C {devices/lab_pin.sym} 880 180 0 1 {name=l54 lab=SN}
C {devices/lab_pin.sym} 720 200 0 0 {name=l55 lab=F10}
C {cells/fine_unit.sym} 1200 200 0 0 {name=XU11}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1280 160 0 1 {name=l58 lab=SP}
C {devices/lab_pin.sym} 1280 180 0 1 {name=l59 lab=SN}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l60 lab=F11}
C {cells/fine_unit.sym} 1600 200 0 0 {name=XU12}
C {devices/lab_pin.sym} 1520 160 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1680 160 0 1 {name=l63 lab=SP}
C {devices/lab_pin.sym} 1680 180 0 1 {name=l64 lab=SN}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l65 lab=F12}
C {cells/fine_unit.sym} 2000 200 0 0 {name=XU13}
C {devices/lab_pin.sym} 1920 160 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1920 180 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2080 160 0 1 {name=l68 lab=SP}
C {devices/lab_pin.sym} 2080 180 0 1 {name=l69 lab=SN}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l70 lab=F13}
C {cells/fine_unit.sym} 2400 200 0 0 {name=XU14}
C {devices/lab_pin.sym} 2320 160 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2320 180 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 2480 160 0 1 {name=l73 lab=SP}
C {devices/lab_pin.sym} 2480 180 0 1 {name=l74 lab=SN}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l75 lab=F14}
C {cells/fine_unit.sym} 2800 200 0 0 {name=XU15}
C {devices/lab_pin.sym} 2720 160 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 2720 180 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 2880 160 0 1 {name=l78 lab=SP}
C {devices/lab_pin.sym} 2880 180 0 1 {name=l79 lab=SN}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l80 lab=F15}
C {cells/fine_unit.sym} 0 400 0 0 {name=XU16}
C {devices/lab_pin.sym} -80 360 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} -80 380 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 80 360 0 1 {name=l83 lab=SP}
C {devices/lab_pin.sym} 80 380 0 1 {name=l84 lab=SN}
C {devices/lab_pin.sym} -80 400 0 0 {name=l85 lab=F16}
C {cells/fine_unit.sym} 400 400 0 0 {name=XU17}
C {devices/lab_pin.sym} 320 360 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 320 380 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 480 360 0 1 {name=l88 lab=SP}
C {devices/lab_pin.sym} 480 380 0 1 {name=l89 lab=SN}
C {devices/lab_pin.sym} 320 400 0 0 {name=l90 lab=F17}
C {cells/fine_unit.sym} 800 400 0 0 {name=XU18}
C {devices/lab_pin.sym} 720 360 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 720 380 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 880 360 0 1 {name=l93 lab=SP}
C {devices/lab_pin.sym} 880 380 0 1 {name=l94 lab=SN}
C {devices/lab_pin.sym} 720 400 0 0 {name=l95 lab=F18}
C {cells/fine_unit.sym} 1200 400 0 0 {name=XU19}
C {devices/lab_pin.sym} 1120 360 0 0 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1280 360 0 1 {name=l98 lab=SP}
C {devices/lab_pin.sym} 1280 380 0 1 {name=l99 lab=SN}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l100 lab=F19}
C {cells/fine_unit.sym} 1600 400 0 0 {name=XU20}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1680 360 0 1 {name=l103 lab=SP}
C {devices/lab_pin.sym} 1680 380 0 1 {name=l104 lab=SN}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l105 lab=F20}
C {cells/fine_unit.sym} 2000 400 0 0 {name=XU21}
C {devices/lab_pin.sym} 1920 360 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1920 380 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2080 360 0 1 {name=l108 lab=SP}
C {devices/lab_pin.sym} 2080 380 0 1 {name=l109 lab=SN}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l110 lab=F21}
C {cells/fine_unit.sym} 2400 400 0 0 {name=XU22}
C {devices/lab_pin.sym} 2320 360 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 2320 380 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 2480 360 0 1 {name=l113 lab=SP}
C {devices/lab_pin.sym} 2480 380 0 1 {name=l114 lab=SN}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l115 lab=F22}
C {cells/fine_unit.sym} 2800 400 0 0 {name=XU23}
C {devices/lab_pin.sym} 2720 360 0 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 2720 380 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 2880 360 0 1 {name=l118 lab=SP}
C {devices/lab_pin.sym} 2880 380 0 1 {name=l119 lab=SN}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l120 lab=F23}
C {cells/fine_unit.sym} 0 600 0 0 {name=XU24}
C {devices/lab_pin.sym} -80 560 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} -80 580 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 80 560 0 1 {name=l123 lab=SP}
C {devices/lab_pin.sym} 80 580 0 1 {name=l124 lab=SN}
C {devices/lab_pin.sym} -80 600 0 0 {name=l125 lab=F24}
C {cells/fine_unit.sym} 400 600 0 0 {name=XU25}
C {devices/lab_pin.sym} 320 560 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 320 580 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 480 560 0 1 {name=l128 lab=SP}
C {devices/lab_pin.sym} 480 580 0 1 {name=l129 lab=SN}
C {devices/lab_pin.sym} 320 600 0 0 {name=l130 lab=F25}
C {cells/fine_unit.sym} 800 600 0 0 {name=XU26}
C {devices/lab_pin.sym} 720 560 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 720 580 0 0 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 880 560 0 1 {name=l133 lab=SP}
C {devices/lab_pin.sym} 880 580 0 1 {name=l134 lab=SN}
C {devices/lab_pin.sym} 720 600 0 0 {name=l135 lab=F26}
C {cells/fine_unit.sym} 1200 600 0 0 {name=XU27}
C {devices/lab_pin.sym} 1120 560 0 0 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 1120 580 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 1280 560 0 1 {name=l138 lab=SP}
C {devices/lab_pin.sym} 1280 580 0 1 {name=l139 lab=SN}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l140 lab=F27}
C {cells/fine_unit.sym} 1600 600 0 0 {name=XU28}
C {devices/lab_pin.sym} 1520 560 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1520 580 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1680 560 0 1 {name=l143 lab=SP}
C {devices/lab_pin.sym} 1680 580 0 1 {name=l144 lab=SN}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l145 lab=F28}
C {cells/fine_unit.sym} 2000 600 0 0 {name=XU29}
C {devices/lab_pin.sym} 1920 560 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 1920 580 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 2080 560 0 1 {name=l148 lab=SP}
C {devices/lab_pin.sym} 2080 580 0 1 {name=l149 lab=SN}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l150 lab=F29}
C {cells/fine_unit.sym} 2400 600 0 0 {name=XU30}
C {devices/lab_pin.sym} 2320 560 0 0 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 2320 580 0 0 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 2480 560 0 1 {name=l153 lab=SP}
C {devices/lab_pin.sym} 2480 580 0 1 {name=l154 lab=SN}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l155 lab=F30}
C {cells/fine_unit.sym} 2800 600 0 0 {name=XU31}
C {devices/lab_pin.sym} 2720 560 0 0 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 2720 580 0 0 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 2880 560 0 1 {name=l158 lab=SP}
C {devices/lab_pin.sym} 2880 580 0 1 {name=l159 lab=SN}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l160 lab=F31}
C {cells/fine_unit.sym} 0 800 0 0 {name=XU32}
C {devices/lab_pin.sym} -80 760 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} -80 780 0 0 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 80 760 0 1 {name=l163 lab=SP}
C {devices/lab_pin.sym} 80 780 0 1 {name=l164 lab=SN}
C {devices/lab_pin.sym} -80 800 0 0 {name=l165 lab=F32}
C {cells/fine_unit.sym} 400 800 0 0 {name=XU33}
C {devices/lab_pin.sym} 320 760 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 320 780 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 480 760 0 1 {name=l168 lab=SP}
C {devices/lab_pin.sym} 480 780 0 1 {name=l169 lab=SN}
C {devices/lab_pin.sym} 320 800 0 0 {name=l170 lab=F33}
C {cells/fine_unit.sym} 800 800 0 0 {name=XU34}
C {devices/lab_pin.sym} 720 760 0 0 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 720 780 0 0 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 880 760 0 1 {name=l173 lab=SP}
C {devices/lab_pin.sym} 880 780 0 1 {name=l174 lab=SN}
C {devices/lab_pin.sym} 720 800 0 0 {name=l175 lab=F34}
C {cells/fine_unit.sym} 1200 800 0 0 {name=XU35}
C {devices/lab_pin.sym} 1120 760 0 0 {name=l176 lab=VDD}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 1280 760 0 1 {name=l178 lab=SP}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l179 lab=SN}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l180 lab=F35}
C {cells/fine_unit.sym} 1600 800 0 0 {name=XU36}
C {devices/lab_pin.sym} 1520 760 0 0 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 1680 760 0 1 {name=l183 lab=SP}
C {devices/lab_pin.sym} 1680 780 0 1 {name=l184 lab=SN}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l185 lab=F36}
C {cells/fine_unit.sym} 2000 800 0 0 {name=XU37}
C {devices/lab_pin.sym} 1920 760 0 0 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 1920 780 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2080 760 0 1 {name=l188 lab=SP}
C {devices/lab_pin.sym} 2080 780 0 1 {name=l189 lab=SN}
C {devices/lab_pin.sym} 1920 800 0 0 {name=l190 lab=F37}
C {cells/fine_unit.sym} 2400 800 0 0 {name=XU38}
C {devices/lab_pin.sym} 2320 760 0 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 2320 780 0 0 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 2480 760 0 1 {name=l193 lab=SP}
C {devices/lab_pin.sym} 2480 780 0 1 {name=l194 lab=SN}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l195 lab=F38}
C {cells/fine_unit.sym} 2800 800 0 0 {name=XU39}
C {devices/lab_pin.sym} 2720 760 0 0 {name=l196 lab=VDD}
C {devices/lab_pin.sym} 2720 780 0 0 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 2880 760 0 1 {name=l198 lab=SP}
C {devices/lab_pin.sym} 2880 780 0 1 {name=l199 lab=SN}
C {devices/lab_pin.sym} 2720 800 0 0 {name=l200 lab=F39}
C {cells/fine_unit.sym} 0 1000 0 0 {name=XU40}
C {devices/lab_pin.sym} -80 960 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} -80 980 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 80 960 0 1 {name=l203 lab=SP}
C {devices/lab_pin.sym} 80 980 0 1 {name=l204 lab=SN}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l205 lab=F40}
C {cells/fine_unit.sym} 400 1000 0 0 {name=XU41}
C {devices/lab_pin.sym} 320 960 0 0 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 320 980 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 480 960 0 1 {name=l208 lab=SP}
C {devices/lab_pin.sym} 480 980 0 1 {name=l209 lab=SN}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l210 lab=F41}
C {cells/fine_unit.sym} 800 1000 0 0 {name=XU42}
C {devices/lab_pin.sym} 720 960 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 720 980 0 0 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 880 960 0 1 {name=l213 lab=SP}
C {devices/lab_pin.sym} 880 980 0 1 {name=l214 lab=SN}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l215 lab=F42}
C {cells/fine_unit.sym} 1200 1000 0 0 {name=XU43}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l216 lab=VDD}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l218 lab=SP}
C {devices/lab_pin.sym} 1280 980 0 1 {name=l219 lab=SN}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l220 lab=F43}
C {cells/fine_unit.sym} 1600 1000 0 0 {name=XU44}
C {devices/lab_pin.sym} 1520 960 0 0 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 1520 980 0 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 1680 960 0 1 {name=l223 lab=SP}
C {devices/lab_pin.sym} 1680 980 0 1 {name=l224 lab=SN}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l225 lab=F44}
C {cells/fine_unit.sym} 2000 1000 0 0 {name=XU45}
C {devices/lab_pin.sym} 1920 960 0 0 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 1920 980 0 0 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 2080 960 0 1 {name=l228 lab=SP}
C {devices/lab_pin.sym} 2080 980 0 1 {name=l229 lab=SN}
C {devices/lab_pin.sym} 1920 1000 0 0 {name=l230 lab=F45}
C {cells/fine_unit.sym} 2400 1000 0 0 {name=XU46}
C {devices/lab_pin.sym} 2320 960 0 0 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 2320 980 0 0 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 2480 960 0 1 {name=l233 lab=SP}
C {devices/lab_pin.sym} 2480 980 0 1 {name=l234 lab=SN}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l235 lab=F46}
C {cells/fine_unit.sym} 2800 1000 0 0 {name=XU47}
C {devices/lab_pin.sym} 2720 960 0 0 {name=l236 lab=VDD}
C {devices/lab_pin.sym} 2720 980 0 0 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 2880 960 0 1 {name=l238 lab=SP}
C {devices/lab_pin.sym} 2880 980 0 1 {name=l239 lab=SN}
C {devices/lab_pin.sym} 2720 1000 0 0 {name=l240 lab=F47}
C {cells/fine_unit.sym} 0 1200 0 0 {name=XU48}
C {devices/lab_pin.sym} -80 1160 0 0 {name=l241 lab=VDD}
C {devices/lab_pin.sym} -80 1180 0 0 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 80 1160 0 1 {name=l243 lab=SP}
C {devices/lab_pin.sym} 80 1180 0 1 {name=l244 lab=SN}
C {devices/lab_pin.sym} -80 1200 0 0 {name=l245 lab=F48}
C {cells/fine_unit.sym} 400 1200 0 0 {name=XU49}
C {devices/lab_pin.sym} 320 1160 0 0 {name=l246 lab=VDD}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 480 1160 0 1 {name=l248 lab=SP}
C {devices/lab_pin.sym} 480 1180 0 1 {name=l249 lab=SN}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l250 lab=F49}
C {cells/fine_unit.sym} 800 1200 0 0 {name=XU50}
C {devices/lab_pin.sym} 720 1160 0 0 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 720 1180 0 0 {name=l252 lab=VSS}
C {devices/lab_pin.sym} 880 1160 0 1 {name=l253 lab=SP}
C {devices/lab_pin.sym} 880 1180 0 1 {name=l254 lab=SN}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l255 lab=F50}
C {cells/fine_unit.sym} 1200 1200 0 0 {name=XU51}
C {devices/lab_pin.sym} 1120 1160 0 0 {name=l256 lab=VDD}
C {devices/lab_pin.sym} 1120 1180 0 0 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 1280 1160 0 1 {name=l258 lab=SP}
C {devices/lab_pin.sym} 1280 1180 0 1 {name=l259 lab=SN}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l260 lab=F51}
C {cells/fine_unit.sym} 1600 1200 0 0 {name=XU52}
C {devices/lab_pin.sym} 1520 1160 0 0 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 1520 1180 0 0 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 1680 1160 0 1 {name=l263 lab=SP}
C {devices/lab_pin.sym} 1680 1180 0 1 {name=l264 lab=SN}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l265 lab=F52}
C {cells/fine_unit.sym} 2000 1200 0 0 {name=XU53}
C {devices/lab_pin.sym} 1920 1160 0 0 {name=l266 lab=VDD}
C {devices/lab_pin.sym} 1920 1180 0 0 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 2080 1160 0 1 {name=l268 lab=SP}
C {devices/lab_pin.sym} 2080 1180 0 1 {name=l269 lab=SN}
C {devices/lab_pin.sym} 1920 1200 0 0 {name=l270 lab=F53}
C {cells/fine_unit.sym} 2400 1200 0 0 {name=XU54}
C {devices/lab_pin.sym} 2320 1160 0 0 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 2320 1180 0 0 {name=l272 lab=VSS}
C {devices/lab_pin.sym} 2480 1160 0 1 {name=l273 lab=SP}
C {devices/lab_pin.sym} 2480 1180 0 1 {name=l274 lab=SN}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l275 lab=F54}
C {cells/fine_unit.sym} 2800 1200 0 0 {name=XU55}
C {devices/lab_pin.sym} 2720 1160 0 0 {name=l276 lab=VDD}
C {devices/lab_pin.sym} 2720 1180 0 0 {name=l277 lab=VSS}
C {devices/lab_pin.sym} 2880 1160 0 1 {name=l278 lab=SP}
C {devices/lab_pin.sym} 2880 1180 0 1 {name=l279 lab=SN}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l280 lab=F55}
C {cells/fine_unit.sym} 0 1400 0 0 {name=XU56}
C {devices/lab_pin.sym} -80 1360 0 0 {name=l281 lab=VDD}
C {devices/lab_pin.sym} -80 1380 0 0 {name=l282 lab=VSS}
C {devices/lab_pin.sym} 80 1360 0 1 {name=l283 lab=SP}
C {devices/lab_pin.sym} 80 1380 0 1 {name=l284 lab=SN}
C {devices/lab_pin.sym} -80 1400 0 0 {name=l285 lab=F56}
C {cells/fine_unit.sym} 400 1400 0 0 {name=XU57}
C {devices/lab_pin.sym} 320 1360 0 0 {name=l286 lab=VDD}
C {devices/lab_pin.sym} 320 1380 0 0 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 480 1360 0 1 {name=l288 lab=SP}
C {devices/lab_pin.sym} 480 1380 0 1 {name=l289 lab=SN}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l290 lab=F57}
C {cells/fine_unit.sym} 800 1400 0 0 {name=XU58}
C {devices/lab_pin.sym} 720 1360 0 0 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 720 1380 0 0 {name=l292 lab=VSS}
C {devices/lab_pin.sym} 880 1360 0 1 {name=l293 lab=SP}
C {devices/lab_pin.sym} 880 1380 0 1 {name=l294 lab=SN}
C {devices/lab_pin.sym} 720 1400 0 0 {name=l295 lab=F58}
C {cells/fine_unit.sym} 1200 1400 0 0 {name=XU59}
C {devices/lab_pin.sym} 1120 1360 0 0 {name=l296 lab=VDD}
C {devices/lab_pin.sym} 1120 1380 0 0 {name=l297 lab=VSS}
C {devices/lab_pin.sym} 1280 1360 0 1 {name=l298 lab=SP}
C {devices/lab_pin.sym} 1280 1380 0 1 {name=l299 lab=SN}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l300 lab=F59}
C {cells/fine_unit.sym} 1600 1400 0 0 {name=XU60}
C {devices/lab_pin.sym} 1520 1360 0 0 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 1520 1380 0 0 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 1680 1360 0 1 {name=l303 lab=SP}
C {devices/lab_pin.sym} 1680 1380 0 1 {name=l304 lab=SN}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l305 lab=F60}
C {cells/fine_unit.sym} 2000 1400 0 0 {name=XU61}
C {devices/lab_pin.sym} 1920 1360 0 0 {name=l306 lab=VDD}
C {devices/lab_pin.sym} 1920 1380 0 0 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 2080 1360 0 1 {name=l308 lab=SP}
C {devices/lab_pin.sym} 2080 1380 0 1 {name=l309 lab=SN}
C {devices/lab_pin.sym} 1920 1400 0 0 {name=l310 lab=F61}
C {cells/fine_unit.sym} 2400 1400 0 0 {name=XU62}
C {devices/lab_pin.sym} 2320 1360 0 0 {name=l311 lab=VDD}
C {devices/lab_pin.sym} 2320 1380 0 0 {name=l312 lab=VSS}
C {devices/lab_pin.sym} 2480 1360 0 1 {name=l313 lab=SP}
C {devices/lab_pin.sym} 2480 1380 0 1 {name=l314 lab=SN}
C {devices/lab_pin.sym} 2320 1400 0 0 {name=l315 lab=F62}
C {cells/fine_unit.sym} 2800 1400 0 0 {name=XU63}
C {devices/lab_pin.sym} 2720 1360 0 0 {name=l316 lab=VDD}
C {devices/lab_pin.sym} 2720 1380 0 0 {name=l317 lab=VSS}
C {devices/lab_pin.sym} 2880 1360 0 1 {name=l318 lab=SP}
C {devices/lab_pin.sym} 2880 1380 0 1 {name=l319 lab=SN}
C {devices/lab_pin.sym} 2720 1400 0 0 {name=l320 lab=F63}
