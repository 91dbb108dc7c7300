# ul_axs3_1

| item | value |
|---|---|
| style | GDI: F2(G=X, P=VPWR, N=BIN) into F2(G=Y, P=VPWR, N=.) for D; OR(G=Y, P=BIN, N=VPWR) for BOUT |
| area | 10.0096 um2 (Liberty area) |
| library | ulvane_gdi |
| kit cells compared | sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__inv_1 |

| pin | direction | function (Liberty) |
|---|---|---|
| X | input |  |
| Y | input |  |
| BIN | input |  |
| BOUT | output | `Y \| BIN` |
| D | output | `!X \| !Y \| BIN` |

## Input capacitance (pF)

| pin | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| X | 0.001749 | 0.00175 | 0.001703 | 0.001702 | 0.00179 | 0.001787 |
| Y | 0.00276 | 0.002745 | 0.002708 | 0.002678 | 0.002808 | 0.002809 |
| BIN | 0.004175 | 0.003975 | 0.004292 | 0.004286 | 0.004039 | 0.003789 |

## Delay, slew and energy at the table's centre

Every figure below is read at this point of the corner's tables (index counted from 0). Rise and fall name the output's edge.

| corner | index point | input slew (ns) | load (pF) | slew thresholds (% of VPWR) |
|---|---|---|---|---|
| tt_025C_1v80 | (3, 3) | 0.3464 | 0.002802 | 40 to 56 |
| ss_100C_1v60 | (3, 3) | 0.3464 | 0.002802 | 40 to 50 |
| ff_n40C_1v95 | (3, 3) | 0.3464 | 0.002802 | 39 to 59 |

### Delay (ns)

| arc | sense | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|---|
| Y to BOUT | positive_unate | 1.067 | 1.068 | 2.156 | 1.705 | 0.7738 | 0.8189 |
| BIN to BOUT | positive_unate | 0.3557 | 0.2242 | 0.5594 | 0.311 | 0.2561 | 0.156 |
| X to D | negative_unate | 0.6258 | 0.1754 | 1.53 | 0.479 | 0.4128 | 0.06006 |
| Y to D | negative_unate | 0.492 | 0.1407 | 0.902 | 0.4063 | 0.3451 | 0.03566 |
| BIN to D | positive_unate | 0.3399 | 0.4106 | 2.048 | 0.866 | 0.0995 | 0.2386 |

### Output slew (ns)

| arc | sense | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|---|
| Y to BOUT | positive_unate | 0.6937 | 1.634 | 0.6495 | 1.574 | 0.5537 | 1.705 |
| BIN to BOUT | positive_unate | 0.08101 | 2.053 | 0.07519 | 1.949 | 0.08736 | 2.146 |
| X to D | negative_unate | 0.5663 | 0.04138 | 0.5544 | 0.04162 | 0.3667 | 0.0386 |
| Y to D | negative_unate | 0.07166 | 0.05457 | 0.07639 | 0.05754 | 0.06581 | 0.05038 |
| BIN to D | positive_unate | 2.419 | 0.06067 | 2.164 | 0.05398 | 2.06 | 0.06807 |

### Energy per transition (internal_power, pJ)

| arc | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| Y to BOUT | 0.001481 | 0.001481 | 0.001062 | 0.001062 | 0.00221 | 0.00221 |
| BIN to BOUT | -0.0002508 | -0.0002508 | 2.511e-05 | -0.0002048 | -0.0001359 | -0.0001359 |
| X to D | 0.004019 | 0.004019 | 0.002854 | 0.002854 | 0.00589 | 0.00589 |
| Y to D | 0.001481 | 0.001481 | 0.001062 | 0.001062 | 0.00221 | 0.00221 |
| BIN to D | 0.0003579 | 0.0003579 | 0.0003827 | 0.0003827 | 0.000339 | 0.000339 |

## Leakage (nW)

| corner | worst state | worst | mean | states |
|---|---|---|---|---|
| tt_025C_1v80 | `X&Y&!BIN` | 0.01038 | 0.002128 | 8 |
| ss_100C_1v60 | `X&Y&!BIN` | 0.01137 | 0.008328 | 8 |
| ff_n40C_1v95 | `X&Y&!BIN` | 0.02521 | 0.00516 | 8 |

## Load limit (pF)

| output | tt_025C_1v80 max_capacitance | ss_100C_1v60 max_capacitance | ff_n40C_1v95 max_capacitance |
|---|---|---|---|
| BOUT | 0.0157 | 0.0157 | 0.0157 |
| D | 0.0157 | 0.0157 | 0.0157 |

cells.toml max_load_pf: 0.0157 pF.

## Output swing (V)

Stated in cells/cells.toml [ul_axs3_1.swing]. In brackets the same level with MP3 as pfet_01v8_hvt, for the record, from the first table of reports/swing.md (python -m ulvane.swing --run-dir build/swing --report reports/swing.md, commit 03f643c).

| corner | D highest 0 | D lowest 1 | BOUT highest 0 | BOUT lowest 1 | settled highest 0 | settled lowest 1 |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.000 (0.000) | 1.010 (1.010) | 0.704 (0.844) | 1.069 (1.069) | 0.055 | 1.524 |
| ss_100C_1v60 | 0.000 (0.000) | 0.805 (0.805) | 0.627 (0.782) | 0.864 (0.864) | 0.052 | 1.310 |
| ff_n40C_1v95 | 0.000 (0.000) | 1.160 (1.160) | 0.747 (0.874) | 1.225 (1.225) | 0.134 | 1.601 |

At every corner the Liberty's slew thresholds lie inside the stated swing: above the highest 0 and below the lowest 1 of D and BOUT.

| corner | operating voltage (V) | slew thresholds (V) | highest 0 (V) | lowest 1 (V) |
|---|---|---|---|---|
| tt_025C_1v80 | 1.8 | 0.720 and 1.008 | 0.704 | 1.010 |
| ss_100C_1v60 | 1.6 | 0.640 and 0.800 | 0.627 | 0.805 |
| ff_n40C_1v95 | 1.95 | 0.760 and 1.151 | 0.747 | 1.160 |

## Delay against load

![ul_axs3_1 delay against load](delay.svg)

Plot file: ul_axs3_1.delay.svg, stored as delay.svg beside this page. One line an arc and corner, tt_025C_1v80 and ss_100C_1v60: the arc's slower edge (the longer delay at the table's centre) against load, at the middle input slew (0.3464 ns at tt_025C_1v80, 0.3464 ns at ss_100C_1v60).

## Inputs

Written by `python -m ulvane.datasheet` from cells/cells.toml, reports/swing.md and the Liberty files below.

| corner | Liberty file | sha256 |
|---|---|---|
| tt_025C_1v80 | build/lib/ulvane_gdi__tt_025C_1v80.lib | 68c0e4595609 |
| ss_100C_1v60 | build/lib/ulvane_gdi__ss_100C_1v60.lib | f7aff63aa23b |
| ff_n40C_1v95 | build/lib/ulvane_gdi__ff_n40C_1v95.lib | 74d7ab5b7f1c |
