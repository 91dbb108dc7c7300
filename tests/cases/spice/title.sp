Failed receiver probe: an error in the title of an RC that runs well
Vin in 0 PWL(0 0 1n 0 1.05n 1.8)
R1 in out 10k
C1 out 0 100f
.control
set num_threads=1
tran 1p 6n 0 1p
meas tran t_d trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
echo title_end = 1
.endc
.end
