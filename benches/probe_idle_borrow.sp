* ul_axs3_1 idle borrow chains, N = 1 to 4 cells
* fields: @PDK_ROOT@, @CORNER@ (tt ss ff), @TEMP@ in C, @VDD@ in V, @NETLIST@ (extracted ul_axs3_1)
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @NETLIST@
.temp @TEMP@
.option gmin=1e-15
.param vdd=@VDD@
Vdd VPWR 0 {vdd}
Vlo lo 0 0
* driver input: rises at 1.00 ns
Vin in 0 PWL(0 0 1n 0 1.05n {vdd})
* chain N = 1: c1_b0 = BIN of bit 0, c1_bK = BOUT of bit K-1
Xd1 in 0 0 VPWR VPWR c1_b0 sky130_fd_sc_hd__inv_1
X1_0 lo lo c1_b0 0 0 VPWR VPWR c1_b1 c1_d0 ul_axs3_1
C1_0 c1_d0 0 2f
Xr1 c1_b1 0 0 VPWR VPWR c1_r sky130_fd_sc_hd__inv_1
Cr1 c1_r 0 2f
* chain N = 2
Xd2 in 0 0 VPWR VPWR c2_b0 sky130_fd_sc_hd__inv_1
X2_0 lo lo c2_b0 0 0 VPWR VPWR c2_b1 c2_d0 ul_axs3_1
C2_0 c2_d0 0 2f
X2_1 lo lo c2_b1 0 0 VPWR VPWR c2_b2 c2_d1 ul_axs3_1
C2_1 c2_d1 0 2f
Xr2 c2_b2 0 0 VPWR VPWR c2_r sky130_fd_sc_hd__inv_1
Cr2 c2_r 0 2f
* chain N = 3
Xd3 in 0 0 VPWR VPWR c3_b0 sky130_fd_sc_hd__inv_1
X3_0 lo lo c3_b0 0 0 VPWR VPWR c3_b1 c3_d0 ul_axs3_1
C3_0 c3_d0 0 2f
X3_1 lo lo c3_b1 0 0 VPWR VPWR c3_b2 c3_d1 ul_axs3_1
C3_1 c3_d1 0 2f
X3_2 lo lo c3_b2 0 0 VPWR VPWR c3_b3 c3_d2 ul_axs3_1
C3_2 c3_d2 0 2f
Xr3 c3_b3 0 0 VPWR VPWR c3_r sky130_fd_sc_hd__inv_1
Cr3 c3_r 0 2f
* chain N = 4
Xd4 in 0 0 VPWR VPWR c4_b0 sky130_fd_sc_hd__inv_1
X4_0 lo lo c4_b0 0 0 VPWR VPWR c4_b1 c4_d0 ul_axs3_1
C4_0 c4_d0 0 2f
X4_1 lo lo c4_b1 0 0 VPWR VPWR c4_b2 c4_d1 ul_axs3_1
C4_1 c4_d1 0 2f
X4_2 lo lo c4_b2 0 0 VPWR VPWR c4_b3 c4_d2 ul_axs3_1
C4_2 c4_d2 0 2f
X4_3 lo lo c4_b3 0 0 VPWR VPWR c4_b4 c4_d3 ul_axs3_1
C4_3 c4_d3 0 2f
Xr4 c4_b4 0 0 VPWR VPWR c4_r sky130_fd_sc_hd__inv_1
Cr4 c4_r 0 2f
* the kit inv_1 on its own supply, for its switching point (DC sweep of Vsw, v(inv_y) = v(inv_a))
Vinv VPinv 0 {vdd}
Vsw inv_a 0 0
Xinv inv_a 0 0 VPinv VPinv inv_y sky130_fd_sc_hd__inv_1
.control
set num_threads=1
dc Vsw 0 @VDD@ 1m
meas dc inv_vm when v(inv_y)=v(inv_a)
let half = @VDD@/2
set vm = $&inv_vm
set hv = $&half
tran 5p 100n
meas tran bin0_11n find v(c4_b0) at=11n
meas tran bout_n1 find v(c1_b1) at=11n
meas tran bout_n2 find v(c2_b2) at=11n
meas tran bout_n3 find v(c3_b3) at=11n
meas tran bout_n4 find v(c4_b4) at=11n
meas tran bout100_n1 find v(c1_b1) at=100n
meas tran bout100_n2 find v(c2_b2) at=100n
meas tran bout100_n3 find v(c3_b3) at=100n
meas tran bout100_n4 find v(c4_b4) at=100n
meas tran sw_n1 trig at=1n targ v(c1_b1) val=$vm fall=1
meas tran sw_n2 trig at=1n targ v(c2_b2) val=$vm fall=1
meas tran sw_n3 trig at=1n targ v(c3_b3) val=$vm fall=1
meas tran sw_n4 trig at=1n targ v(c4_b4) val=$vm fall=1
meas tran rcv_n1 trig at=1n targ v(c1_r) val=$hv rise=1
meas tran rcv_n2 trig at=1n targ v(c2_r) val=$hv rise=1
meas tran rcv_n3 trig at=1n targ v(c3_r) val=$hv rise=1
meas tran rcv_n4 trig at=1n targ v(c4_r) val=$hv rise=1
echo probe_end = 1
.endc
.end
