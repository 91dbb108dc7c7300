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
| X | 0.001748 | 0.001745 | 0.001701 | 0.001536 | 0.001787 | 0.001668 |
| Y | 0.002758 | 0.002805 | 0.002704 | 0.002625 | 0.002819 | 0.002786 |
| BIN | 0.004149 | 0.003557 | 0.004265 | 0.003931 | 0.003957 | 0.00359 |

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
| Y to BOUT | positive_unate | 1.067 | 1.058 | 2.157 | 1.658 | 0.7738 | 0.8165 |
| BIN to BOUT | positive_unate | 0.3482 | 0.2274 | 0.5456 | 0.3338 | 0.2445 | 0.1582 |
| X to D | negative_unate | 0.6261 | 0.1475 | 1.529 | 0.4578 | 0.4127 | 0.03278 |
| Y to D | negative_unate | 0.4926 | 0.1413 | 0.9018 | 0.4066 | 0.3453 | 0.03588 |
| BIN to D | positive_unate | 0.3325 | 0.2507 | 1.933 | 0.5378 | 0.102 | 0.1404 |

### Output slew (ns)

| arc | sense | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|---|
| Y to BOUT | positive_unate | 0.7132 | 1.737 | 0.6507 | 1.663 | 0.5494 | 1.792 |
| BIN to BOUT | positive_unate | 0.0826 | 2.029 | 0.07731 | 1.874 | 0.09334 | 2.13 |
| X to D | negative_unate | 0.5669 | 0.04599 | 0.5539 | 0.04325 | 0.3675 | 0.04579 |
| Y to D | negative_unate | 0.07182 | 0.0548 | 0.0757 | 0.05768 | 0.06559 | 0.05045 |
| BIN to D | positive_unate | 2.386 | 0.1523 | 2.034 | 0.1452 | 2.016 | 0.1628 |

### Energy per transition (internal_power, pJ)

| arc | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| Y to BOUT | 0.001373 | 0.001373 | 0.0009709 | 0.0009709 | 0.0003905 | 0.0003905 |
| BIN to BOUT | -0.0001914 | -0.0001914 | -0.0001478 | -0.0001478 | -0.0001886 | -0.0001886 |
| X to D | 0.004006 | 0.004006 | 0.002868 | 0.002868 | 0.005855 | 0.005855 |
| Y to D | 0.001373 | 0.001373 | 0.0009709 | 0.0009709 | 0.002071 | 0.002071 |
| BIN to D | -5.818e-07 | -5.818e-07 | -4.86e-06 | -4.86e-06 | 2.261e-07 | 2.261e-07 |

## Leakage (nW)

| corner | worst state | worst | mean | states |
|---|---|---|---|---|
| tt_025C_1v80 | `X&Y&!BIN` | 0.01038 | 0.002128 | 8 |
| ss_100C_1v60 | `X&Y&!BIN` | 0.01137 | 0.008328 | 8 |
| ff_n40C_1v95 | `X&Y&!BIN` | 0.02521 | 0.005161 | 8 |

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
| tt_025C_1v80 | build/lib/ulvane_gdi__tt_025C_1v80.lib | 53647ea213d5 |
| ss_100C_1v60 | build/lib/ulvane_gdi__ss_100C_1v60.lib | 8363d2a0ce0a |
| ff_n40C_1v95 | build/lib/ulvane_gdi__ff_n40C_1v95.lib | 4c6dc537f3f4 |
