ul_axs3_1 output swing: D and BOUT 10 ns after each single-input edge, and settled
* fields filled by src/ulvane/swing.py: LIB, CORNER, KIT, NETLIST, TEMP (C), VDD (V), LOAD (pF on each output)
* the weak levels of a GDI cell (library reference, GDI cells, rule 3); each copy starts at its first state's operating point
.lib @LIB@ @CORNER@
.include @KIT@
.include @NETLIST@
.temp @TEMP@
.option gmin=1e-15 noinit
.param vdd=@VDD@
.param load=@LOAD@p
Vdd VPWR 0 {vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
Vrise rise 0 PWL(0 0 1n 0 1.05n {vdd})
Vfall fall 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
* Each copy: ports X Y BIN VGND VNB VPB VPWR BOUT D, VGND and VNB at 0, VPB and VPWR at VDD, LOAD on BOUT and on D.
* 24 transitions: copy cXYBi starts in state X Y BIN and its input i (x, y or b) switches at 1.00 ns
Xc000x rise lo lo 0 0 VPWR VPWR bout_c000x d_c000x ul_axs3_1
Cbc000x bout_c000x 0 {load}
Cdc000x d_c000x 0 {load}
Xc000y lo rise lo 0 0 VPWR VPWR bout_c000y d_c000y ul_axs3_1
Cbc000y bout_c000y 0 {load}
Cdc000y d_c000y 0 {load}
Xc000b lo lo rise 0 0 VPWR VPWR bout_c000b d_c000b ul_axs3_1
Cbc000b bout_c000b 0 {load}
Cdc000b d_c000b 0 {load}
Xc001x rise lo hi 0 0 VPWR VPWR bout_c001x d_c001x ul_axs3_1
Cbc001x bout_c001x 0 {load}
Cdc001x d_c001x 0 {load}
Xc001y lo rise hi 0 0 VPWR VPWR bout_c001y d_c001y ul_axs3_1
Cbc001y bout_c001y 0 {load}
Cdc001y d_c001y 0 {load}
Xc001b lo lo fall 0 0 VPWR VPWR bout_c001b d_c001b ul_axs3_1
Cbc001b bout_c001b 0 {load}
Cdc001b d_c001b 0 {load}
Xc010x rise hi lo 0 0 VPWR VPWR bout_c010x d_c010x ul_axs3_1
Cbc010x bout_c010x 0 {load}
Cdc010x d_c010x 0 {load}
Xc010y lo fall lo 0 0 VPWR VPWR bout_c010y d_c010y ul_axs3_1
Cbc010y bout_c010y 0 {load}
Cdc010y d_c010y 0 {load}
Xc010b lo hi rise 0 0 VPWR VPWR bout_c010b d_c010b ul_axs3_1
Cbc010b bout_c010b 0 {load}
Cdc010b d_c010b 0 {load}
Xc011x rise hi hi 0 0 VPWR VPWR bout_c011x d_c011x ul_axs3_1
Cbc011x bout_c011x 0 {load}
Cdc011x d_c011x 0 {load}
Xc011y lo fall hi 0 0 VPWR VPWR bout_c011y d_c011y ul_axs3_1
Cbc011y bout_c011y 0 {load}
Cdc011y d_c011y 0 {load}
Xc011b lo hi fall 0 0 VPWR VPWR bout_c011b d_c011b ul_axs3_1
Cbc011b bout_c011b 0 {load}
Cdc011b d_c011b 0 {load}
Xc100x fall lo lo 0 0 VPWR VPWR bout_c100x d_c100x ul_axs3_1
Cbc100x bout_c100x 0 {load}
Cdc100x d_c100x 0 {load}
Xc100y hi rise lo 0 0 VPWR VPWR bout_c100y d_c100y ul_axs3_1
Cbc100y bout_c100y 0 {load}
Cdc100y d_c100y 0 {load}
Xc100b hi lo rise 0 0 VPWR VPWR bout_c100b d_c100b ul_axs3_1
Cbc100b bout_c100b 0 {load}
Cdc100b d_c100b 0 {load}
Xc101x fall lo hi 0 0 VPWR VPWR bout_c101x d_c101x ul_axs3_1
Cbc101x bout_c101x 0 {load}
Cdc101x d_c101x 0 {load}
Xc101y hi rise hi 0 0 VPWR VPWR bout_c101y d_c101y ul_axs3_1
Cbc101y bout_c101y 0 {load}
Cdc101y d_c101y 0 {load}
Xc101b hi lo fall 0 0 VPWR VPWR bout_c101b d_c101b ul_axs3_1
Cbc101b bout_c101b 0 {load}
Cdc101b d_c101b 0 {load}
Xc110x fall hi lo 0 0 VPWR VPWR bout_c110x d_c110x ul_axs3_1
Cbc110x bout_c110x 0 {load}
Cdc110x d_c110x 0 {load}
Xc110y hi fall lo 0 0 VPWR VPWR bout_c110y d_c110y ul_axs3_1
Cbc110y bout_c110y 0 {load}
Cdc110y d_c110y 0 {load}
Xc110b hi hi rise 0 0 VPWR VPWR bout_c110b d_c110b ul_axs3_1
Cbc110b bout_c110b 0 {load}
Cdc110b d_c110b 0 {load}
Xc111x fall hi hi 0 0 VPWR VPWR bout_c111x d_c111x ul_axs3_1
Cbc111x bout_c111x 0 {load}
Cdc111x d_c111x 0 {load}
Xc111y hi fall hi 0 0 VPWR VPWR bout_c111y d_c111y ul_axs3_1
Cbc111y bout_c111y 0 {load}
Cdc111y d_c111y 0 {load}
Xc111b hi hi fall 0 0 VPWR VPWR bout_c111b d_c111b ul_axs3_1
Cbc111b bout_c111b 0 {load}
Cdc111b d_c111b 0 {load}
* 8 held states for the settled levels (operating point)
Xs000 lo lo lo 0 0 VPWR VPWR bout_s000 d_s000 ul_axs3_1
Cbs000 bout_s000 0 {load}
Cds000 d_s000 0 {load}
Xs001 lo lo hi 0 0 VPWR VPWR bout_s001 d_s001 ul_axs3_1
Cbs001 bout_s001 0 {load}
Cds001 d_s001 0 {load}
Xs010 lo hi lo 0 0 VPWR VPWR bout_s010 d_s010 ul_axs3_1
Cbs010 bout_s010 0 {load}
Cds010 d_s010 0 {load}
Xs011 lo hi hi 0 0 VPWR VPWR bout_s011 d_s011 ul_axs3_1
Cbs011 bout_s011 0 {load}
Cds011 d_s011 0 {load}
Xs100 hi lo lo 0 0 VPWR VPWR bout_s100 d_s100 ul_axs3_1
Cbs100 bout_s100 0 {load}
Cds100 d_s100 0 {load}
Xs101 hi lo hi 0 0 VPWR VPWR bout_s101 d_s101 ul_axs3_1
Cbs101 bout_s101 0 {load}
Cds101 d_s101 0 {load}
Xs110 hi hi lo 0 0 VPWR VPWR bout_s110 d_s110 ul_axs3_1
Cbs110 bout_s110 0 {load}
Cds110 d_s110 0 {load}
Xs111 hi hi hi 0 0 VPWR VPWR bout_s111 d_s111 ul_axs3_1
Cbs111 bout_s111 0 {load}
Cds111 d_s111 0 {load}
* the kit's inv_1 on its own supply: its switching point (DC sweep of Vsw, v(inv_y) = v(inv_a)) for reference
Vinv VPinv 0 {vdd}
Vsw inv_a 0 0
Xinv inv_a 0 0 VPinv VPinv inv_y sky130_fd_sc_hd__inv_1
.control
set num_threads=1
* settled levels: the operating point of the held states
op
let dc_d_s000 = v(d_s000)
print dc_d_s000
let dc_bout_s000 = v(bout_s000)
print dc_bout_s000
let dc_d_s001 = v(d_s001)
print dc_d_s001
let dc_bout_s001 = v(bout_s001)
print dc_bout_s001
let dc_d_s010 = v(d_s010)
print dc_d_s010
let dc_bout_s010 = v(bout_s010)
print dc_bout_s010
let dc_d_s011 = v(d_s011)
print dc_d_s011
let dc_bout_s011 = v(bout_s011)
print dc_bout_s011
let dc_d_s100 = v(d_s100)
print dc_d_s100
let dc_bout_s100 = v(bout_s100)
print dc_bout_s100
let dc_d_s101 = v(d_s101)
print dc_d_s101
let dc_bout_s101 = v(bout_s101)
print dc_bout_s101
let dc_d_s110 = v(d_s110)
print dc_d_s110
let dc_bout_s110 = v(bout_s110)
print dc_bout_s110
let dc_d_s111 = v(d_s111)
print dc_d_s111
let dc_bout_s111 = v(bout_s111)
print dc_bout_s111
* 10 ns after the edge
tran 5p 12n
meas tran d_c000x find v(d_c000x) at=11n
meas tran bout_c000x find v(bout_c000x) at=11n
meas tran d_c000y find v(d_c000y) at=11n
meas tran bout_c000y find v(bout_c000y) at=11n
meas tran d_c000b find v(d_c000b) at=11n
meas tran bout_c000b find v(bout_c000b) at=11n
meas tran d_c001x find v(d_c001x) at=11n
meas tran bout_c001x find v(bout_c001x) at=11n
meas tran d_c001y find v(d_c001y) at=11n
meas tran bout_c001y find v(bout_c001y) at=11n
meas tran d_c001b find v(d_c001b) at=11n
meas tran bout_c001b find v(bout_c001b) at=11n
meas tran d_c010x find v(d_c010x) at=11n
meas tran bout_c010x find v(bout_c010x) at=11n
meas tran d_c010y find v(d_c010y) at=11n
meas tran bout_c010y find v(bout_c010y) at=11n
meas tran d_c010b find v(d_c010b) at=11n
meas tran bout_c010b find v(bout_c010b) at=11n
meas tran d_c011x find v(d_c011x) at=11n
meas tran bout_c011x find v(bout_c011x) at=11n
meas tran d_c011y find v(d_c011y) at=11n
meas tran bout_c011y find v(bout_c011y) at=11n
meas tran d_c011b find v(d_c011b) at=11n
meas tran bout_c011b find v(bout_c011b) at=11n
meas tran d_c100x find v(d_c100x) at=11n
meas tran bout_c100x find v(bout_c100x) at=11n
meas tran d_c100y find v(d_c100y) at=11n
meas tran bout_c100y find v(bout_c100y) at=11n
meas tran d_c100b find v(d_c100b) at=11n
meas tran bout_c100b find v(bout_c100b) at=11n
meas tran d_c101x find v(d_c101x) at=11n
meas tran bout_c101x find v(bout_c101x) at=11n
meas tran d_c101y find v(d_c101y) at=11n
meas tran bout_c101y find v(bout_c101y) at=11n
meas tran d_c101b find v(d_c101b) at=11n
meas tran bout_c101b find v(bout_c101b) at=11n
meas tran d_c110x find v(d_c110x) at=11n
meas tran bout_c110x find v(bout_c110x) at=11n
meas tran d_c110y find v(d_c110y) at=11n
meas tran bout_c110y find v(bout_c110y) at=11n
meas tran d_c110b find v(d_c110b) at=11n
meas tran bout_c110b find v(bout_c110b) at=11n
meas tran d_c111x find v(d_c111x) at=11n
meas tran bout_c111x find v(bout_c111x) at=11n
meas tran d_c111y find v(d_c111y) at=11n
meas tran bout_c111y find v(bout_c111y) at=11n
meas tran d_c111b find v(d_c111b) at=11n
meas tran bout_c111b find v(bout_c111b) at=11n
* the kit inverter's switching point
dc Vsw 0 @VDD@ 1m
meas dc inv_vm_v when v(inv_y)=v(inv_a)
echo swing_end = 1
.endc
.end
