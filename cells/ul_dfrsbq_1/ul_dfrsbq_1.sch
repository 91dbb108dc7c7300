v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ul_dfrsbq_1  Q = D at the rising edge of CLK; RESET_B = 0 gives Q = 0, SET_B = 0 gives Q = 1, both low give Q = 1
clock: MCP/MCN make CLKN
master: MN1/MP1 pass D to M while CLK = 0; MB = !(M & RESET_B); MF = !(MB & SET_B) holds M through MN6/MP6 while CLK = 1
slave: MN7/MP7 pass MB to S while CLK = 1; A = !(S & SET_B); SF = !(A & RESET_B) holds S through MN12/MP12 while CLK = 0
output: QN = !A, Q = !QN} -400 -960 0 0 0.3 0.3 {}
T {SET_B drives the NANDs that go high for Q = 1 (MF, A), RESET_B those that go high for Q = 0 (MB, SF).
Q is taken from A, not from S: SET_B forces A high at once, so SET_B wins when both are low.} -400 90 0 0 0.25 0.25 {}
T {sizes are for sleep leakage; off current per device, gate on source, drain at the other rail
nFETs but MN14: special_nfet_01v8 W 0.36 / L 0.175, 0.014 pA at tt_025C_1v80, 23 pA at ff_125C_1v95
    at ff_125C_1v95 special_nfet_01v8 L 0.15 leaks 325 pA, nfet_01v8 W 0.42 / L 0.15 leaks 72 pA
    L 0.18, the model's edge, finds no model under the kit's ngspice setting (ngbehavior hsa)
pFETs but MP14: pfet_01v8_hvt W 0.42 / L 0.35, 1.15 pA at tt_025C_1v80, 0.30 pA at ss_025C_1v60, 3.2 pA at ff_125C_1v95
    L 0.15 leaks 2.3, 0.61 and 182 pA; L 0.5 is not used, it stops ngspice at ss on a BSIM4 parameter check
MP14: pfet_01v8_hvt W 1.0 / L 0.3, the output pull-up sized for drive, 0.06 pA at tt_025C_1v80, 0.54 pA at ff_125C_1v95
    L 0.15 leaks 908 pA at ff_125C_1v95
MN14: nfet_01v8 W 0.42 / L 0.175, the output pull-down, 0.016 pA at tt_025C_1v80, 33 pA at ff_125C_1v95
    L 0.15 leaks 72 pA at ff_125C_1v95
off currents: one device, operating point, gmin 1e-15, ngbehavior hsa} -400 190 0 0 0.25 0.25 {}
N 0 -660 30 -660 {lab=VPB}
N 0 -540 30 -540 {lab=VNB}
N 0 -720 0 -690 {lab=VPWR}
N 0 -510 0 -480 {lab=VGND}
N 0 -630 0 -600 {lab=CLKN}
N 0 -600 0 -570 {lab=CLKN}
N 0 -600 60 -600 {lab=CLKN}
N -60 -660 -40 -660 {lab=CLK}
N -60 -540 -40 -540 {lab=CLK}
N -60 -660 -60 -600 {lab=CLK}
N -60 -600 -60 -540 {lab=CLK}
N -100 -600 -60 -600 {lab=CLK}
N 270 -540 300 -540 {lab=VNB}
N 270 -660 300 -660 {lab=VPB}
N 270 -720 270 -690 {lab=D}
N 270 -510 270 -480 {lab=D}
N 270 -630 270 -600 {lab=M}
N 270 -600 270 -570 {lab=M}
N 270 -600 330 -600 {lab=M}
N 210 -660 230 -660 {lab=CLK}
N 210 -540 230 -540 {lab=CLKN}
N 520 -690 550 -690 {lab=VPB}
N 780 -690 810 -690 {lab=VPB}
N 520 -570 550 -570 {lab=VNB}
N 520 -480 550 -480 {lab=VNB}
N 520 -750 520 -720 {lab=VPWR}
N 780 -750 780 -720 {lab=VPWR}
N 520 -660 520 -630 {lab=MB}
N 780 -660 780 -630 {lab=MB}
N 520 -630 780 -630 {lab=MB}
N 520 -630 520 -600 {lab=MB}
N 780 -630 840 -630 {lab=MB}
N 520 -540 520 -525 {lab=N1}
N 520 -525 520 -510 {lab=N1}
N 520 -525 560 -525 {lab=N1}
N 520 -450 520 -420 {lab=VGND}
N 460 -690 480 -690 {lab=M}
N 460 -570 480 -570 {lab=M}
N 460 -690 460 -630 {lab=M}
N 460 -630 460 -570 {lab=M}
N 420 -630 460 -630 {lab=M}
N 720 -690 740 -690 {lab=RESET_B}
N 460 -480 480 -480 {lab=RESET_B}
N 520 -240 550 -240 {lab=VPB}
N 780 -240 810 -240 {lab=VPB}
N 520 -120 550 -120 {lab=VNB}
N 520 -30 550 -30 {lab=VNB}
N 520 -300 520 -270 {lab=VPWR}
N 780 -300 780 -270 {lab=VPWR}
N 520 -210 520 -180 {lab=MF}
N 780 -210 780 -180 {lab=MF}
N 520 -180 780 -180 {lab=MF}
N 520 -180 520 -150 {lab=MF}
N 780 -180 840 -180 {lab=MF}
N 520 -90 520 -75 {lab=N2}
N 520 -75 520 -60 {lab=N2}
N 520 -75 560 -75 {lab=N2}
N 520 0 520 30 {lab=VGND}
N 460 -240 480 -240 {lab=MB}
N 460 -120 480 -120 {lab=MB}
N 460 -240 460 -180 {lab=MB}
N 460 -180 460 -120 {lab=MB}
N 420 -180 460 -180 {lab=MB}
N 720 -240 740 -240 {lab=SET_B}
N 460 -30 480 -30 {lab=SET_B}
N 270 -90 300 -90 {lab=VNB}
N 270 -210 300 -210 {lab=VPB}
N 270 -270 270 -240 {lab=MF}
N 270 -60 270 -30 {lab=MF}
N 270 -180 270 -150 {lab=M}
N 270 -150 270 -120 {lab=M}
N 270 -150 330 -150 {lab=M}
N 210 -210 230 -210 {lab=CLKN}
N 210 -90 230 -90 {lab=CLK}
N 1100 -540 1130 -540 {lab=VNB}
N 1100 -660 1130 -660 {lab=VPB}
N 1100 -720 1100 -690 {lab=MB}
N 1100 -510 1100 -480 {lab=MB}
N 1100 -630 1100 -600 {lab=S}
N 1100 -600 1100 -570 {lab=S}
N 1100 -600 1160 -600 {lab=S}
N 1040 -660 1060 -660 {lab=CLKN}
N 1040 -540 1060 -540 {lab=CLK}
N 1350 -690 1380 -690 {lab=VPB}
N 1610 -690 1640 -690 {lab=VPB}
N 1350 -570 1380 -570 {lab=VNB}
N 1350 -480 1380 -480 {lab=VNB}
N 1350 -750 1350 -720 {lab=VPWR}
N 1610 -750 1610 -720 {lab=VPWR}
N 1350 -660 1350 -630 {lab=A}
N 1610 -660 1610 -630 {lab=A}
N 1350 -630 1610 -630 {lab=A}
N 1350 -630 1350 -600 {lab=A}
N 1610 -630 1670 -630 {lab=A}
N 1350 -540 1350 -525 {lab=N3}
N 1350 -525 1350 -510 {lab=N3}
N 1350 -525 1390 -525 {lab=N3}
N 1350 -450 1350 -420 {lab=VGND}
N 1290 -690 1310 -690 {lab=S}
N 1290 -570 1310 -570 {lab=S}
N 1290 -690 1290 -630 {lab=S}
N 1290 -630 1290 -570 {lab=S}
N 1250 -630 1290 -630 {lab=S}
N 1550 -690 1570 -690 {lab=SET_B}
N 1290 -480 1310 -480 {lab=SET_B}
N 1350 -240 1380 -240 {lab=VPB}
N 1610 -240 1640 -240 {lab=VPB}
N 1350 -120 1380 -120 {lab=VNB}
N 1350 -30 1380 -30 {lab=VNB}
N 1350 -300 1350 -270 {lab=VPWR}
N 1610 -300 1610 -270 {lab=VPWR}
N 1350 -210 1350 -180 {lab=SF}
N 1610 -210 1610 -180 {lab=SF}
N 1350 -180 1610 -180 {lab=SF}
N 1350 -180 1350 -150 {lab=SF}
N 1610 -180 1670 -180 {lab=SF}
N 1350 -90 1350 -75 {lab=N4}
N 1350 -75 1350 -60 {lab=N4}
N 1350 -75 1390 -75 {lab=N4}
N 1350 0 1350 30 {lab=VGND}
N 1290 -240 1310 -240 {lab=A}
N 1290 -120 1310 -120 {lab=A}
N 1290 -240 1290 -180 {lab=A}
N 1290 -180 1290 -120 {lab=A}
N 1250 -180 1290 -180 {lab=A}
N 1550 -240 1570 -240 {lab=RESET_B}
N 1290 -30 1310 -30 {lab=RESET_B}
N 1100 -90 1130 -90 {lab=VNB}
N 1100 -210 1130 -210 {lab=VPB}
N 1100 -270 1100 -240 {lab=SF}
N 1100 -60 1100 -30 {lab=SF}
N 1100 -180 1100 -150 {lab=S}
N 1100 -150 1100 -120 {lab=S}
N 1100 -150 1160 -150 {lab=S}
N 1040 -210 1060 -210 {lab=CLK}
N 1040 -90 1060 -90 {lab=CLKN}
N 1870 -660 1900 -660 {lab=VPB}
N 1870 -540 1900 -540 {lab=VNB}
N 1870 -720 1870 -690 {lab=VPWR}
N 1870 -510 1870 -480 {lab=VGND}
N 1870 -630 1870 -600 {lab=QN}
N 1870 -600 1870 -570 {lab=QN}
N 1870 -600 1930 -600 {lab=QN}
N 1810 -660 1830 -660 {lab=A}
N 1810 -540 1830 -540 {lab=A}
N 1810 -660 1810 -600 {lab=A}
N 1810 -600 1810 -540 {lab=A}
N 1770 -600 1810 -600 {lab=A}
N 2120 -660 2150 -660 {lab=VPB}
N 2120 -540 2150 -540 {lab=VNB}
N 2120 -720 2120 -690 {lab=VPWR}
N 2120 -510 2120 -480 {lab=VGND}
N 2120 -630 2120 -600 {lab=Q}
N 2120 -600 2120 -570 {lab=Q}
N 2120 -600 2180 -600 {lab=Q}
N 2060 -660 2080 -660 {lab=QN}
N 2060 -540 2080 -540 {lab=QN}
N 2060 -660 2060 -600 {lab=QN}
N 2060 -600 2060 -540 {lab=QN}
N 2020 -600 2060 -600 {lab=QN}
C {devices/ipin.sym} -400 -760 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -720 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -400 -680 0 0 {name=p3 lab=RESET_B}
C {devices/ipin.sym} -400 -640 0 0 {name=p4 lab=SET_B}
C {devices/iopin.sym} -400 -600 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} -400 -560 0 0 {name=p6 lab=VNB}
C {devices/iopin.sym} -400 -520 0 0 {name=p7 lab=VPB}
C {devices/iopin.sym} -400 -480 0 0 {name=p8 lab=VPWR}
C {devices/opin.sym} -400 -440 0 0 {name=p9 lab=Q}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -20 -660 0 0 {name=MCP
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 30 -660 0 1 {name=l1 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} -20 -540 0 0 {name=MCN
L=0.175
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 30 -540 0 1 {name=l2 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 0 -720 1 0 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 0 -480 3 1 {name=l4 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 60 -600 0 1 {name=l5 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} -100 -600 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 250 -540 0 0 {name=MN1
L=0.175
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -540 0 1 {name=l7 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 250 -660 0 0 {name=MP1
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -660 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 270 -720 1 0 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 270 -480 3 1 {name=l10 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 330 -600 0 1 {name=l11 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 210 -660 0 0 {name=l12 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 210 -540 0 0 {name=l13 sig_type=std_logic lab=CLKN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -690 0 0 {name=MP2
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 550 -690 0 1 {name=l14 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 -690 0 0 {name=MP3
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 810 -690 0 1 {name=l15 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -570 0 0 {name=MN2
L=0.175
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 550 -570 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -480 0 0 {name=MN3
L=0.175
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 550 -480 0 1 {name=l17 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 520 -750 1 0 {name=l18 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 780 -750 1 0 {name=l19 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l20 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 560 -525 0 1 {name=l21 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 520 -420 3 1 {name=l22 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l23 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 720 -690 0 0 {name=l24 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 460 -480 0 0 {name=l25 sig_type=std_logic lab=RESET_B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -240 0 0 {name=MP4
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 550 -240 0 1 {name=l26 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 -240 0 0 {name=MP5
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 810 -240 0 1 {name=l27 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -120 0 0 {name=MN4
L=0.175
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 550 -120 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -30 0 0 {name=MN5
L=0.175
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 550 -30 0 1 {name=l29 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 520 -300 1 0 {name=l30 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 780 -300 1 0 {name=l31 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 840 -180 0 1 {name=l32 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 560 -75 0 1 {name=l33 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 520 30 3 1 {name=l34 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l35 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 720 -240 0 0 {name=l36 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l37 sig_type=std_logic lab=SET_B}
C {sky130_fd_pr/nfet_01v8.sym} 250 -90 0 0 {name=MN6
L=0.175
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -90 0 1 {name=l38 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 250 -210 0 0 {name=MP6
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l39 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 270 -270 1 0 {name=l40 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 270 -30 3 1 {name=l41 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 330 -150 0 1 {name=l42 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 210 -210 0 0 {name=l43 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} 210 -90 0 0 {name=l44 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -540 0 0 {name=MN7
L=0.175
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1130 -540 0 1 {name=l45 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 -660 0 0 {name=MP7
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1130 -660 0 1 {name=l46 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1100 -720 1 0 {name=l47 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1100 -480 3 1 {name=l48 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l49 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1040 -660 0 0 {name=l50 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} 1040 -540 0 0 {name=l51 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1330 -690 0 0 {name=MP8
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -690 0 1 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1590 -690 0 0 {name=MP9
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -690 0 1 {name=l53 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1330 -570 0 0 {name=MN8
L=0.175
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -570 0 1 {name=l54 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1330 -480 0 0 {name=MN9
L=0.175
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -480 0 1 {name=l55 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1350 -750 1 0 {name=l56 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1610 -750 1 0 {name=l57 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1670 -630 0 1 {name=l58 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1390 -525 0 1 {name=l59 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1350 -420 3 1 {name=l60 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1250 -630 0 0 {name=l61 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1550 -690 0 0 {name=l62 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} 1290 -480 0 0 {name=l63 sig_type=std_logic lab=SET_B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1330 -240 0 0 {name=MP10
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -240 0 1 {name=l64 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1590 -240 0 0 {name=MP11
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -240 0 1 {name=l65 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1330 -120 0 0 {name=MN10
L=0.175
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -120 0 1 {name=l66 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1330 -30 0 0 {name=MN11
L=0.175
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l67 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1350 -300 1 0 {name=l68 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1610 -300 1 0 {name=l69 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1670 -180 0 1 {name=l70 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 1390 -75 0 1 {name=l71 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1350 30 3 1 {name=l72 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1250 -180 0 0 {name=l73 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1550 -240 0 0 {name=l74 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 1290 -30 0 0 {name=l75 sig_type=std_logic lab=RESET_B}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -90 0 0 {name=MN12
L=0.175
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1130 -90 0 1 {name=l76 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 -210 0 0 {name=MP12
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1130 -210 0 1 {name=l77 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1100 -270 1 0 {name=l78 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 1100 -30 3 1 {name=l79 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 1160 -150 0 1 {name=l80 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1040 -210 0 0 {name=l81 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1040 -90 0 0 {name=l82 sig_type=std_logic lab=CLKN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1850 -660 0 0 {name=MP13
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -660 0 1 {name=l83 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -540 0 0 {name=MN13
L=0.175
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -540 0 1 {name=l84 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1870 -720 1 0 {name=l85 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1870 -480 3 1 {name=l86 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1930 -600 0 1 {name=l87 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1770 -600 0 0 {name=l88 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -660 0 0 {name=MP14
L=0.3
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2150 -660 0 1 {name=l89 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -540 0 0 {name=MN14
L=0.175
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2150 -540 0 1 {name=l90 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2120 -720 1 0 {name=l91 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2120 -480 3 1 {name=l92 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2180 -600 0 1 {name=l93 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2020 -600 0 0 {name=l94 sig_type=std_logic lab=QN}
