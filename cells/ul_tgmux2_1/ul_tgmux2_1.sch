v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ul_tgmux2_1  X = S ? A1 : A0
inverter MPI/MNI makes SB; transmission gate MN0/MP0 passes A0 while S = 0, MN1/MP1 passes A1 while S = 1} 160 -560 0 0 0.3 0.3 {}
T {X is not buffered: it passes the level of the selected input (A0 or A1) through a full
transmission gate, nFET and pFET in parallel. No pFET here passes a weak 0 alone, so every
pFET is pfet_01v8_hvt (library reference, GDI cells, rule 2).} -120 -60 0 0 0.25 0.25 {}
N 260 -420 260 -390 {lab=VPWR}
N 260 -210 260 -180 {lab=VGND}
N 260 -330 260 -300 {lab=SB}
N 260 -300 260 -270 {lab=SB}
N 260 -300 320 -300 {lab=SB}
N 260 -360 290 -360 {lab=VPB}
N 260 -240 290 -240 {lab=VNB}
N 200 -360 220 -360 {lab=S}
N 200 -240 220 -240 {lab=S}
N 200 -360 200 -300 {lab=S}
N 200 -300 200 -240 {lab=S}
N 160 -300 200 -300 {lab=S}
N 500 -420 500 -390 {lab=A0}
N 500 -210 500 -180 {lab=A0}
N 500 -330 500 -300 {lab=X}
N 500 -300 500 -270 {lab=X}
N 500 -300 560 -300 {lab=X}
N 500 -360 530 -360 {lab=VPB}
N 500 -240 530 -240 {lab=VNB}
N 440 -360 460 -360 {lab=S}
N 440 -240 460 -240 {lab=SB}
N 740 -420 740 -390 {lab=A1}
N 740 -210 740 -180 {lab=A1}
N 740 -330 740 -300 {lab=X}
N 740 -300 740 -270 {lab=X}
N 740 -300 800 -300 {lab=X}
N 740 -360 770 -360 {lab=VPB}
N 740 -240 770 -240 {lab=VNB}
N 680 -360 700 -360 {lab=SB}
N 680 -240 700 -240 {lab=S}
C {devices/ipin.sym} 0 -420 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} 0 -380 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 0 -300 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} 0 -260 0 0 {name=p5 lab=VNB}
C {devices/iopin.sym} 0 -220 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} 0 -180 0 0 {name=p7 lab=VPWR}
C {devices/opin.sym} 0 -140 0 0 {name=p8 lab=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 -360 0 0 {name=MPI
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
C {sky130_fd_pr/nfet_01v8.sym} 240 -240 0 0 {name=MNI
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
C {devices/lab_pin.sym} 260 -180 3 1 {name=l2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l3 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 290 -360 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 290 -240 0 1 {name=l5 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l6 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 480 -240 0 0 {name=MN0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 -360 0 0 {name=MP0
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
C {devices/lab_pin.sym} 500 -420 3 0 {name=l7 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 500 -180 3 1 {name=l8 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l9 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 530 -360 0 1 {name=l10 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 530 -240 0 1 {name=l11 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 440 -360 0 0 {name=l12 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 440 -240 0 0 {name=l13 sig_type=std_logic lab=SB}
C {sky130_fd_pr/nfet_01v8.sym} 720 -240 0 0 {name=MN1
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -360 0 0 {name=MP1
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
C {devices/lab_pin.sym} 740 -420 3 0 {name=l14 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 740 -180 3 1 {name=l15 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l16 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 770 -360 0 1 {name=l17 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 770 -240 0 1 {name=l18 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 680 -360 0 0 {name=l19 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l20 sig_type=std_logic lab=S}
