# ul_case_1: output swing

Command: `python -m ulvane.swing --run-dir build/swing --report reports/swing.md`. Commit: 0123abc.
A test case for python -m ulvane.datasheet: fictitious levels, in the layout of reports/swing.md.

At 10 ns after the edge (V); the transition that gave each level in brackets:

| corner | MP3 | D highest 0 | D lowest 1 | BOUT highest 0 | BOUT lowest 1 | inv_1 switching point |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | pfet_01v8 | 0.000 (B rise, A=1) | 1.100 (A fall, B=0) | 0.700 (B fall, A=0) | 1.200 (B rise, A=0) | 0.797 |
| tt_025C_1v80 | pfet_01v8_hvt | 0.000 (B rise, A=1) | 1.100 (A fall, B=0) | 0.800 (B fall, A=0) | 1.200 (B rise, A=0) | 0.797 |
| ss_100C_1v60 | pfet_01v8 | 0.000 (B rise, A=1) | 1.000 (A fall, B=0) | 0.600 (B fall, A=0) | 1.050 (B rise, A=0) | 0.733 |
| ss_100C_1v60 | pfet_01v8_hvt | 0.000 (B rise, A=1) | 1.000 (A fall, B=0) | 0.700 (B fall, A=0) | 1.040 (B rise, A=0) | 0.733 |
| ff_n40C_1v95 | pfet_01v8 | 0.000 (B rise, A=1) | 1.200 (A fall, B=0) | 0.750 (B fall, A=0) | 1.300 (B rise, A=0) | 0.840 |
| ff_n40C_1v95 | pfet_01v8_hvt | 0.010 (B rise, A=1) | 1.200 (A fall, B=0) | 0.850 (B fall, A=0) | 1.300 (B rise, A=0) | 0.840 |

Settled: a second table, which the datasheet does not read.

| corner | MP3 | D highest 0 | D lowest 1 | BOUT highest 0 | BOUT lowest 1 |
|---|---|---|---|---|---|
| tt_025C_1v80 | pfet_01v8_hvt | 0.500 | 1.500 | 0.500 | 1.500 |
| ss_100C_1v60 | pfet_01v8_hvt | 0.500 | 1.500 | 0.500 | 1.500 |
| ff_n40C_1v95 | pfet_01v8_hvt | 0.500 | 1.500 | 0.500 | 1.500 |
