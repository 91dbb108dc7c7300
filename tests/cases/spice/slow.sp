RC over 1 ms in 1 fs steps, far past a 1 s time limit
Vin in 0 PWL(0 0 1n 0 1.05n 1.8)
R1 in out 10k
C1 out 0 100f
.control
set num_threads=1
tran 1f 1m 0 1f
meas tran t_d trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
.endc
.end
