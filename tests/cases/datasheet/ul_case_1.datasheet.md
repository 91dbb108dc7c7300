# ul_case_1

| item | value |
|---|---|
| style | a fictitious cell for the datasheet tests |
| area | 4.416 um2 (Liberty area) |
| library | ulvane_gdi |
| kit cells compared | sky130_fd_sc_hd__or2_1 |

| pin | direction | function (Liberty) |
|---|---|---|
| A | input |  |
| B | input |  |
| BOUT | output | `A \| B` |
| D | output | `!A` |

## Input capacitance (pF)

| pin | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| A | 0.002 | 0.0019 | 0.0021 | 0.002 | 0.0019 | 0.0018 |
| B | 0.003 | 0.0028 | 0.0031 | 0.0029 | 0.0029 | 0.0027 |

## Delay, slew and energy at the table's centre

Every figure below is read at this point of the corner's tables (index counted from 0). Rise and fall name the output's edge.

| corner | index point | input slew (ns) | load (pF) | slew thresholds (% of VPWR) |
|---|---|---|---|---|
| tt_025C_1v80 | (1, 1) | 0.1 | 0.004 | 40 to 56 |
| ss_100C_1v60 | (1, 1) | 0.1 | 0.004 | 40 to 60 |
| ff_n40C_1v95 | (1, 1) | 0.1 | 0.004 | 39 to 59 |

### Delay (ns)

| arc | sense | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|---|
| A to BOUT | positive_unate | 0.13 | 0.11 | 0.26 | 0.22 | 0.065 | 0.055 |
| B to BOUT | positive_unate | 0.23 | 0.21 | 0.46 | 0.42 | 0.115 | 0.105 |
| A to D | negative_unate | 0.11 | 0.33 | 0.22 | 0.66 | 0.055 | 0.165 |

### Output slew (ns)

| arc | sense | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|---|
| A to BOUT | positive_unate | 0.07 | 0.09 | 0.14 | 0.18 | 0.035 | 0.045 |
| B to BOUT | positive_unate | 0.07 | 0.09 | 0.14 | 0.18 | 0.035 | 0.045 |
| A to D | negative_unate | 0.09 | 0.07 | 0.18 | 0.14 | 0.045 | 0.035 |

### Energy per transition (internal_power, pJ)

| arc | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| A to BOUT | 0.0013 | -0.0004 | 0.0026 | -0.0008 | 0.00065 | -0.0002 |
| B to BOUT | 0.0023 | 0.0006 | 0.0046 | 0.0012 | 0.00115 | 0.0003 |
| A to D | 0.0033 | 0.0016 | 0.0066 | 0.0032 | 0.00165 | 0.0008 |

## Leakage (nW)

| corner | worst state | worst | mean | states |
|---|---|---|---|---|
| tt_025C_1v80 | `!A&B` | 0.012 | 0.006 | 4 |
| ss_100C_1v60 | `A&B` | 0.09 | 0.05 | 4 |
| ff_n40C_1v95 | `!A&B` | 0.006 | 0.003 | 4 |

## Load limit (pF)

| output | tt_025C_1v80 max_capacitance | ss_100C_1v60 max_capacitance | ff_n40C_1v95 max_capacitance |
|---|---|---|---|
| BOUT | 0.016 | 0.014 | 0.016 |
| D | 0.012 | 0.01 | 0.016 |

cells.toml max_load_pf: 0.016 pF.

## Output swing (V)

Stated in cells/cells.toml [ul_case_1.swing]. In brackets the same level with MP3 as pfet_01v8_hvt, for the record, from the first table of tests/cases/datasheet/swing.md (python -m ulvane.swing --run-dir build/swing --report reports/swing.md, commit 0123abc).

| corner | D highest 0 | D lowest 1 | BOUT highest 0 | BOUT lowest 1 | settled highest 0 | settled lowest 1 |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.000 (0.000) | 1.100 (1.100) | 0.700 (0.800) | 1.200 (1.200) | 0.050 | 1.500 |
| ss_100C_1v60 | 0.000 (0.000) | 1.000 (1.000) | 0.600 (0.700) | 1.050 (1.040) | 0.050 | 1.300 |
| ff_n40C_1v95 | 0.000 (0.010) | 1.200 (1.200) | 0.750 (0.850) | 1.300 (1.300) | 0.100 | 1.600 |

At every corner the Liberty's slew thresholds lie inside the stated swing: above the highest 0 and below the lowest 1 of D and BOUT.

| corner | operating voltage (V) | slew thresholds (V) | highest 0 (V) | lowest 1 (V) |
|---|---|---|---|---|
| tt_025C_1v80 | 1.8 | 0.720 and 1.008 | 0.700 | 1.100 |
| ss_100C_1v60 | 1.6 | 0.640 and 0.960 | 0.600 | 1.000 |
| ff_n40C_1v95 | 1.95 | 0.760 and 1.151 | 0.750 | 1.200 |

## Delay against load

![ul_case_1 delay against load](delay.svg)

Plot file: ul_case_1.delay.svg, stored as delay.svg beside this page. One line an arc and corner, tt_025C_1v80 and ss_100C_1v60: the arc's slower edge (the longer delay at the table's centre) against load, at the middle input slew (0.1 ns at tt_025C_1v80, 0.1 ns at ss_100C_1v60).

## Inputs

Written by `python -m ulvane.datasheet` from cells/cells.toml, tests/cases/datasheet/swing.md and the Liberty files below.

| corner | Liberty file | sha256 |
|---|---|---|
| tt_025C_1v80 | tests/cases/datasheet/ulvane_gdi__tt_025C_1v80.lib | 61fcb0a96cfb |
| ss_100C_1v60 | tests/cases/datasheet/ulvane_gdi__ss_100C_1v60.lib | 7757776fe8ec |
| ff_n40C_1v95 | tests/cases/datasheet/ulvane_gdi__ff_n40C_1v95.lib | 5d27014172ca |
