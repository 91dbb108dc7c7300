# ul_fs_1

| item | value |
|---|---|
| style | static CMOS, mirror style |
| area | 23.7728 um2 (Liberty area) |
| library | ulvane |
| kit cells compared | sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__inv_1 |

| pin | direction | function (Liberty) |
|---|---|---|
| X | input |  |
| Y | input |  |
| BIN | input |  |
| BOUT | output | `(!X&Y) \| (!X&BIN) \| (Y&BIN)` |
| D | output | `X ^ Y ^ BIN` |

## Input capacitance (pF)

| pin | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| X | 0.007203 | 0.006985 | 0.007043 | 0.006835 | 0.007332 | 0.007097 |
| Y | 0.001795 | 0.001762 | 0.00175 | 0.001732 | 0.00183 | 0.001812 |
| BIN | 0.002183 | 0.002183 | 0.002138 | 0.002101 | 0.002217 | 0.002197 |

## Delay, slew and energy at the table's centre

Every figure below is read at this point of the corner's tables (index counted from 0). Rise and fall name the output's edge.

| corner | index point | input slew (ns) | load (pF) | slew thresholds (% of VPWR) |
|---|---|---|---|---|
| tt_025C_1v80 | (3, 3) | 0.1225 | 0.005 | 20 to 80 |
| ss_100C_1v60 | (3, 3) | 0.1225 | 0.005 | 20 to 80 |
| ff_n40C_1v95 | (3, 3) | 0.1225 | 0.005 | 20 to 80 |

### Delay (ns)

| arc | sense | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|---|
| X to BOUT | negative_unate | 0.5094 | 0.1429 | 0.8722 | 0.2289 | 0.3586 | 0.1029 |
| Y to BOUT | positive_unate | 0.5785 | 0.4066 | 0.9944 | 0.692 | 0.3984 | 0.2895 |
| BIN to BOUT | positive_unate | 0.4126 | 0.2501 | 0.6146 | 0.3773 | 0.2851 | 0.1904 |
| X to D | negative_unate | 0.8032 | 0.5467 | 1.431 | 0.9769 | 0.5348 | 0.3603 |
| X to D | positive_unate | 0.2482 | 0.5567 | 0.397 | 1.013 | 0.171 | 0.3684 |
| Y to D | negative_unate | 0.5072 | 0.6504 | 0.85 | 1.16 | 0.3543 | 0.4297 |
| Y to D | positive_unate | 0.8743 | 0.8053 | 1.558 | 1.431 | 0.5762 | 0.5451 |
| BIN to D | negative_unate | 0.3569 | 0.6705 | 0.5576 | 1.212 | 0.2575 | 0.4358 |
| BIN to D | positive_unate | 0.6768 | 0.6185 | 1.08 | 1.064 | 0.4469 | 0.426 |

### Output slew (ns)

| arc | sense | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|---|
| X to BOUT | negative_unate | 0.5375 | 0.1111 | 0.922 | 0.2002 | 0.3752 | 0.07851 |
| Y to BOUT | positive_unate | 0.5393 | 0.1306 | 0.9243 | 0.2319 | 0.3764 | 0.08807 |
| BIN to BOUT | positive_unate | 0.3617 | 0.1116 | 0.5233 | 0.1968 | 0.2509 | 0.07498 |
| X to D | negative_unate | 0.1192 | 0.08743 | 0.1789 | 0.1483 | 0.08219 | 0.06238 |
| X to D | positive_unate | 0.1204 | 0.111 | 0.1821 | 0.1896 | 0.083 | 0.0797 |
| Y to D | negative_unate | 0.1216 | 0.1116 | 0.1847 | 0.19 | 0.08368 | 0.08011 |
| Y to D | positive_unate | 0.1188 | 0.08747 | 0.1788 | 0.1488 | 0.08211 | 0.06202 |
| BIN to D | negative_unate | 0.121 | 0.111 | 0.1823 | 0.1899 | 0.08322 | 0.07973 |
| BIN to D | positive_unate | 0.1194 | 0.08454 | 0.1799 | 0.1446 | 0.08222 | 0.05979 |

### Energy per transition (internal_power, pJ)

| arc | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| X to BOUT | 0.01029 | 0.01022 | 0.008272 | 0.00822 | 0.01176 | 0.0117 |
| Y to BOUT | 0.01694 | 0.01726 | 0.01347 | 0.01376 | 0.0197 | 0.02003 |
| BIN to BOUT | 0.01566 | 0.01552 | 0.01253 | 0.01242 | 0.01812 | 0.01797 |
| X to D | 0.0107 | 0.01143 | 0.00864 | 0.009322 | 0.01226 | 0.01298 |
| Y to D | 0.02565 | 0.02597 | 0.02037 | 0.02054 | 0.02984 | 0.03032 |
| BIN to D | 0.02543 | 0.02514 | 0.02036 | 0.02006 | 0.02941 | 0.02916 |

## Leakage (nW)

| corner | worst state | worst | mean | states |
|---|---|---|---|---|
| tt_025C_1v80 | `X&Y&BIN` | 0.01183 | 0.007942 | 8 |
| ss_100C_1v60 | `X&!Y&BIN` | 0.01976 | 0.01537 | 8 |
| ff_n40C_1v95 | `X&Y&BIN` | 0.0294 | 0.02003 | 8 |

## Load limit (pF)

| output | tt_025C_1v80 max_capacitance | ss_100C_1v60 max_capacitance | ff_n40C_1v95 max_capacitance |
|---|---|---|---|
| BOUT | 0.02288 | 0.01123 | 0.03428 |
| D | 0.05 | 0.05 | 0.05 |

cells.toml max_load_pf: 0.05 pF.

## Delay against load

![ul_fs_1 delay against load](delay.svg)

Plot file: ul_fs_1.delay.svg, stored as delay.svg beside this page. One line an arc and corner, tt_025C_1v80 and ss_100C_1v60: the arc's slower edge (the longer delay at the table's centre) against load, at the middle input slew (0.1225 ns at tt_025C_1v80, 0.1225 ns at ss_100C_1v60).

## Inputs

Written by `python -m ulvane.datasheet` from cells/cells.toml and the Liberty files below.

| corner | Liberty file | sha256 |
|---|---|---|
| tt_025C_1v80 | build/lib/ulvane__tt_025C_1v80.lib | 5bc14b2ca4d9 |
| ss_100C_1v60 | build/lib/ulvane__ss_100C_1v60.lib | d3e254e5ae4c |
| ff_n40C_1v95 | build/lib/ulvane__ff_n40C_1v95.lib | 24b89aba7807 |
