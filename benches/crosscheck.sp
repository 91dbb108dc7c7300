ulvane Liberty cross-check at tt_025C_1v80: one copy each of ul_fs_1, ul_tgmux2_1 and ul_axs3_1, one load each
.include @MODELS@
.include @NETLIST_FS@
.include @NETLIST_TGMUX@
.include @NETLIST_AXS@
.temp 25
.options gmin=1e-15 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

* the input rises at ta and falls at tb, each a straight full-swing ramp; the window ends at ts
.param vdd=1.8 ta=0.1n tb=25.1n ts=50.1n
.param fs_ramp=@FS_RAMP_NS@n fs_load=@FS_LOAD_PF@p
.param tgmux_ramp=@TGMUX_RAMP_NS@n tgmux_load=@TGMUX_LOAD_PF@p
.param axs_ramp=@AXS_RAMP_NS@n axs_load=@AXS_LOAD_PF@p
.param fs_x=0 fs_y=0 tgmux_a0=0 tgmux_a1=0 axs_x=0 axs_bin=0 axs_y0=0 axs_y1=0 axs_bout_ic=0 axs_d_ic=1.8

* ul_fs_1, BIN switching
Vfs_pwr fs_vpwr 0 {vdd}
Vfs_x fs_x 0 {fs_x}
Vfs_y fs_y 0 {fs_y}
Vfs_bin fs_bin 0 pwl(0 0 {ta} 0 {ta+fs_ramp} {vdd} {tb} {vdd} {tb+fs_ramp} 0)
Xfs fs_x fs_y fs_bin 0 0 fs_vpwr fs_vpwr fs_bout fs_d ul_fs_1
Cfs_bout fs_bout 0 {fs_load}
Cfs_d fs_d 0 {fs_load}

* ul_tgmux2_1, S switching, A0 and A1 through the stated driver's output resistance as its Liberty has them
.param tgmux_rise=@TGMUX_RISE_OHM@ tgmux_fall=@TGMUX_FALL_OHM@
Vtgmux_pwr tgmux_vpwr 0 {vdd}
Vtgmux_a0 tgmux_a0d 0 {tgmux_a0}
Vtgmux_a1 tgmux_a1d 0 {tgmux_a1}
Btgmux_a0 tgmux_a0d tgmux_a0 i=(v(tgmux_a0d) - v(tgmux_a0)) / (v(tgmux_a0d) > v(tgmux_a0) ? {tgmux_rise} : {tgmux_fall})
Btgmux_a1 tgmux_a1d tgmux_a1 i=(v(tgmux_a1d) - v(tgmux_a1)) / (v(tgmux_a1d) > v(tgmux_a1) ? {tgmux_rise} : {tgmux_fall})
Vtgmux_s tgmux_s 0 pwl(0 0 {ta} 0 {ta+tgmux_ramp} {vdd} {tb} {vdd} {tb+tgmux_ramp} 0)
Xtgmux tgmux_a0 tgmux_a1 tgmux_s 0 0 tgmux_vpwr tgmux_vpwr tgmux_x ul_tgmux2_1
Ctgmux_x tgmux_x 0 {tgmux_load}

* ul_axs3_1, Y switching once a run at ta: each edge from an initial condition that puts every output on the rail of
* its value before the edge, as the library's tables start it
Vaxs_pwr axs_vpwr 0 {vdd}
Vaxs_x axs_x 0 {axs_x}
Vaxs_bin axs_bin 0 {axs_bin}
Vaxs_y axs_y 0 pwl(0 {axs_y0} {ta} {axs_y0} {ta+axs_ramp} {axs_y1})
Xaxs axs_x axs_y axs_bin 0 0 axs_vpwr axs_vpwr axs_bout axs_d ul_axs3_1
Caxs_bout axs_bout 0 {axs_load}
Caxs_d axs_d 0 {axs_load}
.ic v(axs_bout)={axs_bout_ic} v(axs_d)={axs_d_ic}

.control
set num_threads=1

* ul_fs_1 at X = Y = 0: BOUT and D follow BIN
* the largest step is 5 ps, a tenth of the characteriser's
reset
tran 1p 51n 0 5p
meas tran fs0_bout_rise trig v(fs_bin) val=0.9 rise=1 targ v(fs_bout) val=0.9 rise=1
meas tran fs0_bout_fall trig v(fs_bin) val=0.9 fall=1 targ v(fs_bout) val=0.9 fall=1
meas tran fs0_q integ i(vfs_pwr) from=0.1n to=50.1n
meas tran fs0_bout_v0 find v(fs_bout) at=0.1n
meas tran fs0_bout_v1 find v(fs_bout) at=25.1n
meas tran fs0_d_v0 find v(fs_d) at=0.1n
meas tran fs0_d_v1 find v(fs_d) at=25.1n
* the held states' leakage: a dc sweep sets the pwl source to 0, then 1.8 V
dc vfs_bin 0 1.8 1.8
let fs0_leak0 = -1.8*vfs_pwr#branch[0]
let fs0_leak1 = -1.8*vfs_pwr#branch[1]
print fs0_leak0 fs0_leak1
destroy all

* ul_fs_1 at X = Y = 1: BOUT and D follow BIN
alterparam fs_x=1.8
alterparam fs_y=1.8
reset
tran 1p 51n 0 5p
meas tran fs1_bout_rise trig v(fs_bin) val=0.9 rise=1 targ v(fs_bout) val=0.9 rise=1
meas tran fs1_bout_fall trig v(fs_bin) val=0.9 fall=1 targ v(fs_bout) val=0.9 fall=1
meas tran fs1_q integ i(vfs_pwr) from=0.1n to=50.1n
meas tran fs1_bout_v0 find v(fs_bout) at=0.1n
meas tran fs1_bout_v1 find v(fs_bout) at=25.1n
meas tran fs1_d_v0 find v(fs_d) at=0.1n
meas tran fs1_d_v1 find v(fs_d) at=25.1n
dc vfs_bin 0 1.8 1.8
let fs1_leak0 = -1.8*vfs_pwr#branch[0]
let fs1_leak1 = -1.8*vfs_pwr#branch[1]
print fs1_leak0 fs1_leak1
destroy all

* ul_tgmux2_1 at A0 = 0, A1 = 1: X follows S
alterparam tgmux_a1=1.8
reset
tran 1p 51n 0 5p
meas tran tgmux0_x_rise trig v(tgmux_s) val=0.9 rise=1 targ v(tgmux_x) val=0.9 rise=1
meas tran tgmux0_x_fall trig v(tgmux_s) val=0.9 fall=1 targ v(tgmux_x) val=0.9 fall=1
meas tran tgmux0_q integ i(vtgmux_pwr) from=0.1n to=50.1n
dc vtgmux_s 0 1.8 1.8
let tgmux0_leak0 = -1.8*vtgmux_pwr#branch[0]
let tgmux0_leak1 = -1.8*vtgmux_pwr#branch[1]
print tgmux0_leak0 tgmux0_leak1
destroy all

* ul_tgmux2_1 at A0 = 1, A1 = 0: X follows !S
alterparam tgmux_a0=1.8
alterparam tgmux_a1=0
reset
tran 1p 51n 0 5p
meas tran tgmux1_x_rise trig v(tgmux_s) val=0.9 fall=1 targ v(tgmux_x) val=0.9 rise=1
meas tran tgmux1_x_fall trig v(tgmux_s) val=0.9 rise=1 targ v(tgmux_x) val=0.9 fall=1
meas tran tgmux1_q integ i(vtgmux_pwr) from=0.1n to=50.1n
dc vtgmux_s 0 1.8 1.8
let tgmux1_leak0 = -1.8*vtgmux_pwr#branch[0]
let tgmux1_leak1 = -1.8*vtgmux_pwr#branch[1]
print tgmux1_leak0 tgmux1_leak1
destroy all

* ul_axs3_1 at X = 0, BIN = 0: BOUT follows Y, D stays 1
* Y rises from BOUT at 0, then falls from BOUT at 1.8 V, each over half the window
alterparam axs_y1=1.8
reset
tran 1p 25.2n 0 5p
meas tran axs0_bout_rise trig v(axs_y) val=0.9 rise=1 targ v(axs_bout) val=0.9 rise=1
meas tran axs0_qa integ i(vaxs_pwr) from=0.1n to=25.1n
meas tran axs0_bout_v0 find v(axs_bout) at=0.1n
meas tran axs0_bout_v1 find v(axs_bout) at=25.1n
set axs0_keep = "$&axs0_qa"
destroy all
alterparam axs_y0=1.8
alterparam axs_y1=0
alterparam axs_bout_ic=1.8
reset
tran 1p 25.2n 0 5p
meas tran axs0_bout_fall trig v(axs_y) val=0.9 fall=1 targ v(axs_bout) val=0.9 fall=1
meas tran axs0_qb integ i(vaxs_pwr) from=0.1n to=25.1n
let axs0_q = $axs0_keep + axs0_qb
print axs0_q
dc vaxs_y 0 1.8 1.8
let axs0_leak0 = -1.8*vaxs_pwr#branch[0]
let axs0_leak1 = -1.8*vaxs_pwr#branch[1]
print axs0_leak0 axs0_leak1
destroy all

* ul_axs3_1 at X = 1, BIN = 0: BOUT follows Y, D follows !Y
alterparam axs_x=1.8
alterparam axs_y0=0
alterparam axs_y1=1.8
alterparam axs_bout_ic=0
alterparam axs_d_ic=1.8
reset
tran 1p 25.2n 0 5p
meas tran axs1_bout_rise trig v(axs_y) val=0.9 rise=1 targ v(axs_bout) val=0.9 rise=1
meas tran axs1_qa integ i(vaxs_pwr) from=0.1n to=25.1n
meas tran axs1_bout_v0 find v(axs_bout) at=0.1n
meas tran axs1_bout_v1 find v(axs_bout) at=25.1n
set axs1_keep = "$&axs1_qa"
destroy all
alterparam axs_y0=1.8
alterparam axs_y1=0
alterparam axs_bout_ic=1.8
alterparam axs_d_ic=0
reset
tran 1p 25.2n 0 5p
meas tran axs1_bout_fall trig v(axs_y) val=0.9 fall=1 targ v(axs_bout) val=0.9 fall=1
meas tran axs1_qb integ i(vaxs_pwr) from=0.1n to=25.1n
meas tran axs1_d_v1 find v(axs_d) at=0.1n
meas tran axs1_d_v2 find v(axs_d) at=25.1n
let axs1_q = $axs1_keep + axs1_qb
print axs1_q
dc vaxs_y 0 1.8 1.8
let axs1_leak0 = -1.8*vaxs_pwr#branch[0]
let axs1_leak1 = -1.8*vaxs_pwr#branch[1]
print axs1_leak0 axs1_leak1
destroy all
.endc
.end
