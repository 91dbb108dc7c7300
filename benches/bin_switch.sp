ul_fs_1 BIN switching point: D and BOUT against a DC sweep of BIN, one copy for each X Y
* fields filled by src/ulvane/binpoint.py: LIB, CORNER, NETLIST, TEMP (C), VDD (V)
* BIN may carry ul_axs3_1's weak BOUT levels (library reference, GDI cells, rule 4)
.lib @LIB@ @CORNER@
.include @NETLIST@
.temp @TEMP@
.option gmin=1e-15
.param vdd=@VDD@
Vdd VPWR 0 {vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
Vbin bin 0 0
* ports X Y BIN VGND VNB VPB VPWR BOUT D; copy cXY, no load: a DC sweep needs none
Xc00 lo lo bin 0 0 VPWR VPWR bout_c00 d_c00 ul_fs_1
Xc01 lo hi bin 0 0 VPWR VPWR bout_c01 d_c01 ul_fs_1
Xc10 hi lo bin 0 0 VPWR VPWR bout_c10 d_c10 ul_fs_1
Xc11 hi hi bin 0 0 VPWR VPWR bout_c11 d_c11 ul_fs_1
.control
set num_threads=1
dc Vbin 0 @VDD@ 1m
let half = @VDD@ / 2
let top = length(v(bin)) - 1

* the sweep's ends
let bin_start_v = v(bin)[0]
print bin_start_v
let bin_stop_v = v(bin)[top]
print bin_stop_v

* crossings of VDD/2: first and last, equal when there is one
meas dc d_c00_cross1_v when v(d_c00)=$&half cross=1
meas dc d_c00_crosslast_v when v(d_c00)=$&half cross=last
meas dc d_c01_cross1_v when v(d_c01)=$&half cross=1
meas dc d_c01_crosslast_v when v(d_c01)=$&half cross=last
meas dc d_c10_cross1_v when v(d_c10)=$&half cross=1
meas dc d_c10_crosslast_v when v(d_c10)=$&half cross=last
meas dc d_c11_cross1_v when v(d_c11)=$&half cross=1
meas dc d_c11_crosslast_v when v(d_c11)=$&half cross=last
* BOUT = BIN where X = Y
meas dc bout_c00_cross1_v when v(bout_c00)=$&half cross=1
meas dc bout_c00_crosslast_v when v(bout_c00)=$&half cross=last
meas dc bout_c11_cross1_v when v(bout_c11)=$&half cross=1
meas dc bout_c11_crosslast_v when v(bout_c11)=$&half cross=last

* outputs at BIN = 0 and BIN = VDD
let d_c00_bin0_v = v(d_c00)[0]
print d_c00_bin0_v
let d_c00_binvdd_v = v(d_c00)[top]
print d_c00_binvdd_v
let bout_c00_bin0_v = v(bout_c00)[0]
print bout_c00_bin0_v
let bout_c00_binvdd_v = v(bout_c00)[top]
print bout_c00_binvdd_v
let d_c01_bin0_v = v(d_c01)[0]
print d_c01_bin0_v
let d_c01_binvdd_v = v(d_c01)[top]
print d_c01_binvdd_v
let bout_c01_bin0_v = v(bout_c01)[0]
print bout_c01_bin0_v
let bout_c01_binvdd_v = v(bout_c01)[top]
print bout_c01_binvdd_v
let d_c10_bin0_v = v(d_c10)[0]
print d_c10_bin0_v
let d_c10_binvdd_v = v(d_c10)[top]
print d_c10_binvdd_v
let bout_c10_bin0_v = v(bout_c10)[0]
print bout_c10_bin0_v
let bout_c10_binvdd_v = v(bout_c10)[top]
print bout_c10_binvdd_v
let d_c11_bin0_v = v(d_c11)[0]
print d_c11_bin0_v
let d_c11_binvdd_v = v(d_c11)[top]
print d_c11_binvdd_v
let bout_c11_bin0_v = v(bout_c11)[0]
print bout_c11_bin0_v
let bout_c11_binvdd_v = v(bout_c11)[top]
print bout_c11_binvdd_v
echo binpoint_end = 1
.endc
.end
