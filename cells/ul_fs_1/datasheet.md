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
| X | 0.007203 | 0.006985 | 0.007043 | 0.006827 | 0.007332 | 0.007151 |
| Y | 0.00171 | 0.001696 | 0.001666 | 0.001635 | 0.001746 | 0.00171 |
| BIN | 0.002217 | 0.002195 | 0.002171 | 0.002132 | 0.002251 | 0.002245 |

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
| X to BOUT | negative_unate | 0.5095 | 0.1429 | 0.8722 | 0.2289 | 0.3586 | 0.1029 |
| Y to BOUT | positive_unate | 0.5779 | 0.4053 | 0.9934 | 0.6895 | 0.3981 | 0.2887 |
| BIN to BOUT | positive_unate | 0.4128 | 0.2504 | 0.6151 | 0.378 | 0.2853 | 0.1906 |
| X to D | negative_unate | 0.8036 | 0.5471 | 1.432 | 0.9776 | 0.535 | 0.3606 |
| X to D | positive_unate | 0.2485 | 0.5573 | 0.3975 | 1.014 | 0.1712 | 0.3686 |
| Y to D | negative_unate | 0.5063 | 0.6503 | 0.8481 | 1.16 | 0.3537 | 0.4295 |
| Y to D | positive_unate | 0.8744 | 0.8044 | 1.558 | 1.429 | 0.5761 | 0.5446 |
| BIN to D | negative_unate | 0.3577 | 0.6716 | 0.5591 | 1.214 | 0.258 | 0.4365 |
| BIN to D | positive_unate | 0.6773 | 0.619 | 1.081 | 1.065 | 0.4472 | 0.4264 |

### Output slew (ns)

| arc | sense | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|---|
| X to BOUT | negative_unate | 0.5376 | 0.1111 | 0.922 | 0.2002 | 0.3752 | 0.07851 |
| Y to BOUT | positive_unate | 0.5392 | 0.1303 | 0.9242 | 0.232 | 0.3764 | 0.08801 |
| BIN to BOUT | positive_unate | 0.3617 | 0.1116 | 0.5233 | 0.1969 | 0.2508 | 0.07508 |
| X to D | negative_unate | 0.119 | 0.08758 | 0.1794 | 0.1482 | 0.08246 | 0.06247 |
| X to D | positive_unate | 0.121 | 0.1112 | 0.182 | 0.1899 | 0.08313 | 0.07978 |
| Y to D | negative_unate | 0.122 | 0.1114 | 0.1856 | 0.1903 | 0.08372 | 0.08021 |
| Y to D | positive_unate | 0.1196 | 0.08751 | 0.1792 | 0.1492 | 0.08221 | 0.06203 |
| BIN to D | negative_unate | 0.1208 | 0.1109 | 0.1829 | 0.1902 | 0.08342 | 0.07982 |
| BIN to D | positive_unate | 0.12 | 0.0847 | 0.1807 | 0.145 | 0.08242 | 0.05989 |

### Energy per transition (internal_power, pJ)

| arc | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall | ff_n40C_1v95 rise | ff_n40C_1v95 fall |
|---|---|---|---|---|---|---|
| X to BOUT | 0.01031 | 0.01024 | 0.008287 | 0.008238 | 0.01178 | 0.01172 |
| Y to BOUT | 0.01693 | 0.01725 | 0.01346 | 0.01375 | 0.01969 | 0.02002 |
| BIN to BOUT | 0.0157 | 0.01556 | 0.01256 | 0.01246 | 0.01816 | 0.01801 |
| X to D | 0.01074 | 0.01146 | 0.008676 | 0.009354 | 0.01228 | 0.01302 |
| Y to D | 0.02562 | 0.02594 | 0.02035 | 0.02052 | 0.02981 | 0.03029 |
| BIN to D | 0.02553 | 0.02524 | 0.02046 | 0.02015 | 0.02952 | 0.02927 |

## Leakage (nW)

| corner | worst state | worst | mean | states |
|---|---|---|---|---|
| tt_025C_1v80 | `X&Y&BIN` | 0.01182 | 0.007941 | 8 |
| ss_100C_1v60 | `X&!Y&BIN` | 0.01994 | 0.01554 | 8 |
| ff_n40C_1v95 | `X&Y&BIN` | 0.0294 | 0.02003 | 8 |

## Load limit (pF)

| output | tt_025C_1v80 max_capacitance | ss_100C_1v60 max_capacitance | ff_n40C_1v95 max_capacitance |
|---|---|---|---|
| BOUT | 0.02287 | 0.01124 | 0.03428 |
| D | 0.05 | 0.05 | 0.05 |

cells.toml max_load_pf: 0.05 pF.

## Delay against load

![ul_fs_1 delay against load](delay.svg)

Plot file: ul_fs_1.delay.svg, stored as delay.svg beside this page. One line an arc and corner, tt_025C_1v80 and ss_100C_1v60: the arc's slower edge (the longer delay at the table's centre) against load, at the middle input slew (0.1225 ns at tt_025C_1v80, 0.1225 ns at ss_100C_1v60).

## Inputs

Written by `python -m ulvane.datasheet` from cells/cells.toml and the Liberty files below.

| corner | Liberty file | sha256 |
|---|---|---|
| tt_025C_1v80 | build/lib/ulvane__tt_025C_1v80.lib | 1f3558712283 |
| ss_100C_1v60 | build/lib/ulvane__ss_100C_1v60.lib | 18d364884070 |
| ff_n40C_1v95 | build/lib/ulvane__ff_n40C_1v95.lib | 712ab65d57e3 |
