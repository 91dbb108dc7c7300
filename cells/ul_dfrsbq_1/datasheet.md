# ul_dfrsbq_1

| item | value |
|---|---|
| style | static master-slave, transmission-gate latches; both async pins low gives Q=1 |
| area | 33.7824 um2 (Liberty area) |
| library | ulvane |
| kit cells compared | sky130_fd_sc_hd__dfbbp_1 |

| pin | direction | function (Liberty) |
|---|---|---|
| CLK | input, clock |  |
| D | input |  |
| RESET_B | input |  |
| SET_B | input |  |
| Q | output | `IQ` |

## State

The Liberty's ff group, state (IQ, IQN), as at every corner.

| item | value |
|---|---|
| clocked_on | `CLK` |
| next_state | `D` |
| clear | `!RESET_B` |
| preset | `!SET_B` |
| clear and preset together (clear_preset_var1, clear_preset_var2) | IQ H and IQN L |

## Input capacitance (pF)

| pin | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| CLK | 0.00854 | 0.008483 | 0.008357 | 0.00837 | 0.008667 | 0.008686 |
| D | 0.005591 | 0.005556 | 0.005566 | 0.005532 | 0.005581 | 0.005577 |
| RESET_B | 0.004517 | 0.004533 | 0.004359 | 0.004383 | 0.004627 | 0.004628 |
| SET_B | 0.005566 | 0.005553 | 0.00541 | 0.005422 | 0.005662 | 0.00567 |

## Clock to output, preset and clear at the table's centre

Every figure below is read at this point of the corner's tables (index counted from 0). Rise and fall name the output's edge.

| corner | index point | input slew (ns) | load (pF) | slew thresholds (% of VPWR) |
|---|---|---|---|---|
| tt_025C_1v80 | (3, 3) | 0.1225 | 0.01 | 20 to 80 |
| ss_100C_1v60 | (3, 3) | 0.1225 | 0.01 | 20 to 80 |
| ff_n40C_1v95 | (3, 3) | 0.1225 | 0.01 | 20 to 80 |

### Delay (ns)

| arc | type | sense | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|---|---|
| CLK to Q | rising_edge | non_unate | 0.7213 | 0.9035 | 1.177 | 1.579 | 0.4741 | 0.5671 |
| RESET_B to Q | clear | positive_unate | none | 1.14 | none | 1.834 | none | 0.7332 |
| SET_B to Q | preset | negative_unate | 0.6658 | none | 0.9828 | none | 0.4676 | none |

### Output slew (ns)

| arc | type | sense | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|---|---|
| CLK to Q | rising_edge | non_unate | 0.2226 | 0.1088 | 0.3377 | 0.1898 | 0.1586 | 0.07308 |
| RESET_B to Q | clear | positive_unate | none | 0.1084 | none | 0.1885 | none | 0.07277 |
| SET_B to Q | preset | negative_unate | 0.2213 | none | 0.3357 | none | 0.1581 | none |

### Energy per transition (internal_power, pJ)

| arc | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| CLK to Q | 0.03213 | 0.03613 | 0.02556 | 0.02752 | 0.0374 | 0.04396 |
| RESET_B to Q | none | 0.05227 | none | 0.04156 | none | 0.06078 |
| SET_B to Q | 0.05154 | none | 0.04065 | none | 0.06058 | none |

## Timing checks at the constraint tables' centre (ns)

Read at this point of the corner's 3 x 3 tables (index counted from 0). The edge is the constrained pin's; the related pin's edge is its rise. A negative setup lets the pin change after that edge, a negative hold before it.

| corner | index point | related pin slew (ns) | constrained pin slew (ns) |
|---|---|---|---|
| tt_025C_1v80 | (1, 1) | 0.1225 | 0.1225 |
| ss_100C_1v60 | (1, 1) | 0.1225 | 0.1225 |
| ff_n40C_1v95 | (1, 1) | 0.1225 | 0.1225 |

| pin | related pin | check | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|---|---|
| D | CLK | setup_rising | rise | 0.2375 | 0.4203 | 0.1656 |
| D | CLK | setup_rising | fall | 0.2797 | 0.3797 | 0.2125 |
| D | CLK | hold_rising | rise | 0.075 | -0.1422 | 0.08125 |
| D | CLK | hold_rising | fall | 0.007812 | 0.03438 | -0.007812 |
| RESET_B | CLK | recovery_rising | rise | 0.09844 | 0.2141 | 0.0625 |
| RESET_B | CLK | removal_rising | rise | -0.05 | -0.07656 | -0.0375 |
| RESET_B | SET_B | non_seq_setup_rising | rise | 0.03438 | 0.05937 | 0.02187 |
| RESET_B | SET_B | non_seq_hold_rising | rise | -0.01562 | -0.00625 | -0.009375 |
| SET_B | CLK | recovery_rising | rise | -0.1672 | -0.2 | -0.1438 |
| SET_B | CLK | removal_rising | rise | 0.3031 | 0.4188 | 0.2313 |
| SET_B | RESET_B | non_seq_setup_rising | rise | -0.01562 | -0.00625 | -0.009375 |
| SET_B | RESET_B | non_seq_hold_rising | rise | 0.03438 | 0.05937 | 0.02187 |

## Minimum pulse width (ns)

Read at index 1 of the pin's slew (0.1225 ns at tt_025C_1v80, 0.1225 ns at ss_100C_1v60, 0.1225 ns at ff_n40C_1v95). A high pulse is the rise_constraint, a low pulse the fall_constraint.

| pin | pulse | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| CLK | high | 0.2828 | 0.6078 | 0.2301 |
| CLK | low | 0.7453 | 1.073 | 0.5031 |
| RESET_B | low | 0.5797 | 0.8375 | 0.4141 |
| SET_B | low | 0.5219 | 0.7984 | 0.3656 |

## Input energy (internal_power of the inputs, pJ)

The energy of an input's edge while Q holds, at the middle of the pin's slew index.

| pin | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| CLK | 0.003222 | 0.02698 | 0.002743 | 0.0217 | 0.003522 | 0.03132 |
| D | 0.002225 | 0.02021 | 0.002023 | 0.0161 | 0.002175 | 0.02357 |
| RESET_B | -0.008407 | 0.008389 | -0.006533 | 0.006517 | -0.009977 | 0.009964 |
| SET_B | -0.003277 | 0.01221 | -0.002418 | 0.009775 | -0.004046 | 0.01413 |

## Leakage (nW)

| corner | worst state | worst | mean | states |
|---|---|---|---|---|
| tt_025C_1v80 | `SET_B&RESET_B&CLK&!D&Q` | 0.01847 | 0.01207 | 20 |
| ss_100C_1v60 | `!SET_B&!RESET_B&CLK&!D&Q` | 0.02973 | 0.02563 | 20 |
| ff_n40C_1v95 | `SET_B&RESET_B&CLK&!D&Q` | 0.04585 | 0.02993 | 20 |

## Load limit (pF)

| output | tt_025C_1v80 max_capacitance | ss_100C_1v60 max_capacitance | ff_n40C_1v95 max_capacitance |
|---|---|---|---|
| Q | 0.07574 | 0.04998 | 0.106 |

## Delay against load

![ul_dfrsbq_1 delay against load](delay.svg)

Plot file: ul_dfrsbq_1.delay.svg, stored as delay.svg beside this page. One line an arc and corner, tt_025C_1v80 and ss_100C_1v60: the arc's slower edge (the longer delay at the table's centre), or a preset's rise and a clear's fall, against load, at the middle input slew (0.1225 ns at tt_025C_1v80, 0.1225 ns at ss_100C_1v60).

## Inputs

Written by `python -m ulvane.datasheet` from cells/cells.toml and the Liberty files below.

| corner | Liberty file | sha256 |
|---|---|---|
| tt_025C_1v80 | build/lib/ulvane__tt_025C_1v80.lib | 5bc14b2ca4d9 |
| ss_100C_1v60 | build/lib/ulvane__ss_100C_1v60.lib | d3e254e5ae4c |
| ff_n40C_1v95 | build/lib/ulvane__ff_n40C_1v95.lib | 24b89aba7807 |
