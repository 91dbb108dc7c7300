v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ul_fs_1  exact full subtractor: D = X ^ Y ^ BIN, BOUT = !X&Y | !X&BIN | Y&BIN
inputs: MPB/MNB make BINN = !BIN, MPY/MNY make YN = !Y
carry: MN1-MN5, MP1-MP5, a mirror gate, BOUT = !maj(X, YN, BINN), drives the output directly
sum: MN6-MN12, MP6-MP12, a mirror gate, SN = !(X&YN&BINN | (X|YN|BINN)&BOUT)
output: MPD/MND make D = !SN} -300 -700 0 0 0.3 0.3 {}
T {sizes: nFETs nfet_01v8 W 0.42 / L 0.15, pFETs pfet_01v8_hvt W 0.42 / L 0.18, but
MPB: W 1.0 / L 0.16 puts the BIN switching point inside ul_axs3_1's stated BOUT window at each corner (library reference, Exact subtractor)
    off current 144 pA at ff_125C_1v95, L 0.15 leaks 908 pA
MP3-MP5: W 0.65 speed BOUT's rise on the BIN to BOUT ripple path
MPD: W 0.65 drives D
pFETs L 0.18: less off current than L 0.15 at ff_125C_1v95, 35.6 against 182 pA at W 0.42, 28.8 against 540 pA at W 0.65
off currents: one device, gate and source at VDD, drain at 0, operating point, gmin 1e-15, ngbehavior hsa} -300 340 0 0 0.25 0.25 {}
N 20 -390 140 -390 {lab=VPB}
N 20 -270 140 -270 {lab=VNB}
N 20 -450 20 -420 {lab=VPWR}
N 20 -240 20 -210 {lab=VGND}
N 20 -360 20 -330 {lab=BINN}
N 20 -330 20 -300 {lab=BINN}
N 20 -330 80 -330 {lab=BINN}
N -40 -390 -20 -390 {lab=BIN}
N -40 -270 -20 -270 {lab=BIN}
N -40 -390 -40 -330 {lab=BIN}
N -40 -330 -40 -270 {lab=BIN}
N -80 -330 -40 -330 {lab=BIN}
N 20 60 140 60 {lab=VPB}
N 20 180 140 180 {lab=VNB}
N 20 0 20 30 {lab=VPWR}
N 20 210 20 240 {lab=VGND}
N 20 90 20 120 {lab=YN}
N 20 120 20 150 {lab=YN}
N 20 120 80 120 {lab=YN}
N -40 60 -20 60 {lab=Y}
N -40 180 -20 180 {lab=Y}
N -40 60 -40 120 {lab=Y}
N -40 120 -40 180 {lab=Y}
N -80 120 -40 120 {lab=Y}
N 420 -330 540 -330 {lab=VPB}
N 360 -330 380 -330 {lab=YN}
N 420 -240 540 -240 {lab=VPB}
N 360 -240 380 -240 {lab=X}
N 420 -390 420 -360 {lab=VPWR}
N 420 -300 420 -285 {lab=p1}
N 420 -285 420 -270 {lab=p1}
N 420 -285 460 -285 {lab=p1}
N 420 -120 540 -120 {lab=VNB}
N 360 -120 380 -120 {lab=X}
N 420 -30 540 -30 {lab=VNB}
N 360 -30 380 -30 {lab=YN}
N 420 -90 420 -75 {lab=n1}
N 420 -75 420 -60 {lab=n1}
N 420 -75 460 -75 {lab=n1}
N 420 0 420 30 {lab=VGND}
N 740 -330 860 -330 {lab=VPB}
N 680 -330 700 -330 {lab=X}
N 1060 -330 1180 -330 {lab=VPB}
N 1000 -330 1020 -330 {lab=YN}
N 740 -300 740 -285 {lab=p2}
N 740 -390 740 -360 {lab=VPWR}
N 1060 -300 1060 -285 {lab=p2}
N 1060 -390 1060 -360 {lab=VPWR}
N 740 -285 1060 -285 {lab=p2}
N 1060 -285 1100 -285 {lab=p2}
N 740 -240 860 -240 {lab=VPB}
N 680 -240 700 -240 {lab=BINN}
N 740 -285 740 -270 {lab=p2}
N 740 -120 860 -120 {lab=VNB}
N 680 -120 700 -120 {lab=BINN}
N 740 -30 860 -30 {lab=VNB}
N 680 -30 700 -30 {lab=X}
N 1060 -30 1180 -30 {lab=VNB}
N 1000 -30 1020 -30 {lab=YN}
N 740 -60 740 -75 {lab=n2}
N 740 0 740 30 {lab=VGND}
N 1060 -60 1060 -75 {lab=n2}
N 1060 0 1060 30 {lab=VGND}
N 740 -75 1060 -75 {lab=n2}
N 1060 -75 1100 -75 {lab=n2}
N 740 -90 740 -75 {lab=n2}
N 420 -210 420 -180 {lab=BOUT}
N 420 -180 420 -150 {lab=BOUT}
N 740 -210 740 -180 {lab=BOUT}
N 740 -180 740 -150 {lab=BOUT}
N 420 -180 740 -180 {lab=BOUT}
N 740 -180 1160 -180 {lab=BOUT}
N 1520 -420 1640 -420 {lab=VPB}
N 1460 -420 1480 -420 {lab=BINN}
N 1520 -330 1640 -330 {lab=VPB}
N 1460 -330 1480 -330 {lab=YN}
N 1520 -240 1640 -240 {lab=VPB}
N 1460 -240 1480 -240 {lab=X}
N 1520 -480 1520 -450 {lab=VPWR}
N 1520 -390 1520 -375 {lab=p4}
N 1520 -375 1520 -360 {lab=p4}
N 1520 -375 1560 -375 {lab=p4}
N 1520 -300 1520 -285 {lab=p3}
N 1520 -285 1520 -270 {lab=p3}
N 1520 -285 1560 -285 {lab=p3}
N 1520 -120 1640 -120 {lab=VNB}
N 1460 -120 1480 -120 {lab=X}
N 1520 -30 1640 -30 {lab=VNB}
N 1460 -30 1480 -30 {lab=YN}
N 1520 60 1640 60 {lab=VNB}
N 1460 60 1480 60 {lab=BINN}
N 1520 -90 1520 -75 {lab=n3}
N 1520 -75 1520 -60 {lab=n3}
N 1520 -75 1560 -75 {lab=n3}
N 1520 0 1520 15 {lab=n4}
N 1520 15 1520 30 {lab=n4}
N 1520 15 1560 15 {lab=n4}
N 1520 90 1520 120 {lab=VGND}
N 1840 -330 1960 -330 {lab=VPB}
N 1780 -330 1800 -330 {lab=X}
N 2160 -330 2280 -330 {lab=VPB}
N 2100 -330 2120 -330 {lab=YN}
N 2480 -330 2600 -330 {lab=VPB}
N 2420 -330 2440 -330 {lab=BINN}
N 1840 -300 1840 -285 {lab=p5}
N 1840 -390 1840 -360 {lab=VPWR}
N 2160 -300 2160 -285 {lab=p5}
N 2160 -390 2160 -360 {lab=VPWR}
N 2480 -300 2480 -285 {lab=p5}
N 2480 -390 2480 -360 {lab=VPWR}
N 1840 -285 2160 -285 {lab=p5}
N 2160 -285 2480 -285 {lab=p5}
N 2480 -285 2520 -285 {lab=p5}
N 1840 -240 1960 -240 {lab=VPB}
N 1780 -240 1800 -240 {lab=BOUT}
N 1840 -285 1840 -270 {lab=p5}
N 1840 -120 1960 -120 {lab=VNB}
N 1780 -120 1800 -120 {lab=BOUT}
N 1840 -30 1960 -30 {lab=VNB}
N 1780 -30 1800 -30 {lab=X}
N 2160 -30 2280 -30 {lab=VNB}
N 2100 -30 2120 -30 {lab=YN}
N 2480 -30 2600 -30 {lab=VNB}
N 2420 -30 2440 -30 {lab=BINN}
N 1840 -60 1840 -75 {lab=n5}
N 1840 0 1840 30 {lab=VGND}
N 2160 -60 2160 -75 {lab=n5}
N 2160 0 2160 30 {lab=VGND}
N 2480 -60 2480 -75 {lab=n5}
N 2480 0 2480 30 {lab=VGND}
N 1840 -75 2160 -75 {lab=n5}
N 2160 -75 2480 -75 {lab=n5}
N 2480 -75 2520 -75 {lab=n5}
N 1840 -90 1840 -75 {lab=n5}
N 1520 -210 1520 -180 {lab=SN}
N 1520 -180 1520 -150 {lab=SN}
N 1840 -210 1840 -180 {lab=SN}
N 1840 -180 1840 -150 {lab=SN}
N 1520 -180 1840 -180 {lab=SN}
N 1840 -180 2580 -180 {lab=SN}
N 2920 -240 3040 -240 {lab=VPB}
N 2920 -120 3040 -120 {lab=VNB}
N 2920 -300 2920 -270 {lab=VPWR}
N 2920 -90 2920 -60 {lab=VGND}
N 2920 -210 2920 -180 {lab=D}
N 2920 -180 2920 -150 {lab=D}
N 2920 -180 2980 -180 {lab=D}
N 2860 -240 2880 -240 {lab=SN}
N 2860 -120 2880 -120 {lab=SN}
N 2860 -240 2860 -180 {lab=SN}
N 2860 -180 2860 -120 {lab=SN}
N 2820 -180 2860 -180 {lab=SN}
C {devices/ipin.sym} -300 -420 0 0 {name=p1 lab=X}
C {devices/ipin.sym} -300 -380 0 0 {name=p2 lab=Y}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=BIN}
C {devices/iopin.sym} -300 -300 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} -300 -260 0 0 {name=p5 lab=VNB}
C {devices/iopin.sym} -300 -220 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -300 -180 0 0 {name=p7 lab=VPWR}
C {devices/opin.sym} -300 -140 0 0 {name=p8 lab=BOUT}
C {devices/opin.sym} -300 -100 0 0 {name=p9 lab=D}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -390 0 0 {name=MPB
L=0.16
W=1.0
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
C {devices/lab_pin.sym} 140 -390 0 1 {name=l1 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -270 0 0 {name=MNB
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
C {devices/lab_pin.sym} 140 -270 0 1 {name=l2 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 20 -450 1 0 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 -210 3 0 {name=l4 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 80 -330 0 1 {name=l5 sig_type=std_logic lab=BINN}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l6 sig_type=std_logic lab=BIN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 60 0 0 {name=MPY
L=0.18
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
C {devices/lab_pin.sym} 140 60 0 1 {name=l7 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MNY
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
C {devices/lab_pin.sym} 140 180 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 20 0 1 0 {name=l9 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 240 3 0 {name=l10 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 80 120 0 1 {name=l11 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} -80 120 0 0 {name=l12 sig_type=std_logic lab=Y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -330 0 0 {name=MP2
L=0.18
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
C {devices/lab_pin.sym} 540 -330 0 1 {name=l13 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 360 -330 0 0 {name=l14 sig_type=std_logic lab=YN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -240 0 0 {name=MP1
L=0.18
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
C {devices/lab_pin.sym} 540 -240 0 1 {name=l15 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 360 -240 0 0 {name=l16 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 420 -390 1 0 {name=l17 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 460 -285 0 1 {name=l18 sig_type=std_logic lab=p1}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=MN1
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
C {devices/lab_pin.sym} 540 -120 0 1 {name=l19 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l20 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -30 0 0 {name=MN2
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l21 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l22 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 460 -75 0 1 {name=l23 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 30 3 0 {name=l24 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -330 0 0 {name=MP4
L=0.18
W=0.65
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
C {devices/lab_pin.sym} 860 -330 0 1 {name=l25 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 680 -330 0 0 {name=l26 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 -330 0 0 {name=MP5
L=0.18
W=0.65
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
C {devices/lab_pin.sym} 1180 -330 0 1 {name=l27 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l28 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 740 -390 1 0 {name=l29 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1060 -390 1 0 {name=l30 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1100 -285 0 1 {name=l31 sig_type=std_logic lab=p2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -240 0 0 {name=MP3
L=0.18
W=0.65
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
C {devices/lab_pin.sym} 860 -240 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l33 sig_type=std_logic lab=BINN}
C {sky130_fd_pr/nfet_01v8.sym} 720 -120 0 0 {name=MN3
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
C {devices/lab_pin.sym} 860 -120 0 1 {name=l34 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l35 sig_type=std_logic lab=BINN}
C {sky130_fd_pr/nfet_01v8.sym} 720 -30 0 0 {name=MN4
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
C {devices/lab_pin.sym} 860 -30 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l37 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -30 0 0 {name=MN5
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
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l38 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l39 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 740 30 3 0 {name=l40 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1060 30 3 0 {name=l41 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1100 -75 0 1 {name=l42 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1160 -180 0 1 {name=l43 sig_type=std_logic lab=BOUT}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -420 0 0 {name=MP8
L=0.18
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
C {devices/lab_pin.sym} 1640 -420 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1460 -420 0 0 {name=l45 sig_type=std_logic lab=BINN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -330 0 0 {name=MP7
L=0.18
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
C {devices/lab_pin.sym} 1640 -330 0 1 {name=l46 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1460 -330 0 0 {name=l47 sig_type=std_logic lab=YN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -240 0 0 {name=MP6
L=0.18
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
C {devices/lab_pin.sym} 1640 -240 0 1 {name=l48 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l49 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1520 -480 1 0 {name=l50 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1560 -375 0 1 {name=l51 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1560 -285 0 1 {name=l52 sig_type=std_logic lab=p3}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -120 0 0 {name=MN6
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
C {devices/lab_pin.sym} 1640 -120 0 1 {name=l53 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1460 -120 0 0 {name=l54 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -30 0 0 {name=MN7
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
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l55 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l56 sig_type=std_logic lab=YN}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=MN8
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
C {devices/lab_pin.sym} 1640 60 0 1 {name=l57 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1460 60 0 0 {name=l58 sig_type=std_logic lab=BINN}
C {devices/lab_pin.sym} 1560 -75 0 1 {name=l59 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1560 15 0 1 {name=l60 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1520 120 3 0 {name=l61 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1820 -330 0 0 {name=MP10
L=0.18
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
C {devices/lab_pin.sym} 1960 -330 0 1 {name=l62 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1780 -330 0 0 {name=l63 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2140 -330 0 0 {name=MP11
L=0.18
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
C {devices/lab_pin.sym} 2280 -330 0 1 {name=l64 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l65 sig_type=std_logic lab=YN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2460 -330 0 0 {name=MP12
L=0.18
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
C {devices/lab_pin.sym} 2600 -330 0 1 {name=l66 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l67 sig_type=std_logic lab=BINN}
C {devices/lab_pin.sym} 1840 -390 1 0 {name=l68 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2160 -390 1 0 {name=l69 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2480 -390 1 0 {name=l70 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2520 -285 0 1 {name=l71 sig_type=std_logic lab=p5}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1820 -240 0 0 {name=MP9
L=0.18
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
C {devices/lab_pin.sym} 1960 -240 0 1 {name=l72 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1780 -240 0 0 {name=l73 sig_type=std_logic lab=BOUT}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -120 0 0 {name=MN9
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
C {devices/lab_pin.sym} 1960 -120 0 1 {name=l74 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1780 -120 0 0 {name=l75 sig_type=std_logic lab=BOUT}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -30 0 0 {name=MN10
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
C {devices/lab_pin.sym} 1960 -30 0 1 {name=l76 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l77 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -30 0 0 {name=MN11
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
C {devices/lab_pin.sym} 2280 -30 0 1 {name=l78 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l79 sig_type=std_logic lab=YN}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -30 0 0 {name=MN12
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
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l80 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l81 sig_type=std_logic lab=BINN}
C {devices/lab_pin.sym} 1840 30 3 0 {name=l82 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2160 30 3 0 {name=l83 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2480 30 3 0 {name=l84 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2520 -75 0 1 {name=l85 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 2580 -180 0 1 {name=l86 sig_type=std_logic lab=SN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2900 -240 0 0 {name=MPD
L=0.18
W=0.65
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
C {devices/lab_pin.sym} 3040 -240 0 1 {name=l87 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -120 0 0 {name=MND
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
C {devices/lab_pin.sym} 3040 -120 0 1 {name=l88 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2920 -300 1 0 {name=l89 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2920 -60 3 0 {name=l90 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2980 -180 0 1 {name=l91 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2820 -180 0 0 {name=l92 sig_type=std_logic lab=SN}
