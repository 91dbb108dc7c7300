ulvane non-sequential check at tt_025C_1v80: ul_dfrsbq_1 with SET_B and RESET_B released in turn
.include @MODELS@
.include @NETLIST@
.temp 25
.options gmin=1e-15 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

* both async pins low at the operating point, so Q = 1; CLK and D low throughout
* first: the one released first, 50 % at t1; the other follows by the Liberty's limit, or 5 ps less
.param vdd=1.8 ramp=@RAMP_NS@n t1=1n
.param clear_wins=@CLEAR_WINS_NS@n preset_wins=@PRESET_WINS_NS@n short=5p
Vpwr vpwr 0 {vdd}
Vlo lo 0 0
Vfirst first 0 pwl(0 0 {t1-ramp/2} 0 {t1+ramp/2} {vdd})
Vheld held 0 0
Vclear clear 0 pwl(0 0 {t1+clear_wins-ramp/2} 0 {t1+clear_wins+ramp/2} {vdd})
Vclear_short clear_short 0 pwl(0 0 {t1+clear_wins-short-ramp/2} 0 {t1+clear_wins-short+ramp/2} {vdd})
Vpreset preset 0 pwl(0 0 {t1+preset_wins-ramp/2} 0 {t1+preset_wins+ramp/2} {vdd})
Vpreset_short preset_short 0 pwl(0 0 {t1+preset_wins-short-ramp/2} 0 {t1+preset_wins-short+ramp/2} {vdd})

* ports: CLK D RESET_B SET_B VGND VNB VPB VPWR Q
* SET_B first, RESET_B held low: Q falls, the relaxed reference
Xref lo lo held first 0 0 vpwr vpwr q_ref ul_dfrsbq_1
* SET_B first, RESET_B after it by RESET_B's non_seq_hold_rising, and 5 ps sooner
Xclear lo lo clear first 0 0 vpwr vpwr q_clear ul_dfrsbq_1
Xclear_short lo lo clear_short first 0 0 vpwr vpwr q_clear_short ul_dfrsbq_1
* RESET_B first, SET_B after it by SET_B's non_seq_hold_rising, and 5 ps sooner
Xpreset lo lo first preset 0 0 vpwr vpwr q_preset ul_dfrsbq_1
Xpreset_short lo lo first preset_short 0 0 vpwr vpwr q_preset_short ul_dfrsbq_1
Cref q_ref 0 @LOAD_PF@p
Cclear q_clear 0 @LOAD_PF@p
Cclear_short q_clear_short 0 @LOAD_PF@p
Cpreset q_preset 0 @LOAD_PF@p
Cpreset_short q_preset_short 0 @LOAD_PF@p

.control
set num_threads=1
tran 1p 6n 0 0.1n
meas tran reference trig v(first) val=0.9 rise=1 targ v(q_ref) val=0.9 fall=1
let limit = 1e-9 + 1.1*reference
set limits = "$&limit"
meas tran clear_at_limit find v(q_clear) at=$limits
meas tran clear_at_end find v(q_clear) at=5.99n
meas tran clear_short_at_limit find v(q_clear_short) at=$limits
meas tran clear_short_at_end find v(q_clear_short) at=5.99n
meas tran preset_lowest min v(q_preset) from=0 to=5.99n
meas tran preset_at_end find v(q_preset) at=5.99n
meas tran preset_short_lowest min v(q_preset_short) from=0 to=5.99n
meas tran preset_short_at_end find v(q_preset_short) at=5.99n
.endc
.end
