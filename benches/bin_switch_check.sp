ul_fs_1 BIN switching point at tt_025C_1v80 from slow BIN ramps, X = Y = 0, one copy
* a second way for benches/bin_switch.sp (library reference, Cross-checks)
* fields filled by tests/test_binpoint_crosscheck.py: MODELS, NETLIST; no load, as in the DC bench
.include @MODELS@
.include @NETLIST@
.temp 25
.option gmin=1e-15
Vdd vpwr 0 1.8
Vx x 0 0
Vy y 0 0
* BIN: up from 0 to 1.8 V over 20 us from 1 us, held, then down to 0 over 20 us from 26 us
Vb bin 0 PWL(0 0 1u 0 21u 1.8 26u 1.8 46u 0 47u 0)
Xdut x y bin 0 0 vpwr vpwr bout d ul_fs_1
.control
set num_threads=1
* a step of at most 5 ns moves BIN by 0.45 mV
tran 1n 47u 0 5n

* the ramp up: first crossing; the ramp down: second crossing, and no third
meas tran d_up_v find v(bin) when v(d)=0.9 cross=1
meas tran d_up_t when v(d)=0.9 cross=1
meas tran d_down_v find v(bin) when v(d)=0.9 cross=2
meas tran d_down_t when v(d)=0.9 cross=2
meas tran d_last_t when v(d)=0.9 cross=last
meas tran bout_up_v find v(bin) when v(bout)=0.9 cross=1
meas tran bout_up_t when v(bout)=0.9 cross=1
meas tran bout_down_v find v(bin) when v(bout)=0.9 cross=2
meas tran bout_down_t when v(bout)=0.9 cross=2
meas tran bout_last_t when v(bout)=0.9 cross=last
.endc
.end
