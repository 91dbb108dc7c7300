v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ul_axs3_1  GDI subtractor cell, Proposed-3: D = !X | !Y | BIN, BOUT = Y | BIN
F2(G=X, P=VPWR, N=BIN) -> n1;  F2(G=Y, P=VPWR, N=n1) -> D;  OR(G=Y, P=BIN, N=VPWR) -> BOUT} 160 -560 0 0 0.3 0.3 {}
T {BIN reaches diffusion only: source of MN1 and source of MP3. Gates see X and Y alone
(library reference, GDI cells, rule 1).
MP3 passes BIN to BOUT and carries the borrow ripple along the subtractor chain, so it is
a signal device, not a pull-up: W 0.65 um for the ripple, and sky130_fd_pr__pfet_01v8, not
pfet_01v8_hvt. With hvt, BOUT's highest 0 10 ns after an edge at 0.0157 pF is 0.782 V at
ss_100C_1v60, above inv_1's switching point of 0.733 V; with pfet_01v8 it is 0.627 V
(make swing at commit d6fd19d; library reference, GDI cells, rule 2).
Every pull-up (MP1, MP2) is pfet_01v8_hvt. MN3 passes VPWR to BOUT: a weak 1.
VGND is a port for abutment; no device here connects to it.
W 0.65 um is the widest MP3 whose diffusion ends 0.57 um below the cell's top edge, so that
the HVTP band, cut around MP3, keeps 0.38 um along that edge (hvtp.1) for a flipped row above.} -120 -60 0 0 0.25 0.25 {}
N 260 -420 260 -390 {lab=VPWR}
N 260 -210 260 -180 {lab=BIN}
N 260 -330 260 -300 {lab=n1}
N 260 -300 260 -270 {lab=n1}
N 260 -300 320 -300 {lab=n1}
N 260 -360 290 -360 {lab=VPB}
N 260 -240 290 -240 {lab=VNB}
N 200 -360 220 -360 {lab=X}
N 200 -240 220 -240 {lab=X}
N 200 -360 200 -300 {lab=X}
N 200 -300 200 -240 {lab=X}
N 160 -300 200 -300 {lab=X}
N 500 -420 500 -390 {lab=VPWR}
N 500 -210 500 -180 {lab=n1}
N 500 -330 500 -300 {lab=D}
N 500 -300 500 -270 {lab=D}
N 500 -300 560 -300 {lab=D}
N 500 -360 530 -360 {lab=VPB}
N 500 -240 530 -240 {lab=VNB}
N 440 -360 460 -360 {lab=Y}
N 440 -240 460 -240 {lab=Y}
N 440 -360 440 -300 {lab=Y}
N 440 -300 440 -240 {lab=Y}
N 400 -300 440 -300 {lab=Y}
N 740 -420 740 -390 {lab=BIN}
N 740 -210 740 -180 {lab=VPWR}
N 740 -330 740 -300 {lab=BOUT}
N 740 -300 740 -270 {lab=BOUT}
N 740 -300 800 -300 {lab=BOUT}
N 740 -360 770 -360 {lab=VPB}
N 740 -240 770 -240 {lab=VNB}
N 680 -360 700 -360 {lab=Y}
N 680 -240 700 -240 {lab=Y}
N 680 -360 680 -300 {lab=Y}
N 680 -300 680 -240 {lab=Y}
N 640 -300 680 -300 {lab=Y}
C {devices/ipin.sym} 0 -420 0 0 {name=p1 lab=X}
C {devices/ipin.sym} 0 -380 0 0 {name=p2 lab=Y}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=BIN}
C {devices/iopin.sym} 0 -300 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} 0 -260 0 0 {name=p5 lab=VNB}
C {devices/iopin.sym} 0 -220 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} 0 -180 0 0 {name=p7 lab=VPWR}
C {devices/opin.sym} 0 -140 0 0 {name=p8 lab=BOUT}
C {devices/opin.sym} 0 -100 0 0 {name=p9 lab=D}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 -360 0 0 {name=MP1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 240 -240 0 0 {name=MN1
L=0.15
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
C {devices/lab_pin.sym} 260 -420 3 0 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 260 -180 3 1 {name=l2 sig_type=std_logic lab=BIN}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 290 -360 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 290 -240 0 1 {name=l5 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l6 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 -360 0 0 {name=MP2
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -240 0 0 {name=MN2
L=0.15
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
C {devices/lab_pin.sym} 500 -420 3 0 {name=l7 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 500 -180 3 1 {name=l8 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 530 -360 0 1 {name=l10 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 530 -240 0 1 {name=l11 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l12 sig_type=std_logic lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 720 -360 0 0 {name=MP3
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 720 -240 2 1 {name=MN3
L=0.15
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
C {devices/lab_pin.sym} 740 -420 3 0 {name=l13 sig_type=std_logic lab=BIN}
C {devices/lab_pin.sym} 740 -180 3 1 {name=l14 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l15 sig_type=std_logic lab=BOUT}
C {devices/lab_pin.sym} 770 -360 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 770 -240 0 1 {name=l17 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l18 sig_type=std_logic lab=Y}
