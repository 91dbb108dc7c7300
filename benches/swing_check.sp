ul_axs3_1 BOUT highest 0 at tt_025C_1v80, BIN falling with X = Y = 0, one copy
* a second deck for one level of benches/swing.sp (library reference, Cross-checks)
* fields filled by tests/test_swing_crosscheck.py: MODELS, NETLIST; load 0.0157 pF (max_load_pf) on BOUT and on D
.include @MODELS@
.include @NETLIST@
.temp 25
.option gmin=1e-15
Vdd vpwr 0 1.8
Vx x 0 0
Vy y 0 0
* BIN: a full 1 until 1 ns, then down to 0 in 50 ps
Vb bin 0 PWL(0 1.8 1n 1.8 1.05n 0)
Xdut x y bin 0 0 vpwr vpwr bout d ul_axs3_1
Cb bout 0 15.7f
Cd d 0 15.7f
.control
set num_threads=1
tran 1p 11.5n
meas tran check_bout_at_11ns find v(bout) at=11n
meas tran check_bin_at_11ns find v(bin) at=11n
.endc
.end
