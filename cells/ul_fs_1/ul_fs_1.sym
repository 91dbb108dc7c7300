v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -100 -40 -60 -40 {}
L 4 -100 0 -60 0 {}
L 4 -100 40 -60 40 {}
L 4 -20 60 -20 100 {}
L 4 20 60 20 100 {}
L 4 20 -100 20 -60 {}
L 4 -20 -100 -20 -60 {}
L 4 60 -20 100 -20 {}
L 4 60 20 100 20 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=X dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=Y dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=BIN dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=VGND dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VNB dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=VPB dir=inout}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VPWR dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=BOUT dir=out}
B 5 97.5 17.5 102.5 22.5 {name=D dir=out}
T {X} -55 -46 0 0 0.15 0.15 {}
T {Y} -55 -6 0 0 0.15 0.15 {}
T {BIN} -55 34 0 0 0.15 0.15 {}
T {VGND} -16 55 3 0 0.15 0.15 {}
T {VNB} 24 55 3 0 0.15 0.15 {}
T {VPB} 16 -55 1 0 0.15 0.15 {}
T {VPWR} -24 -55 1 0 0.15 0.15 {}
T {BOUT} 55 -26 0 1 0.15 0.15 {}
T {D} 55 14 0 1 0.15 0.15 {}
T {@symname} 0 -8 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
