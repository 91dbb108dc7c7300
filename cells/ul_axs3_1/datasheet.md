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
| X | 0.001751 | 0.00175 | 0.001705 | 0.001704 | 0.001789 | 0.001789 |
| Y | 0.002752 | 0.002739 | 0.0027 | 0.002669 | 0.002807 | 0.002805 |
| BIN | 0.004199 | 0.003999 | 0.004317 | 0.004315 | 0.004057 | 0.003803 |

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
| Y to BOUT | positive_unate | 1.067 | 1.068 | 2.16 | 1.705 | 0.7738 | 0.8189 |
| BIN to BOUT | positive_unate | 0.3555 | 0.2239 | 0.5592 | 0.3096 | 0.2554 | 0.1552 |
| X to D | negative_unate | 0.6265 | 0.1756 | 1.532 | 0.4801 | 0.4127 | 0.0601 |
| Y to D | negative_unate | 0.4929 | 0.1416 | 0.9035 | 0.4082 | 0.3453 | 0.03604 |
| BIN to D | positive_unate | 0.3396 | 0.4105 | 2.045 | 0.8664 | 0.0989 | 0.2381 |

### Output slew (ns)

| arc | sense | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|---|
| Y to BOUT | positive_unate | 0.7183 | 1.736 | 0.6535 | 1.681 | 0.5634 | 1.823 |
| BIN to BOUT | positive_unate | 0.07869 | 2.074 | 0.07297 | 1.947 | 0.0858 | 2.192 |
| X to D | negative_unate | 0.5683 | 0.04067 | 0.5556 | 0.04083 | 0.3688 | 0.03844 |
| Y to D | negative_unate | 0.07179 | 0.05472 | 0.07545 | 0.05748 | 0.06561 | 0.05034 |
| BIN to D | positive_unate | 2.431 | 0.05911 | 2.162 | 0.05322 | 2.079 | 0.06664 |

### Energy per transition (internal_power, pJ)

| arc | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| Y to BOUT | 0.001498 | 0.001498 | 0.001079 | 0.001079 | 0.002227 | 0.002227 |
| BIN to BOUT | -0.000254 | -8.177e-05 | 2.443e-05 | -0.0002066 | -0.0002775 | -0.0002775 |
| X to D | 0.004026 | 0.004026 | 0.002866 | 0.002866 | 0.005891 | 0.005891 |
| Y to D | 0.001498 | 0.001498 | 0.001079 | 0.001079 | 0.002227 | 0.002227 |
| BIN to D | 0.0003606 | 0.0003606 | 0.0003841 | 0.0003841 | 0.0003428 | 0.0003428 |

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
| tt_025C_1v80 | build/lib/ulvane_gdi__tt_025C_1v80.lib | cbca0535a151 |
| ss_100C_1v60 | build/lib/ulvane_gdi__ss_100C_1v60.lib | 95b56d9a0a02 |
| ff_n40C_1v95 | build/lib/ulvane_gdi__ff_n40C_1v95.lib | 2e3e306a84c5 |
