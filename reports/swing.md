# ul_axs3_1: output swing

Command: `python -m ulvane.swing --run-dir build/swing --report reports/swing.md`. Commit: 03f643c.
Netlist: build/extracted/ul_axs3_1.spice (sha256 3dbe31eaa44f).
Bench: benches/swing.sp, ngspice -b, one session per corner and MP3 model, set num_threads=1, gmin 1e-15, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice with the corner's section.
Load 0.0157 pF on D and on BOUT (cells.toml max_load_pf). Inputs: ideal sources, 50 ps linear edges from 1.00 ns; each copy starts at its first state's operating point; levels read at 11.00 ns, 10 ns after the edge starts. 24 single-input transitions (8 states x 3 inputs).
MP3 (the OR's pass pFET) as sky130_fd_pr__pfet_01v8 is the design; as pfet_01v8_hvt it is for the record.
inv_1 switching point: sky130_fd_sc_hd__inv_1, DC sweep of its input in 1 mV steps, where output = input.

At 10 ns after the edge (V); the transition that gave each level in brackets:

| corner | MP3 | D highest 0 | D lowest 1 | BOUT highest 0 | BOUT lowest 1 | inv_1 switching point |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | pfet_01v8 | 0.000 (Y rise, X=1 BIN=0) | 1.010 (BIN rise, X=1 Y=1) | 0.704 (BIN fall, X=0 Y=0) | 1.069 (Y rise, X=1 BIN=0) | 0.797 |
| tt_025C_1v80 | pfet_01v8_hvt | 0.000 (Y rise, X=1 BIN=0) | 1.010 (BIN rise, X=1 Y=1) | 0.844 (BIN fall, X=0 Y=0) | 1.069 (Y rise, X=1 BIN=0) | 0.797 |
| ss_100C_1v60 | pfet_01v8 | 0.000 (Y rise, X=1 BIN=0) | 0.805 (BIN rise, X=1 Y=1) | 0.627 (BIN fall, X=0 Y=0) | 0.864 (Y rise, X=1 BIN=0) | 0.733 |
| ss_100C_1v60 | pfet_01v8_hvt | 0.000 (Y rise, X=1 BIN=0) | 0.805 (BIN rise, X=1 Y=1) | 0.782 (BIN fall, X=0 Y=0) | 0.864 (Y rise, X=1 BIN=0) | 0.733 |
| ff_n40C_1v95 | pfet_01v8 | 0.000 (Y rise, X=1 BIN=0) | 1.160 (BIN rise, X=1 Y=1) | 0.747 (BIN fall, X=0 Y=0) | 1.225 (Y rise, X=1 BIN=0) | 0.840 |
| ff_n40C_1v95 | pfet_01v8_hvt | 0.000 (Y rise, X=1 BIN=0) | 1.160 (BIN rise, X=1 Y=1) | 0.874 (BIN fall, X=1 Y=0) | 1.225 (Y rise, X=1 BIN=0) | 0.840 |

Settled: operating point (.op) of the 8 held input states (V), the state that gave the worst in brackets:

| corner | MP3 | D highest 0 | D lowest 1 | BOUT highest 0 | BOUT lowest 1 | worst 0 | worst 1 |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | pfet_01v8 | 0.000 | 1.547 | 0.055 | 1.524 | 0.055 (BOUT, X=1 Y=0 BIN=0) | 1.524 (BOUT, X=0 Y=1 BIN=0) |
| tt_025C_1v80 | pfet_01v8_hvt | 0.000 | 1.547 | 0.264 | 1.579 | 0.264 (BOUT, X=0 Y=0 BIN=0) | 1.547 (D, X=1 Y=1 BIN=1) |
| ss_100C_1v60 | pfet_01v8 | 0.000 | 1.514 | 0.052 | 1.310 | 0.052 (BOUT, X=0 Y=0 BIN=0) | 1.310 (BOUT, X=0 Y=1 BIN=0) |
| ss_100C_1v60 | pfet_01v8_hvt | 0.000 | 1.514 | 0.287 | 1.539 | 0.287 (BOUT, X=0 Y=0 BIN=0) | 1.514 (D, X=1 Y=1 BIN=1) |
| ff_n40C_1v95 | pfet_01v8 | 0.000 | 1.601 | 0.134 | 1.647 | 0.134 (BOUT, X=0 Y=0 BIN=0) | 1.601 (D, X=1 Y=1 BIN=1) |
| ff_n40C_1v95 | pfet_01v8_hvt | 0.000 | 1.601 | 0.378 | 1.648 | 0.378 (BOUT, X=0 Y=0 BIN=0) | 1.601 (D, X=1 Y=1 BIN=1) |

| corner | MP3 | run folder | ngspice time (s) |
|---|---|---|---|
| tt_025C_1v80 | pfet_01v8 | build/swing/tt_025C_1v80/pfet_01v8 | 95.7 |
| tt_025C_1v80 | pfet_01v8_hvt | build/swing/tt_025C_1v80/pfet_01v8_hvt | 91.8 |
| ss_100C_1v60 | pfet_01v8 | build/swing/ss_100C_1v60/pfet_01v8 | 87.8 |
| ss_100C_1v60 | pfet_01v8_hvt | build/swing/ss_100C_1v60/pfet_01v8_hvt | 83.2 |
| ff_n40C_1v95 | pfet_01v8 | build/swing/ff_n40C_1v95/pfet_01v8 | 95.6 |
| ff_n40C_1v95 | pfet_01v8_hvt | build/swing/ff_n40C_1v95/pfet_01v8_hvt | 117.4 |

## For cells.toml

```toml
# ul_axs3_1 swing, from python -m ulvane.swing --run-dir build/swing --report reports/swing.md, commit 03f643c, netlist build/extracted/ul_axs3_1.spice

[ul_axs3_1.swing.tt_025C_1v80]
d_hi0_v = 0.000
d_lo1_v = 1.010
bout_hi0_v = 0.704
bout_lo1_v = 1.069
settled_hi0_v = 0.055
settled_lo1_v = 1.524

[ul_axs3_1.swing.ss_100C_1v60]
d_hi0_v = 0.000
d_lo1_v = 0.805
bout_hi0_v = 0.627
bout_lo1_v = 0.864
settled_hi0_v = 0.052
settled_lo1_v = 1.310

[ul_axs3_1.swing.ff_n40C_1v95]
d_hi0_v = 0.000
d_lo1_v = 1.160
bout_hi0_v = 0.747
bout_lo1_v = 1.225
settled_hi0_v = 0.134
settled_lo1_v = 1.601
```

## ul_fs_1: BIN switching point

Command: `python -m ulvane.binpoint --run-dir build/binpoint --report reports/swing.md`. Commit: 81633f2.
Netlist: build/extracted/ul_fs_1.spice (sha256 9a53b08de964).
Bench: benches/bin_switch.sp, ngspice -b, one run per corner, set num_threads=1, gmin 1e-15, ngbehavior hsa, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice with the corner's section.
Four copies of ul_fs_1 with X Y at 00, 01, 10 and 11, no load; BIN swept by DC from 0 to VDD in 1 mV steps. A switching point is the BIN voltage where D of a copy crosses VDD/2, or BOUT of a copy with X = Y (BOUT = BIN there); each output crosses once. The window is ul_axs3_1's stated BOUT swing 10 ns after the edge (cells.toml [ul_axs3_1.swing]).
Margin below is the lowest switching point less the highest 0; margin above is the lowest 1 less the highest switching point. A corner is inside when both are above 0.

| corner | window (highest 0 .. lowest 1) | lowest switching point (copy, output) | highest switching point (copy, output) | margin below | margin above | verdict |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.704 .. 1.069 | 0.809 (X=0 Y=0, D) | 0.810 (X=0 Y=1, D) | 0.106 | 0.259 | inside |
| ss_100C_1v60 | 0.627 .. 0.864 | 0.761 (X=0 Y=0, BOUT) | 0.762 (X=0 Y=1, D) | 0.134 | 0.102 | inside |
| ff_n40C_1v95 | 0.747 .. 1.225 | 0.847 (X=0 Y=0, D) | 0.847 (X=0 Y=0, BOUT) | 0.100 | 0.378 | inside |

All figures in V.

No miss.

| corner | run folder | ngspice time (s) |
|---|---|---|
| tt_025C_1v80 | build/binpoint/tt_025C_1v80 | 45.2 |
| ss_100C_1v60 | build/binpoint/ss_100C_1v60 | 32.9 |
| ff_n40C_1v95 | build/binpoint/ff_n40C_1v95 | 48.0 |
