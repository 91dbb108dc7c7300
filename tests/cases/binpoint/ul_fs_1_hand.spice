* ul_fs_1, hand netlist of the 30 devices, no parasitics
.subckt ul_fs_1 X Y BIN VGND VNB VPB VPWR BOUT D
XMPB BINN BIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.16
XMNB BINN BIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPY YN Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMNY YN Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 BOUT X n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n1 YN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 BOUT BINN n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2 X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 n2 YN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 BOUT X p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMP2 p1 YN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMP3 BOUT BINN p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.18
XMP4 p2 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.18
XMP5 p2 YN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.18
XMN6 SN X n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 n3 YN n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 n4 BINN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 SN BOUT n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 n5 X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 n5 YN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 n5 BINN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 SN X p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMP7 p3 YN p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMP8 p4 BINN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMP9 SN BOUT p5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMP10 p5 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMP11 p5 YN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMP12 p5 BINN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMPD D SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.18
XMND D SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ul_fs_1
