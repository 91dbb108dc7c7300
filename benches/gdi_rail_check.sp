ulvane rail-start check at tt_025C_1v80: ul_axs3_1, BIN falls with X = Y = 1, D starts at 1.8 V from an initial condition
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@
.temp 25
.options gmin=1e-15 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

* BIN falls once from ta, a straight full-swing ramp
.param vdd=1.8 ta=0.1n
.param ramp=@RAMP_NS@n load=@LOAD_PF@p

Vpwr vpwr 0 {vdd}
Vx x 0 {vdd}
Vy y 0 {vdd}
Vbin bin 0 pwl(0 {vdd} {ta} {vdd} {ta+ramp} 0)
Xaxs x y bin 0 0 vpwr vpwr bout d ul_axs3_1
Cbout bout 0 {load}
Cd d 0 {load}

* with BIN = 1 the cell holds D at a weak 1 through MN1 and MN2, so an initial condition starts it at the rail
.ic v(d)=1.8

.control
set num_threads=1

* slew thresholds in V
let d_upper = 1.8*@SLEW_UPPER_PCT@/100
let d_lower = 1.8*@SLEW_LOWER_PCT@/100
set upper = "$&d_upper"
set lower = "$&d_lower"

tran 1p 6n 0 5p
meas tran d_start find v(d) at=0.1n
meas tran d_fall trig v(bin) val=0.9 fall=1 targ v(d) val=0.9 fall=1
meas tran d_fall_slew trig v(d) val=$upper fall=1 targ v(d) val=$lower fall=1
meas tran d_end find v(d) at=6n
.endc
.end
