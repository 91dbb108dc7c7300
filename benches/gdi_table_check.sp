ulvane table re-simulation of ul_axs3_1 at @CORNER@
.include @MODELS@
.include @NETLIST@
.temp @TEMP@
.options gmin=1e-15 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

* one input ramps from its first level to its second at ta; a level pair that is equal holds
.param vdd=@VDD@ ta=0.1n ramp=1n load=1f
.param x_0=0 x_1=0 y_0=0 y_1=0 bin_0=0 bin_1=0 bout_ic=0 d_ic=0
Vpwr vpwr 0 {vdd}
Vx x 0 pwl(0 {x_0} {ta} {x_0} {ta+ramp} {x_1})
Vy y 0 pwl(0 {y_0} {ta} {y_0} {ta+ramp} {y_1})
Vbin bin 0 pwl(0 {bin_0} {ta} {bin_0} {ta+ramp} {bin_1})
Xaxs x y bin 0 0 vpwr vpwr bout d ul_axs3_1
Cbout bout 0 {load}
Cd d 0 {load}

* a weak output would start off its rail: the operating point is taken with each output at the rail of its value
.ic v(bout)={bout_ic} v(d)={d_ic}

* each run sets the parameters above, and is appended by tests/test_gdi_tables.py
