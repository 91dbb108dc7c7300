# ul_axs3_1: borrow from idle through chains of cells

From the idle vector (Y = 0, BIN of bit 0 = 1, remainder 0) every borrow sits at a full 1. With divisor 0, BIN of
bit 0 falls and the weak 0 must pass every approximate bit's pass pFET (MP3, pfet_01v8, W 0.65 um) within the
first clock period.

Bench: benches/probe_idle_borrow.sp, four chains of N = 1 to 4 extracted ul_axs3_1 cells, BOUT of bit k on BIN of
bit k+1, X = Y = 0 on every cell. BIN of bit 0 comes from a kit sky130_fd_sc_hd__inv_1 whose input rises at
1.00 ns (50 ps edge). The last BOUT drives one kit inv_1, standing in for ul_fs_1's BIN input, which is not built.
2 fF on each D and on the receiver's output. gmin 1e-15, one thread, 100 ns transient.

Run at commit ad195f7 on the netlist of `signoff extract signoff/ulvane.toml ul_axs3_1` (sha256 2772d28dc954),
for each corner (tt 25 1.8, ss 100 1.6, ff -40 1.95):

    sed "s|@PDK_ROOT@|$PDK_ROOT|;s|@NETLIST@|$PWD/build/extracted/ul_axs3_1.spice|" benches/probe_idle_borrow.sp \
      | sed "s/@CORNER@/tt/;s/@TEMP@/25/;s/@VDD@/1.8/" > probe.sp && ngspice -b probe.sp

The same figures came from the same deck and netlist at commit 76622f8.

Times are from the driver's input edge at 1.00 ns. "Crossing" is the last BOUT falling through the receiving
inverter's switching point; "receiver" is that inverter's output rising through VDD/2.

| corner | inv_1 switching point | N | last BOUT at 10 ns | crossing | receiver | last BOUT at 100 ns |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.797 V | 1 | 0.626 V | 0.57 ns | 1.00 ns | 0.491 V |
| tt_025C_1v80 | 0.797 V | 2 | 0.720 V | 2.58 ns | 3.24 ns | 0.562 V |
| tt_025C_1v80 | 0.797 V | 3 | 0.766 V | 5.50 ns | 6.46 ns | 0.607 V |
| tt_025C_1v80 | 0.797 V | 4 | 0.794 V | 9.36 ns | 10.69 ns | 0.641 V |
| ss_100C_1v60 | 0.733 V | 1 | 0.527 V | 0.53 ns | 1.23 ns | 0.371 V |
| ss_100C_1v60 | 0.733 V | 2 | 0.614 V | 1.89 ns | 2.90 ns | 0.439 V |
| ss_100C_1v60 | 0.733 V | 3 | 0.675 V | 4.14 ns | 5.29 ns | 0.485 V |
| ss_100C_1v60 | 0.733 V | 4 | 0.712 V | 7.13 ns | 8.40 ns | 0.521 V |
| ff_n40C_1v95 | 0.841 V | 1 | 0.690 V | 0.47 ns | 0.71 ns | 0.581 V |
| ff_n40C_1v95 | 0.841 V | 2 | 0.791 V | 3.18 ns | 4.17 ns | 0.669 V |
| ff_n40C_1v95 | 0.841 V | 3 | 0.826 V | 7.23 ns | 9.22 ns | 0.712 V |
| ff_n40C_1v95 | 0.841 V | 4 | 0.853 V | 12.61 ns | 15.88 ns | 0.740 V |

The same command at commit ad6c7a0, on the netlist of the cell as redrawn with its pins on the hd tracks (sha256
3dbe31eaa44f). The first netlist, extracted again from commit 021b4a6, gave the table above once more to the last
digit. Every crossing and receiver time moved by at most 0.04 ns:

| corner | inv_1 switching point | N | last BOUT at 10 ns | crossing | receiver | last BOUT at 100 ns |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.797 V | 1 | 0.626 V | 0.57 ns | 1.01 ns | 0.492 V |
| tt_025C_1v80 | 0.797 V | 2 | 0.720 V | 2.58 ns | 3.24 ns | 0.562 V |
| tt_025C_1v80 | 0.797 V | 3 | 0.765 V | 5.50 ns | 6.45 ns | 0.607 V |
| tt_025C_1v80 | 0.797 V | 4 | 0.793 V | 9.33 ns | 10.66 ns | 0.641 V |
| ss_100C_1v60 | 0.733 V | 1 | 0.527 V | 0.54 ns | 1.24 ns | 0.372 V |
| ss_100C_1v60 | 0.733 V | 2 | 0.614 V | 1.89 ns | 2.91 ns | 0.439 V |
| ss_100C_1v60 | 0.733 V | 3 | 0.675 V | 4.13 ns | 5.28 ns | 0.485 V |
| ss_100C_1v60 | 0.733 V | 4 | 0.712 V | 7.11 ns | 8.37 ns | 0.521 V |
| ff_n40C_1v95 | 0.841 V | 1 | 0.691 V | 0.47 ns | 0.71 ns | 0.582 V |
| ff_n40C_1v95 | 0.841 V | 2 | 0.791 V | 3.19 ns | 4.18 ns | 0.670 V |
| ff_n40C_1v95 | 0.841 V | 3 | 0.826 V | 7.23 ns | 9.22 ns | 0.712 V |
| ff_n40C_1v95 | 0.841 V | 4 | 0.852 V | 12.58 ns | 15.84 ns | 0.740 V |

With four approximate bits the receiver alone switches after 10 ns at tt_025C_1v80 and ff_n40C_1v95, before any
ul_fs_1 ripple or restore mux. With three bits little of a 10 ns period is left. ff_n40C_1v95, not ss, is the
slowest corner here. After 100 ns the borrow is still a weak 0.

The case stays open in signoff/pending (library:bench:datapath) until the datapath bench starts every operand pair
from the idle vector with divisor 0 for each number of approximate bits, and the borrow margin row judges it.
