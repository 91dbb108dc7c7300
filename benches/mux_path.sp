ul_tgmux2_1 between two sky130_fd_sc_hd__inv_1 and ul_dfrsbq_1's D: one trial of a path
* filled by src/ulvane/muxpath.py; times in ns, source levels as shares of VDD
.include @MODELS@
.include @NETLIST_INVERTER@
.include @NETLIST_MUX@
.include @NETLIST_FLOP@
.temp @TEMP@
.options gmin=1e-15 method=gear reltol=1e-4
.param vdd=@VDD@
* a ramp's full 0 to 100 % time is its 20 to 80 % slew over 0.6
.param clock_ramp={@CLOCK_SLEW@n/0.6} select_ramp={@SELECT_SLEW@n/0.6} data_ramp={@DATA_SLEW@n/0.6}

* CLK stores the starting Q, falls, and rises again at the tested edge
Vclk clk 0 PWL(0 0 {@STORE@n-clock_ramp/2} 0 {@STORE@n+clock_ramp/2} {vdd}
+ {@RELEASE@n-clock_ramp/2} {vdd} {@RELEASE@n+clock_ramp/2} 0 {@EDGE@n-clock_ramp/2} 0 {@EDGE@n+clock_ramp/2} {vdd})

* S and each inverter's input: a level, or a ramp centred on its time
Vs s 0 PWL(0 {@S_FROM@*vdd} {@S_AT@n-select_ramp/2} {@S_FROM@*vdd} {@S_AT@n+select_ramp/2} {@S_TO@*vdd})
Vin0 in0 0 PWL(0 {@IN0_FROM@*vdd} {@IN0_AT@n-data_ramp/2} {@IN0_FROM@*vdd} {@IN0_AT@n+data_ramp/2} {@IN0_TO@*vdd})
Vin1 in1 0 {@IN1@*vdd}
Vdd vdd 0 {vdd}
Xinv0 in0 0 0 vdd vdd a0 sky130_fd_sc_hd__inv_1
Xinv1 in1 0 0 vdd vdd a1 sky130_fd_sc_hd__inv_1
Xmux a0 a1 s 0 0 vdd vdd x ul_tgmux2_1
* SET_B and RESET_B inactive (high)
Xflop clk x vdd vdd 0 0 vdd vdd q ul_dfrsbq_1
Cq q 0 @Q_LOAD@p

.control
set num_threads=1
tran 2p @STOP@n 0 5p
meas tran q_edge find v(q) at=@EDGE@n
meas tran q_end find v(q) at=@END@n
* a relaxed run measures CLK to Q and reads Q at its own check time in place of CHECK
let check = @CHECK@n
if @RELAXED@
  meas tran clk_to_q trig v(clk) val=@HALF@ rise=2 targ v(q) val=@HALF@ cross=1 td=@EDGE@n
  let check = @EDGE@n + @MARGIN@*clk_to_q
end
meas tran q_check find v(q) at=$&check
.endc
.end
