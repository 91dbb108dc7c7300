a 0 that stalls at 0.72 V: 10 kohm to an input falling at 1.00 ns, 15 kohm to 1.8 V
Vdd vdd 0 1.8
Vin in 0 PWL(0 1.8 1n 1.8 1.05n 0)
R1 in out 10k
R2 vdd out 15k
C1 out 0 100f
.control
set num_threads=1
tran 1p 6n 0 1p
meas tran v_end find v(out) at=6n
meas tran t_low when v(out)=0.4 fall=1
echo never_end = 1
.endc
.end
