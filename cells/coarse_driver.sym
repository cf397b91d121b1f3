v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname scale=@scale route=@route"
template="name=X1 scale=1 route=9f"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
T {VDD} -55 -44 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
T {VSS} -55 -24 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
T {CLK} -55 -4 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=C dir=in}
T {C} -55 16 0 0 0.2 0.2 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=D dir=out}
T {D} 55 -44 0 1 0.2 0.2 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=DB dir=out}
T {DB} 55 -24 0 1 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VOFF dir=inout}
T {VOFF} 55 -4 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -78 0 0 0.2 0.2 {}
T {scale=@scale route=@route} 0 45 0 0 0.2 0.2 {hcenter=true}
