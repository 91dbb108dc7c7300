v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 -100 -60 -60 -60 {}
L 4 -100 -20 -60 -20 {}
L 4 -100 20 -60 20 {}
L 4 -100 60 -60 60 {}
L 4 -20 80 -20 120 {}
L 4 20 80 20 120 {}
L 4 20 -120 20 -80 {}
L 4 -20 -120 -20 -80 {}
L 4 60 0 100 0 {}
L 4 -60 -70 -50 -60 {}
L 4 -50 -60 -60 -50 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CLK dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=RESET_B dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=SET_B dir=in}
B 5 -22.5 117.5 -17.5 122.5 {name=VGND dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=VNB dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=VPB dir=inout}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VPWR dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
T {CLK} -45 -66 0 0 0.15 0.15 {}
T {D} -55 -26 0 0 0.15 0.15 {}
T {RESET_B} -55 14 0 0 0.15 0.15 {}
T {SET_B} -55 54 0 0 0.15 0.15 {}
T {VGND} -16 75 3 0 0.15 0.15 {}
T {VNB} 24 75 3 0 0.15 0.15 {}
T {VPB} 16 -75 1 0 0.15 0.15 {}
T {VPWR} -24 -75 1 0 0.15 0.15 {}
T {Q} 55 -6 0 1 0.15 0.15 {}
T {@symname} 0 -8 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -95 0 0 0.2 0.2 {}
