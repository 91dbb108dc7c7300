ul_dfrsbq_1 retention: stored 0 and 1, CLK stopped high and low, D at the complement for 1 ms
.option gmin=1e-15
Vdd vpwr 0 {vdd}

* copy zero_clkhigh: 1 then 0 written, CLK stays high, D back to 1 at 10 ns
Vclk_zero_clkhigh clk_zero_clkhigh 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd})
Vd_zero_clkhigh d_zero_clkhigh 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
Xzero_clkhigh clk_zero_clkhigh d_zero_clkhigh vpwr vpwr 0 0 vpwr vpwr q_zero_clkhigh ul_dfrsbq_1

* copy zero_clklow: as zero_clkhigh, but CLK falls at 7 ns and stays low
Vclk_zero_clklow clk_zero_clklow 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
Vd_zero_clklow d_zero_clklow 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
Xzero_clklow clk_zero_clklow d_zero_clklow vpwr vpwr 0 0 vpwr vpwr q_zero_clklow ul_dfrsbq_1

* copy one_clkhigh: 0 then 1 written, CLK stays high, D back to 0 at 10 ns
Vclk_one_clkhigh clk_one_clkhigh 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd})
Vd_one_clkhigh d_one_clkhigh 0 PWL(0 0 2n 0 2.1n {vdd} 10n {vdd} 10.1n 0)
Xone_clkhigh clk_one_clkhigh d_one_clkhigh vpwr vpwr 0 0 vpwr vpwr q_one_clkhigh ul_dfrsbq_1

* copy one_clklow: as one_clkhigh, but CLK falls at 7 ns and stays low
Vclk_one_clklow clk_one_clklow 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
Vd_one_clklow d_one_clklow 0 PWL(0 0 2n 0 2.1n {vdd} 10n {vdd} 10.1n 0)
Xone_clklow clk_one_clklow d_one_clklow vpwr vpwr 0 0 vpwr vpwr q_one_clklow ul_dfrsbq_1

.control
set num_threads=1
* the PWL corners keep the steps short at the edges, and no step is longer than 2 us in the quiet hold
tran 100p 1.0101m 0 2u

* mid-rail, from the supply as run
meas tran vdd_v find v(vpwr) at=1.01m
let mid = vdd_v / 2

* Q at the end of the hold, and its worst level from the D edge on
meas tran q_end_zero_clkhigh find v(q_zero_clkhigh) at=1.01m
meas tran q_end_zero_clklow find v(q_zero_clklow) at=1.01m
meas tran q_end_one_clkhigh find v(q_one_clkhigh) at=1.01m
meas tran q_end_one_clklow find v(q_one_clklow) at=1.01m
meas tran q_highest_zero_clkhigh max v(q_zero_clkhigh) from=10n to=1.01m
meas tran q_highest_zero_clklow max v(q_zero_clklow) from=10n to=1.01m
meas tran q_lowest_one_clkhigh min v(q_one_clkhigh) from=10n to=1.01m
meas tran q_lowest_one_clklow min v(q_one_clklow) from=10n to=1.01m

* a copy has lost its bit if Q was past mid-rail at any time in the hold or at its end
let lost_zero_clkhigh = (q_highest_zero_clkhigh gt mid) or (q_end_zero_clkhigh gt mid)
let lost_zero_clklow = (q_highest_zero_clklow gt mid) or (q_end_zero_clklow gt mid)
let lost_one_clkhigh = (q_lowest_one_clkhigh lt mid) or (q_end_one_clkhigh lt mid)
let lost_one_clklow = (q_lowest_one_clklow lt mid) or (q_end_one_clklow lt mid)
let ul_dfrsbq_1_lost_bits = lost_zero_clkhigh + lost_zero_clklow + lost_one_clkhigh + lost_one_clklow
print ul_dfrsbq_1_lost_bits
.endc
.end
