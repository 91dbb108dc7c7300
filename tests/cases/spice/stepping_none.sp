a node with no operating point: 1 A out of b into 1 ohm and i = v^2, and v^2 + v + 1 = 0 has no real root
I1 b 0 1
R1 b 0 1
B1 b 0 I=v(b)*v(b)
.control
set num_threads=1
tran 1p 1n
meas tran v_end find v(b) at=1n
echo stepping_end = 1
.endc
.end
