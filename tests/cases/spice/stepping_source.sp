a node that gmin stepping cannot settle and source stepping can: 50 V through 0.1 ohm into a diode law without limiting
* i = 1e-14 (exp(v / 25.85 mV) - 1): newton from 0 V overshoots to near 50 V; the root is at 0.99343 V
V1 a 0 50
R1 a b 0.1
B1 b 0 I=1e-14*(exp(v(b)/0.02585)-1)
.control
set num_threads=1
tran 1p 1n
meas tran v_end find v(b) at=1n
echo stepping_end = 1
.endc
.end
