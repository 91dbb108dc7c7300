sky130_fd_sc_hd__inv_1 into a capacitor: delay and output slew of one edge
* filled by src/ulvane/muxpath.py; times in ns, source levels as shares of VDD
.include @MODELS@
.include @NETLIST_INVERTER@
.temp @TEMP@
.options gmin=1e-15 method=gear reltol=1e-4
.param vdd=@VDD@
.param data_ramp={@DATA_SLEW@n/0.6}

Vin in 0 PWL(0 {@IN_FROM@*vdd} {@IN_AT@n-data_ramp/2} {@IN_FROM@*vdd} {@IN_AT@n+data_ramp/2} {@IN_TO@*vdd})
Vdd vdd 0 {vdd}
Xinv in 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
Cload y 0 @LOAD@p

.control
set num_threads=1
tran 1p @STOP@n 0 2p
meas tran delay trig v(in) val=@HALF@ cross=1 targ v(y) val=@HALF@ cross=1
meas tran slew trig v(y) val=@SLEW_START@ cross=1 targ v(y) val=@SLEW_END@ cross=1
meas tran y_start find v(y) at=@BEFORE@n
meas tran y_end find v(y) at=@END@n
.endc
.end
