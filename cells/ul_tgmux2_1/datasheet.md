# ul_tgmux2_1

| item | value |
|---|---|
| style | two transmission gates and an inverter, output not buffered |
| area | 7.5072 um2 (Liberty area) |
| library | ulvane |
| kit cells compared | sky130_fd_sc_hd__mux2_1 |

| pin | direction | function (Liberty) |
|---|---|---|
| A0 | input |  |
| A1 | input |  |
| S | input |  |
| X | output | `(!S&A0) \| (S&A1)` |

## Input capacitance (pF)

| pin | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| A0 | 0.003231 | 0.003247 | 0.003345 | 0.003361 | 0.003108 | 0.003123 |
| A1 | 0.003097 | 0.003109 | 0.003191 | 0.003203 | 0.002992 | 0.003005 |
| S | 0.003525 | 0.003466 | 0.003434 | 0.003424 | 0.003601 | 0.003462 |

## Delay, slew and energy at the table's centre

Every figure below is read at this point of the corner's tables (index counted from 0). Rise and fall name the output's edge.

| corner | index point | input slew (ns) | load (pF) | slew thresholds (% of VPWR) |
|---|---|---|---|---|
| tt_025C_1v80 | (3, 3) | 0.1732 | 0.002802 | 20 to 80 |
| ss_100C_1v60 | (3, 3) | 0.1732 | 0.002802 | 20 to 80 |
| ff_n40C_1v95 | (3, 3) | 0.1732 | 0.002802 | 20 to 80 |

### Delay (ns)

| arc | sense | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|---|
| A0 to X | positive_unate | 0.07249 | 0.08242 | 0.1196 | 0.119 | 0.04523 | 0.05948 |
| A1 to X | positive_unate | 0.07796 | 0.07855 | 0.1269 | 0.1135 | 0.0493 | 0.0566 |
| S to X | negative_unate | 0.2111 | 0.108 | 0.3118 | 0.151 | 0.1685 | 0.07858 |
| S to X | positive_unate | 0.159 | 0.2085 | 0.2424 | 0.2984 | 0.1217 | 0.1661 |

### Output slew (ns)

| arc | sense | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|---|
| A0 to X | positive_unate | 0.2641 | 0.1653 | 0.3598 | 0.1831 | 0.2304 | 0.1593 |
| A1 to X | positive_unate | 0.2659 | 0.1632 | 0.3638 | 0.1792 | 0.2309 | 0.1584 |
| S to X | negative_unate | 0.1901 | 0.09529 | 0.3084 | 0.1181 | 0.1481 | 0.08495 |
| S to X | positive_unate | 0.1884 | 0.104 | 0.3014 | 0.1619 | 0.15 | 0.07732 |

### Energy per transition (internal_power, pJ)

| arc | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| A0 to X | 1.256e-05 | 1.256e-05 | 8.76e-06 | 8.76e-06 | 1.626e-05 | 1.626e-05 |
| A1 to X | 6.278e-06 | 6.278e-06 | 6.359e-06 | 6.359e-06 | 9.848e-06 | 9.848e-06 |
| S to X | 0.005164 | 0.005164 | 0.004162 | 0.004162 | 0.006105 | 0.006105 |

## Leakage (nW)

| corner | worst state | worst | mean | states |
|---|---|---|---|---|
| tt_025C_1v80 | `!A0&!A1&S` | 0.01217 | 0.00615 | 8 |
| ss_100C_1v60 | `!A0&!A1&S` | 0.009856 | 0.008507 | 8 |
| ff_n40C_1v95 | `!A0&!A1&S` | 0.02787 | 0.01395 | 8 |

## Load limit (pF)

| output | tt_025C_1v80 max_capacitance | ss_100C_1v60 max_capacitance | ff_n40C_1v95 max_capacitance |
|---|---|---|---|
| X | 0.0157 | 0.0157 | 0.0157 |

cells.toml max_load_pf: 0.0157 pF.

## Data-pin delay and its driver

A0 and A1 reach X through a transmission gate, so their delay depends on the cell that drives them. The tables were made with A0 and A1 each driven through the output resistance of sky130_fd_sc_hd__inv_1 below, and a delay from A0 and A1 is timed from where the pin would cross 50 % with only its own capacitance on that driver, which is where STA puts its arrival. The tables so hold the load that the driver charges through the gate. The A0 and A1 arcs are late for a stronger driver than the stated one and early for a weaker one, one whose delay grows by more per fF of load. The S arcs are late with real cells holding A0 and A1, sky130_fd_sc_hd__inv_1 among them, because a held output conducts more than its switching resistance.

| corner | rising output (ohm) | falling output (ohm) |
|---|---|---|
| tt_025C_1v80 | 10756 | 6286 |
| ss_100C_1v60 | 14985 | 7579 |
| ff_n40C_1v95 | 9744 | 5561 |

## Delay against load

![ul_tgmux2_1 delay against load](delay.svg)

Plot file: ul_tgmux2_1.delay.svg, stored as delay.svg beside this page. One line an arc and corner, tt_025C_1v80 and ss_100C_1v60: the arc's slower edge (the longer delay at the table's centre) against load, at the middle input slew (0.1732 ns at tt_025C_1v80, 0.1732 ns at ss_100C_1v60).

## Inputs

Written by `python -m ulvane.datasheet` from cells/cells.toml and the Liberty files below.

| corner | Liberty file | sha256 |
|---|---|---|
| tt_025C_1v80 | build/lib/ulvane__tt_025C_1v80.lib | 5bc14b2ca4d9 |
| ss_100C_1v60 | build/lib/ulvane__ss_100C_1v60.lib | d3e254e5ae4c |
| ff_n40C_1v95 | build/lib/ulvane__ff_n40C_1v95.lib | 24b89aba7807 |
