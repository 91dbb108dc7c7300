* deliberate test bug: ul_dfrsbq_1 with its master feedback cut, for tests/test_retain.py only.
* MN6 and MP6, the gate that closes the master loop while CLK is high, drive a dangling net MFX in place of M.
* With CLK high, M is then held only by its own capacitance, and benches/retain.sp must count a lost bit at ff, 125 C.
.subckt ul_dfrsbq_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I RESET_B:I SET_B:I VGND:B VNB:B VPB:B VPWR:B Q:O
XMCP CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1
XMCN CLKN CLK VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1
XMN1 M CLKN D VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1
XMP1 M CLK D VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1
XMP2 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1
XMP3 MB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1
XMN2 MB M N1 VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1
XMN3 N1 RESET_B VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1
XMP4 MF MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1
XMP5 MF SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1
XMN4 MF MB N2 VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1
XMN5 N2 SET_B VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1
XMN6 MFX CLK MF VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1
XMP6 MFX CLKN MF VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1
XMN7 S CLK MB VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1
XMP7 S CLKN MB VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1
XMP8 A S VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1
XMP9 A SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1
XMN8 A S N3 VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1
XMN9 N3 SET_B VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1
XMP10 SF A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1
XMP11 SF RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1
XMN10 SF A N4 VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1
XMN11 N4 RESET_B VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1
XMN12 S CLKN SF VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1
XMP12 S CLK SF VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1
XMP13 QN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1
XMN13 QN A VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1
XMP14 Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.3 W=1 nf=1 m=1
XMN14 Q QN VGND VNB sky130_fd_pr__nfet_01v8 L=0.175 W=0.42 nf=1 m=1
.ends
