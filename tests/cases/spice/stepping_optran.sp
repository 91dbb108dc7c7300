a node that no stepping settles and the transient op does: i = v^3 - 2 v + 2 A, which no source scales
* newton from 0 V cycles between 0 and 1 V; the root is at -1.7693 V
R1 b 0 1e9
C1 b 0 1p
B1 b 0 I=v(b)*v(b)*v(b)-2*v(b)+2
.control
set num_threads=1
tran 1p 1n
meas tran v_end find v(b) at=1n
echo stepping_end = 1
.endc
.end
