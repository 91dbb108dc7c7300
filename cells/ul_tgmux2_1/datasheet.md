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
| A0 | 0.003243 | 0.003229 | 0.003362 | 0.003341 | 0.00312 | 0.003107 |
| A1 | 0.003104 | 0.003049 | 0.003196 | 0.003184 | 0.003002 | 0.002984 |
| S | 0.003528 | 0.003464 | 0.003436 | 0.003373 | 0.003601 | 0.003583 |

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
| A0 to X | positive_unate | 0.06764 | 0.07092 | 0.1179 | 0.108 | 0.03294 | 0.04708 |
| A1 to X | positive_unate | 0.07369 | 0.06584 | 0.1237 | 0.101 | 0.03841 | 0.04306 |
| S to X | negative_unate | 0.1565 | 0.07011 | 0.2119 | 0.1096 | 0.129 | 0.04212 |
| S to X | positive_unate | 0.1267 | 0.1822 | 0.1846 | 0.2623 | 0.08935 | 0.1437 |

### Output slew (ns)

| arc | sense | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|---|
| A0 to X | positive_unate | 0.2344 | 0.1394 | 0.28 | 0.1364 | 0.2166 | 0.1407 |
| A1 to X | positive_unate | 0.2357 | 0.1376 | 0.2844 | 0.1343 | 0.2171 | 0.1407 |
| S to X | negative_unate | 0.1057 | 0.05598 | 0.1581 | 0.06716 | 0.08731 | 0.04883 |
| S to X | positive_unate | 0.1052 | 0.05789 | 0.1607 | 0.09843 | 0.07881 | 0.04155 |

### Energy per transition (internal_power, pJ)

| arc | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| A0 to X | 7.11e-06 | 7.11e-06 | 2.488e-06 | 2.628e-06 | 7.911e-06 | 7.911e-06 |
| A1 to X | 6.188e-06 | 5.611e-06 | 1.842e-06 | 2.448e-06 | 7.612e-06 | 7.612e-06 |
| S to X | 0.005185 | 0.005185 | 0.004176 | 0.004176 | 0.006119 | 0.006119 |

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

A0 and A1 reach X through a transmission gate, so their delay depends on the cell that drives A0 and A1. The Liberty cannot model that: its tables were made with an ideal ramp driver.

## Delay against load

![ul_tgmux2_1 delay against load](delay.svg)

Plot file: ul_tgmux2_1.delay.svg, stored as delay.svg beside this page. One line an arc and corner, tt_025C_1v80 and ss_100C_1v60: the arc's slower edge (the longer delay at the table's centre) against load, at the middle input slew (0.1732 ns at tt_025C_1v80, 0.1732 ns at ss_100C_1v60).

## Inputs

Written by `python -m ulvane.datasheet` from cells/cells.toml and the Liberty files below.

| corner | Liberty file | sha256 |
|---|---|---|
| tt_025C_1v80 | build/lib/ulvane__tt_025C_1v80.lib | ae8bf6729009 |
| ss_100C_1v60 | build/lib/ulvane__ss_100C_1v60.lib | 3c3cce55aca6 |
| ff_n40C_1v95 | build/lib/ulvane__ff_n40C_1v95.lib | 20f6e79542ce |
