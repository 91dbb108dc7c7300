ulvane library reference
========================

ulvane is a library of SKY130 standard cells (sky130A, unithd site) for the critical path of an 8-bit iterative
restoring divider that sits idle most of the time with its state held. Sleep leakage comes first, then area,
delay and energy. The cells abut sky130_fd_sc_hd, use its tap and fill cells, and are compared after extraction
with their nearest kit cells.

Template
--------

Every cell is drawn by Magic 8.3 in batch from cells/CELL/layout.tcl, which calls the procedures of
cells/template.tcl. The template fixes the frame so that any kit cell abuts on either side, in either flip.

======================  ==============================================================
item                    value
======================  ==============================================================
height                  2.72 um
width                   a whole number of unithd sites of 0.46 um
origin                  lower left, at 0 0
symmetry, class         SYMMETRY X Y, CLASS CORE, SITE unithd
bounding box            ``string FIXED_BBOX 0 0 W 544`` in Magic's 5 nm units
grid                    5 nm; the template refuses any size off it
======================  ==============================================================

FIXED_BBOX keeps the well and rail overhang out of the LEF: without it Magic's ``lef write`` puts them into
SIZE and ORIGIN, and a placer would set the cell too wide.

Layers
~~~~~~

The wells and implants sit at the heights of the kit's own cells, so that a neighbour's layers join with no
notch. W is the cell's width; all values in um.

=================================  ===================  =====================================
layer                              x                    y
=================================  ===================  =====================================
nwell (64/20)                      -0.19 .. W + 0.19    1.305 .. 2.91
psdm (94/20)                       0 .. W               1.355 .. 2.91
nsdm (93/44)                       0 .. W               -0.19 .. 1.015
hvtp (78/44)                       0 .. W               1.25 .. 2.72
areaid.standardc (81/4)            0 .. W               0 .. 2.72
li1 rails (67/20)                  0 .. W               -0.085 .. 0.085 and 2.635 .. 2.805
met1 rails (68/20)                 0 .. W               -0.24 .. 0.24 and 2.48 .. 2.96
diffusion rows, typical            inside the cell      n 0.235 .. 0.885, p 1.485 .. 2.485
=================================  ===================  =====================================

pwell is not drawn, and no cell holds a tap: the kit's tapvpwrvgnd_1 ties the wells in the row. The implants
are written as Magic mask hints, which ``gds write`` adds to what Magic generates.

A standard-Vt pFET (GDI cells, rule 2) sits in a cut of the hvtp band. The band keeps its full extent at both
sides of the cell and along the top edge, and every strip and every gap left by a cut is at least 0.38 um
(hvtp.1, hvtp.2); the template refuses a cut that breaks this.

Rails and pins
~~~~~~~~~~~~~~

=====  ======  ===============================================  =========
pin    layer   shape                                            use
=====  ======  ===============================================  =========
VGND   met1    0.48 um wide, centred on y = 0, full width        ground
VPWR   met1    0.48 um wide, centred on y = 2.72, full width     power
VNB    pwell   label under VGND's first mcon                     ground
VPB    nwell   label under VPWR's first mcon                     power
=====  ======  ===============================================  =========

The met1 rails lie over li1 rails, joined by mcon on the 0.46 um pitch (x = 0.145 + 0.46 k). Supply pins are
ports of shape abutment.

Signal pins are on li1. Each holds at least one contact site, where a router lands the kit's L1M1 via with no
further shape:

===================  =========================================================================================
part of the site     requirement
===================  =========================================================================================
crossing             an hd li1 track, x = 0.23 + 0.46 k, and an hd met1 track, y = 0.17 + 0.34 j, j from 1 to 6
mcon                 0.17 um square centred on the crossing, inside the pin's li1 (the kit's li1 enclosure of
                     mcon is 0)
met1 pad             0.29 x 0.23 um, turned or not, at least 0.14 um from any met1 of another net, rails and
                     obstructions included, measured corner to corner as a distance
===================  =========================================================================================

Rows y = 0.17 and 2.55 hold no site, since a pad there would touch a rail. Covering a crossing is not enough: a
0.17 um strip at x 0.175 to 0.345 covers x = 0.23, but a contact centred there reaches 0.145. ``ul::pin`` in
cells/template.tcl draws a pin's li1 pad and refuses, before anything is drawn, a pad that holds no mcon on a
crossing. ``make pins`` lists each signal pin's sites in the committed LEFs, and tests/test_pins.py fails a pin
none of whose sites has a clear met1 pad.

Only li1 and met1 are used inside a cell. Inner wires keep off the cell's sides. Inner met1 is an obstruction in
the LEF, kept off the met1 pads of the pins' sites where the cell allows. Where a pin's own net runs on inner
met1, Magic's ``lef write`` puts that met1 into the pin, where a router reaches it directly: ul_dfrsbq_1's CLK,
SET_B and RESET_B are so.

Contact sites of each signal pin, from ``make pins`` at commit 81633f2. "sites" counts the crossings that hold an
mcon inside the pin's li1, "clear" those whose met1 pad is also clear. No cell changed its width or its devices
when the pins were redrawn onto the tracks.

===========  =======  =====  =====
cell         pin      sites  clear
===========  =======  =====  =====
ul_dfrsbq_1  CLK      3      3
ul_dfrsbq_1  D        6      4
ul_dfrsbq_1  RESET_B  3      2
ul_dfrsbq_1  SET_B    4      4
ul_dfrsbq_1  Q        6      6
ul_fs_1      X        3      2
ul_fs_1      Y        2      2
ul_fs_1      BIN      1      1
ul_fs_1      BOUT     2      2
ul_fs_1      D        2      2
ul_axs3_1    X        2      2
ul_axs3_1    Y        3      3
ul_axs3_1    BIN      3      3
ul_axs3_1    BOUT     5      5
ul_axs3_1    D        6      5
ul_tgmux2_1  A0       6      5
ul_tgmux2_1  A1       2      2
ul_tgmux2_1  S        4      4
ul_tgmux2_1  X        3      3
===========  =======  =====  =====

The same reading of the kit's LEF at that commit, ``python -m ulvane.pins $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef``,
finds a clear site on 1547 of its 1765 signal pins. The others are met1 pins on a met1 track, such as fa_1's A
and B, or li1 pads off the tracks, such as inv_1's A and mux2_1's A0. The command exits 1 there, since those pins
hold no site.

Port order follows the kit: inputs, then VGND VNB VPB VPWR, then outputs. The CDL's .subckt line, the layout's
port numbers and the LEF pins all follow the order in cells/cells.toml.

Devices
~~~~~~~

Every pFET is pfet_01v8_hvt but a GDI pass pFET (GDI cells, rule 2). nFETs are nfet_01v8, or
special_nfet_01v8 where the flop draws them 0.36 um wide for leakage. A device whose size has no model in the kit
is refused by the template before anything is drawn, with the device named:

=======================  ==========================  ===========================================
model                    W (um)                      L (um)
=======================  ==========================  ===========================================
nfet_01v8                0.42 and over               0.15 and over
special_nfet_01v8        0.36 to 0.42, 0.42 not       0.15 to 0.175
                         included
pfet_01v8                0.42 and over               0.15 and over
pfet_01v8_hvt            0.42 and over               0.15 and over, but not 0.5
=======================  ==========================  ===========================================

Below the least W of the table Magic extracts sky130_fd_pr__special_nfet_01v8 for an nFET, so such a device is
drawn and named special_nfet_01v8 in the schematic (``model=special_nfet_01v8`` on the kit's nfet_01v8 symbol).
A pfet_01v8_hvt that narrow would extract as special_pfet_01v8_hvt, which has no model. pfet_01v8_hvt at
L 0.5 um stops ngspice at ss with a BSIM4 parameter check. special_nfet_01v8's model reaches L 0.18 um, but
ngspice under the kit's own setting (``set ngbehavior=hsa`` in the kit's spinit, which signoff uses) finds no
model at that edge and stops, so 0.175 um is the longest drawn.

A longer L is chosen for leakage from measured off currents, never assumed. Off current per device, in pA, from
one-device operating points (drain at the other rail from gate and source, gmin 1e-15, ngbehavior hsa), run with
ngspice 45 on the kit's models at this change:

================================  ============  ============  =============
device W / L (um)                 tt, 25 C      ff, 25 C      ff, 125 C
================================  ============  ============  =============
special_nfet_01v8 0.36 / 0.15     0.052         3.1           325
special_nfet_01v8 0.36 / 0.175    0.014         0.12          23
nfet_01v8 0.42 / 0.15             0.042         0.42          72
nfet_01v8 0.42 / 0.175            0.016         0.18          33
pfet_01v8_hvt 0.42 / 0.15         2.3           4.9           182
pfet_01v8_hvt 0.42 / 0.35         1.15          2.6           3.2
pfet_01v8_hvt 1.0 / 0.15          1.5           5.1           908
pfet_01v8_hvt 1.0 / 0.3           0.063         0.14          0.54
================================  ============  ============  =============

The wider pFETs leak less than the narrow ones at the same L in these models (each W falls in a bin of its own);
the flop does not rely on that and draws its inner pFETs at the least W, 0.42 um.

These operating points have no drain or source area. At 125 C junction leakage, which grows with the diffusion,
outweighs the channel's off current, so the table does not rank sizes for the 125 C points: with the drawn
diffusion pfet_01v8_hvt W 0.84 / L 0.3 leaks more than W 0.42 / L 0.35 at every 125 C point (design review, M5).

Cells
-----

==============  ==========================================  =========  =====  ===========  =================
cell            function                                    built      sites  area (um2)   nearest kit cell
==============  ==========================================  =========  =====  ===========  =================
ul_axs3_1       D = !X | !Y | BIN, BOUT = Y | BIN           yes        8      10.01        fa_1 + inv_1
ul_tgmux2_1     X = S ? A1 : A0                             yes        6      7.51         mux2_1
ul_fs_1         D = X ^ Y ^ BIN,                            yes        19     23.77        fa_1 + inv_1
                BOUT = !X&Y | !X&BIN | Y&BIN
ul_dfrsbq_1     rising-edge D flop, async SET_B and         yes        27     33.78        dfbbp_1
                RESET_B, both low gives Q = 1
ul_dfrsbp_1     as ul_dfrsbq_1, with Q_N                    no                             dfbbp_1
ul_dfrsbq_2     as ul_dfrsbq_1, double drive                no                             dfbbp_1
ul_dfrq_1       D flop, async RESET_B only                  no                             dfrtp_1
ul_axs1_1       D = X ^ Y ^ BIN, BOUT = Y | BIN (GDI)       no                             fa_1 + inv_1
ul_axs2_1       D = X | !Y | BIN, BOUT = !X | BIN | Y       no                             fa_1 + inv_1
                (GDI)
ul_fs_2         as ul_fs_1, double drive                    no                             fa_2 + inv_1
==============  ==========================================  =========  =====  ===========  =================

Areas are signoff's ``CELL.area_um2`` from ``signoff run signoff/ulvane.toml`` at commit 477e8a4. The kit
references, from the kit's LEF: fa_1 + inv_1 23.77 um2, mux2_1 11.26 um2, dfbbp_1 32.53 um2. Each cell's area
must stay at or below that of the kit cells it stands in for.

The "fa_1 + inv_1" reference is inv_1 on X driving fa_1's A, Y on B and BIN on CIN. COUT is then BOUT exactly and
SUM is !D.

ul_tgmux2_1's output is not buffered: X passes the level of the selected input through a transmission gate, so
its delay from A0, A1 and S depends on what drives A0 and A1. Its tables are made with a stated driver there
(Characterisation, Driven pins).

cells/cells.toml holds the same table in full, one TOML table a cell. Every use of it checks it first and stops,
naming the cell and the key, on a garbled entry.

=============  ==========================================================================================
key            value
=============  ==========================================================================================
ports          the kit's order: inputs, then VGND VNB VPB VPWR, then outputs
function       one Boolean expression an output, in Liberty syntax (``! & | ^``), inputs by name
style          how the cell is built
kit            the nearest kit cell or cells, for comparison after extraction
drive          1 or 2, as the name's suffix
built          true once the cell has a schematic, CDL, layout and LEF
sites          width in unithd sites, built cells only
max_load_pf    the largest load characterised at the output in pF, GDI and pass-gate cells only
devices        the transistors of a built cell: name, model, W and L in um, equal to the schematic's
swing          a GDI cell's stated swing per corner in V, equal to reports/swing.md
=============  ==========================================================================================

Views
-----

===========  ================================================================  =========  ==============================
view         source or generator                                               committed  checked by
===========  ================================================================  =========  ==============================
schematic    cells/CELL/CELL.sch and .sym, xschem 3.4 with the kit's symbols   yes        lvs
CDL          xschem in batch, cleaned by ``python -m ulvane.cdl``              yes        lvs, rebuilt
layout       cells/CELL/layout.tcl, Magic 8.3 -> cells/CELL/CELL.mag           yes        drc, abutment, lvs, original
GDS          Magic ``gds write`` from the .mag, into build/gds/                no         drc, abutment
LEF          Magic ``lef write`` from the .mag                                 yes        lef, rebuilt
Liberty      ``python -m ulvane.characterise`` and ``ulvane.liberty``, in       yes        liberty, arcs, rebuilt
             lib/ (Characterisation)
Verilog      ``python -m ulvane.verilog`` from the tt_025C_1v80 Liberty,       yes        logic, liberty, rebuilt
             cells/CELL/CELL.v
datasheet    ``python -m ulvane.datasheet`` from the Liberty, cells.toml and   yes        read with the cell
             reports/swing.md, cells/CELL/datasheet.md and delay.svg
===========  ================================================================  =========  ==============================

The schematic is the source of truth. The CDL is exported with
``xschem -n -s -q -x -o DIR --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory'`` and the kit's
xschemrc, under a private HOME whose .xschem folder is made first. The cleaner drops xschem's ``sch_path``
comment, which holds an absolute path, and refuses a commented top-level ``**.subckt``.

``make views`` rebuilds every view into build/views/, and ``make lib`` characterises the cells into build/lib/ and
writes the Verilog and the datasheets into build/views/. signoff's rebuilt check compares them with the committed
ones, Liberty figures within 1 % or 0.5 ps. ``make commit-views`` copies them over after a deliberate change. A
committed Liberty is never edited by hand.

GDI cells
---------

Bodies stay on the rails: nFET body VNB, pFET body VPB. A pFET passing a 0 stalls near its threshold and an
nFET passing a 1 near VDD less its threshold, both raised by body effect, and the last part of such an edge
takes from nanoseconds to microseconds. Five rules follow.

1. In ul_axs3_1 gates see only X and Y. BIN enters through diffusion only: the first F2 (G = X, N = BIN), the
   second F2 (G = Y, N = the first output) and the OR (G = Y, P = BIN, N = VPWR). ul_axs1_1 needs !BIN, so BIN
   drives a gate there. ul_axs1_1 and ul_axs2_1 each state which weak levels reach a gate.
2. The pFET that passes BIN in the OR (MP3) is a signal device, not a pull-up. It is pfet_01v8, in a cut of the
   hvtp band. Only such a pass pFET may be pfet_01v8, and only ul_axs3_1's OR may use it; every pull-up is
   pfet_01v8_hvt. Where the borrow margin of rule 4 needs a faster weak 0, MP3 may
   become pfet_01v8_lvt at L 0.35 um or more, with lvtn drawn and hvtp cut; that choice is under study with the
   datapath bench. In idle both terminals of MP3 sit at VDD, so a faster device adds no sleep leakage there.
3. Each GDI cell states its swing per corner from a transient on its extracted netlist: the highest 0 and lowest
   1 one clock period after the input edge at its largest characterised load, and the settled levels. signoff's
   ``levels``, the cell's ``step_ns`` and its Liberty slew thresholds come from that statement.
4. Where a GDI output meets a gate, the receiver's switching point lies inside that output's window with margin.
   The borrow margin row holds it: from the idle vector, BIN of bit 0 falls, and one block period later the last
   approximate BOUT must sit below ul_fs_1's BIN switching point, at -40 C and 100 C at each corner and in each
   of 30 mismatch samples at tt.
5. The idle vector: in idle the divisor register is clear (Y = 0 at every bit) and BIN of bit 0 is 1. Then every
   ul_axs3_1 node that reaches a gate is at a full rail. D is pulled up by MP2, and BOUT passes the strong 1 of
   bit 0 through MP3. ul_axs1_1 and ul_axs2_1 do not meet this in every held state, and are kept out of the
   production build's sleep figure until a transistor-level idle check passes for them.

ul_axs3_1 as built
~~~~~~~~~~~~~~~~~~

=====  ==============  ===========  ===========  ================================
name   model           W (um)       L (um)       part
=====  ==============  ===========  ===========  ================================
MP1    pfet_01v8_hvt   0.42         0.15         first F2, pull-up (G = X)
MN1    nfet_01v8       0.42         0.15         first F2, passes BIN (G = X)
MP2    pfet_01v8_hvt   0.42         0.15         second F2, pull-up on D (G = Y)
MN2    nfet_01v8       0.42         0.15         second F2, passes n1 to D (G = Y)
MP3    pfet_01v8       0.65         0.15         OR, passes BIN to BOUT (G = Y)
MN3    nfet_01v8       0.42         0.15         OR, passes VPWR to BOUT (G = Y)
=====  ==============  ===========  ===========  ================================

BOUT's 0 comes through MP3 and is weak. BOUT's 1 comes through MN3 when Y = 1 and is weak, or through MP3 from a
strong BIN = 1. D's 0 comes through MN1 and MN2 from BIN and is strong; D's 1 is weak when it is BIN passed by the
nFETs, and full when a pull-up drives it.

Stated swing of ul_axs3_1, in V, 10 ns after the input edge at ``max_load_pf`` on D and on BOUT, MP3 as
pfet_01v8, from ``make swing`` at commit 03f643c (reports/swing.md names every transition). The hvt column is
the same bench with MP3 as pfet_01v8_hvt, for the record:

=============  ============  ===========  ==============  =============  ==========  ==========  ==============
corner         BOUT highest  BOUT lowest  D lowest 1      inv_1          settled     settled     BOUT highest 0,
               0             1                            switching      worst 0     worst 1     MP3 hvt
                                                          point
=============  ============  ===========  ==============  =============  ==========  ==========  ==============
tt_025C_1v80   0.704         1.069        1.010           0.797          0.055       1.524       0.844
ss_100C_1v60   0.627         0.864        0.805           0.733          0.052       1.310       0.782
ff_n40C_1v95   0.747         1.225        1.160           0.840          0.134       1.601       0.874
=============  ============  ===========  ==============  =============  ==========  ==========  ==============

D's highest 0 is 0.000 V at every corner. With MP3 as pfet_01v8_hvt the weak 0 would sit above a kit inverter's
switching point at every corner, which is why MP3 is a standard-Vt device. At ss_n40C_1v60 the cell as built fails
at a 10 ns period: its weak edges do not settle, and no swing holds there. The settled levels at ff, 125 C are not
stated yet.

The borrow from idle through chains of ul_axs3_1 is measured in reports/idle_borrow.md. With four cells the
receiving inverter switches after 10 ns at tt_025C_1v80 and at ff_n40C_1v95, so a 10 ns period does not hold with
four approximate bits and standard-Vt pass pFETs.

Exact subtractor
----------------

ul_fs_1 is the exact full subtractor, D = X ^ Y ^ BIN and BOUT = !X&Y | !X&BIN | Y&BIN. It fills the bits above
the approximate ones, and its BIN may receive ul_axs3_1's weak BOUT, so BIN drives one inverter and nothing else.

==============  ==============================  ====================================================
stage           devices                         function
==============  ==============================  ====================================================
BIN input       MPB, MNB                        BINN = !BIN, which sets the cell's BIN switching point
Y input         MPY, MNY                        YN = !Y
carry           MN1 to MN5, MP1 to MP5          BOUT = !maj(X, YN, BINN), driving the pin
sum             MN6 to MN12, MP6 to MP12        SN = !(X & YN & BINN | (X | YN | BINN) & BOUT)
output          MPD, MND                        D = !SN
==============  ==============================  ====================================================

Majority is self-dual, so the mirror carry gate on X, YN and BINN gives maj(!X, Y, BIN), which is BOUT. The mirror
sum gate on the same inputs gives the complement of X ^ YN ^ BINN, which is !D. On the ripple path BIN passes
the input inverter and the carry gate, two stages, as CIN does in fa_1.

==================  ============================  ==================================================
devices             model, W / L (um)             reason
==================  ============================  ==================================================
MPB                 pfet_01v8_hvt, 1.0 / 0.16     puts the BIN switching point inside ul_axs3_1's
                                                  window at the three corners (table below)
MP3, MP4, MP5       pfet_01v8_hvt, 0.65 / 0.18    BOUT's rise on the ripple path: BINN falls, and
                                                  MP3 pulls up in series with MP4 or MP5
MPD                 pfet_01v8_hvt, 0.65 / 0.18    drive for D
every other pFET    pfet_01v8_hvt, 0.42 / 0.18    L 0.18 rather than 0.15 for leakage at ff, 125 C,
                                                  at the same 0.48 um gate pitch
every nFET          nfet_01v8, 0.42 / 0.15        the least size
==================  ============================  ==================================================

The layout is 19 sites wide. The two input inverters share one diffusion, and the carry gate, the sum gate and the
D inverter lie in a second one, 13 gate columns on a 0.48 um pitch, widened to 0.68 um on either side of the li1
straps that join BOUT's and SN's n and p drains, and to 0.51 um between MP8 and MPD, with 0.47 um before MP8. X,
YN and BINN run on met1 at y 0.865, 1.19 and 1.515 um, BOUT and SN on y 1.84 um. The two ends of the carry's and
the sum's parallel nodes are joined on met1 over the diffusion rows, and their contacts keep li1 low (n) or high
(p), so that the gate pads have the band between. MPB's and MPD's pdiff is widened down into the band, and reaches
0.25 um past the gate on both sides over the whole width. MPB sits 0.50 um from MPY for it, and Y's gate contact
sits below that pdiff, at y 1.17 um.

BIN switching point. ``make binpoint`` sweeps BIN by DC from 0 to VDD in 1 mV steps on the extracted netlist,
with four copies at X Y = 00, 01, 10 and 11, and reads where D crosses VDD/2, and BOUT where X = Y. The lowest
and the highest of those six must lie inside ul_axs3_1's stated BOUT window (GDI cells, rule 4). A corner outside
it is listed in signoff/pending as ``library:receiver:ul_fs_1_bin:CORNER``. reports/swing.md names the copy and
output of each point. Results of ``make binpoint`` at commit 81633f2, in V:

=============  ================  ===========  ===========  ============  ============  =======
corner         window, highest   lowest       highest      margin below  margin above  verdict
               0 .. lowest 1     switching    switching
                                 point        point
=============  ================  ===========  ===========  ============  ============  =======
tt_025C_1v80   0.704 .. 1.069    0.809        0.810        0.106         0.259         inside
ss_100C_1v60   0.627 .. 0.864    0.761        0.762        0.134         0.102         inside
ff_n40C_1v95   0.747 .. 1.225    0.847        0.847        0.100         0.378         inside
=============  ================  ===========  ===========  ============  ============  =======

The switching point is a DC figure with no load, at the three corners' own temperatures and without mismatch.
The borrow margin row (GDI cells, rule 4) judges it at -40 C and 100 C and over mismatch once the datapath is
built.

Flop
----

ul_dfrsbq_1 is a rising-edge D flop with asynchronous SET_B and RESET_B and a Q output, built from two static
transmission-gate latches. It holds the divider's state while the block sleeps, so its sizes are chosen for
sleep leakage first.

==================  ==========================================  ==========================================
stage               devices                                     function
==================  ==========================================  ==========================================
clock               MCP, MCN                                    CLKN = !CLK
master input        MN1 (gate CLKN), MP1 (gate CLK)             D to M while CLK = 0
master forward      MP2, MP3, MN2, MN3                          MB = !(M & RESET_B)
master feedback     MP4, MP5, MN4, MN5, then MN6 (gate CLK)     MF = !(MB & SET_B), back to M while
                    and MP6 (gate CLKN)                         CLK = 1
slave input         MN7 (gate CLK), MP7 (gate CLKN)             MB to S while CLK = 1
slave forward       MP8, MP9, MN8, MN9                          A = !(S & SET_B)
slave feedback      MP10, MP11, MN10, MN11, then MN12 (gate     SF = !(A & RESET_B), back to S while
                    CLKN) and MP12 (gate CLK)                   CLK = 0
output              MP13, MN13, MP14, MN14                      QN = !A, Q = !QN
==================  ==========================================  ==========================================

RESET_B = 0 gives Q = 0 and SET_B = 0 gives Q = 1. SET_B acts on the two NANDs that go high for Q = 1 (MF and
A), RESET_B on the two that go high for Q = 0 (MB and SF). Each latch's forward NAND acts whatever the clock, and
its feedback NAND holds the forced value after release. Q is taken from A, which SET_B forces high at once, so
SET_B wins when both are low, as in the kit's dfbbp_1.

=================================  ========================  =================================================
devices                            model, W / L (um)         reason
=================================  ========================  =================================================
every nFET but MN14                special_nfet_01v8,        the least off current of the table in Devices
                                   0.36 / 0.175
every pFET but MP14                pfet_01v8_hvt,            less off current than L 0.15 at every corner
                                   0.42 / 0.35               of the table in Devices
MP14, Q's pull-up                  pfet_01v8_hvt, 1.0 / 0.3  drive for the output, at an L that leaks little
MN14, Q's pull-down                nfet_01v8, 0.42 / 0.175   drive for the output, at the longer L
=================================  ========================  =================================================

The layout is 27 sites wide, with every gate on a 0.68 um pitch: three diffusions, the first holding both
latches' loops and their transmission gates, the second the slave NAND and the clock inverter, the third the
output. The four transmission gates are split columns, whose nFET and pFET halves take opposite clocks. In each
pair of them one clock crosses under the middle node's li1 strap on poly, and the other reaches met1 from both
halves: CLKN runs on two met1 tracks over the contact rows, CLK on a third. The pFET L of 0.35 um and the three
diffusion breaks make the cell wider than dfbbp_1, which the area goal records as open.

Leakage. benches/leak.sp takes one operating point per corner and temperature with a copy of the flop and of
each of the kit's dfbbp_1, dfrtp_1 and dfstp_1 per held state: the stored bit, CLK and D at each level, SET_B and
RESET_B released. A ``.nodeset`` on each copy's latch nodes starts it in its state, and its Q shows that it
stayed there. A DC sweep that carries the bit from point to point would be simpler, but under ngbehavior hsa
ngspice solves each point of a sweep from scratch, and the bit is lost. The deck is written by
benches/leak_deck.py. ``ulvane.leakage``, the bench's post script, takes each stored bit's worst over CLK and D,
each cell's worse bit, and prints the ratio that the locked row judges. reports/leakage.md has every state.

Retention. benches/retain.sp writes a 0 and a 1 into four copies by the clock, stops CLK high in two and low in
two, and holds D at the complement of the stored bit for 1 ms. A copy whose Q passes mid-rail at any time in the
hold has lost its bit.

Results of ``signoff run signoff/ulvane.toml`` at commit 477e8a4, on the extracted netlists:

================  ===================================  ====================================
corner            worst-state leakage over dfbbp_1's,  bits lost in 1 ms, -40 C and 125 C
                  25 C and 125 C (at most 1)           (at most 0)
================  ===================================  ====================================
tt_025C_1v80      0.6151 and 0.2467                    0 and 0
ss_100C_1v60      0.6586 and 0.5985                    0 and 0
ff_n40C_1v95      0.5014 and 0.04506                   0 and 0
================  ===================================  ====================================

F4 cuts the master's feedback from M in the schematic and the layout alike. With CLK stopped high and D at the
complement, M then drifts behind the off input gate, and the stored 1 is lost at ff, 125 C, so the retention row
fails and signoff's faults check catches F4. At the other five points the 1 ms hold is too short for the drift.

Against the kit's flops. ``make flop-compare`` extracts ul_dfrsbq_1, dfbbp_1, dfrtp_1 and dfstp_1 with ``signoff
extract`` and runs benches/compare.sp once per corner, the three corners side by side (``python -m
ulvane.flopcompare --corner CORNER --out build/compare``). The four flops share one run, each on its own supply.
CLK and D have a 0.1225 ns slew and Q a 0.01 pF load, the middle of the library's slew and load indexes; dfbbp_1's
Q_N has the same load. dfrtp_1 has no SET_B and dfstp_1 no RESET_B; the other asynchronous pins are held high.
``make compare-report`` writes the figures of build/compare/CORNER/flops.json into reports/compare.md.

=============================  ===================================================================
figure                         measured
=============================  ===================================================================
CLK to Q                       CLK at 50 % to Q at 50 %, Q rising and Q falling
Q slew                         20 % to 80 %
setup, hold                    by bisection, D rising and D falling
energy per clock               one CLK cycle with D held at Q, Q low and Q high
energy per D edge              a rise and a fall of D with CLK low, halved
energy per clock, Q toggling   a cycle with Q rising and one with Q falling, halved
=============================  ===================================================================

Setup and hold. Each test is a pair of CLK edges 3.5 ns apart: the first stores the starting Q, the second is
tested. A trial passes when Q is on its starting side at CLK's 50 % time, past 50 % towards the right value (the
new D for setup, the old one for hold) 1.1 times the relaxed CLK to Q later, and still there 3.6 ns after the
edge. The relaxed CLK to Q is the same test's with D settled 1.8 ns before the edge and held 1.6 ns after it. The
first trial is at 0.6 ns for setup and 0.4 ns for hold; later ones step 0.4 ns away from what is known until one
trial passes and one fails, in at most 4 trials, and then halve the bracket 6 times. Setup or hold is the least
passing time, 12.5 ps above the greatest failing one. The deck's control section runs the sixteen searches side
by side and writes every trial to figures.txt in the run folder; ``ulvane.flopcompare`` judges each trial again,
checks the bracket the deck reports and takes the least passing time. A search that no trial passed, or that
used its 4 trials without a failing one, stops with a flag, and the corner states nothing.

CLK is low for 2.5 ns before each tested edge. On probe variants of the bench at tt, not kept, ul_dfrsbq_1's setup
grew when CLK had been low for less than about 2 ns before the edge, and the kit flops' did not.

Energy. Each window runs from 0.5 ns before a CLK edge to 1.5 ns after CLK falls, 3.5 ns in all: the charge from
the copy's supply (VPB on it) times VDD, less the leakage current of the run's last 1.5 ns (CLK low, D = Q = 1)
over the window. The cycles with Q toggling hold the charge of each loaded output, 0.5 C VDD^2 per cycle on
average, so dfbbp_1 pays it for Q_N as well.

Figures file. At ss and ff every analysis writes the kit models' BSIM4 parameter warnings to stderr, which goes
to ngspice.out with stdout. Before ``ulvane.spice`` ran ngspice through ``stdbuf -oL``, a line that stdout still
buffered could be split by them: in the first run at ss (``python -m ulvane.flopcompare --corner ss_100C_1v60``,
commit 2c89c7b) a trial's level was cut after its first digit. The deck appends its figures to figures.txt
(``echo ... >> figures.txt``), which nothing else writes, and ngspice.out only has to end with ``compare_end``.

Simulator. gmin=1e-15 and ngbehavior hsa, trapezoidal steps of at most 20 ps. On probe runs of the four flops at
tt while the bench was written, not kept, 20 ps steps gave delays within 0.5 ps and slews within 0.5 % of 5 ps
steps.

Budget. ``python -m ulvane.flopcompare --corner CORNER --out build/compare --extracted DIR`` at commit 093b35e,
DIR a build/extracted that ``signoff extract`` had written, on the shared 8-core machine, tt and ss side by side,
then ff alone:

=============  ======================  ============================
corner         ngspice run time (s)    trials per search
=============  ======================  ============================
tt_025C_1v80   42.0                    8 (2 to the bracket, 6 halvings)
ss_100C_1v60   44.9                    8
ff_n40C_1v95   50.0                    8
=============  ======================  ============================

Simulation conditions
---------------------

=============  =======  ========  ============  =============================================
corner         process  VDD (V)   temperature   used for
=============  =======  ========  ============  =============================================
tt_025C_1v80   tt       1.80      25 C          Liberty, swing, logic, leakage
ss_100C_1v60   ss       1.60      100 C         Liberty, swing, logic, leakage
ff_n40C_1v95   ff       1.95      -40 C         Liberty for hold in the block, swing, logic
ss_n40C_1v60   ss       1.60      -40 C         GDI swing and datapath, the kit's cold slow corner
=============  =======  ========  ============  =============================================

Leakage runs at tt, ss and ff, each at 25 C and at 125 C, with VDD as the corner. Retention runs at -40 C and
125 C at each corner. The borrow margin runs at -40 C and 100 C at each corner and over 30 mismatch samples at tt.

Every simulation, signoff's and the project's benches alike, sets ``gmin=1e-15``. With ngspice's default of
1e-12 S the gmin current is most of a cell's leakage at 25 C. ngspice runs with the kit's spinit, which sets
``ngbehavior=hsa``. The project's runner (``ulvane.spice``) writes the same line into each run folder's
.spiceinit, so that model bins are chosen alike: at ff, 125 C the extracted dfbbp_1's worst state read 5221 pA with it and 5477 pA without it
(``ulvane.leakage.run`` on benches/leak.sp, ngspice 45, at commit 9006afa).

Models are $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice with the corner's section. signoff writes the
section's own lines into each deck. So do the project's runs, through a file that ``ulvane.session`` writes into
the run folder (Characterisation, Session) or, in ``ulvane.leakage`` and the retention test, in the deck itself.
``make swing``, ``make binpoint``, benches/probe_idle_borrow.sp and tests/test_session.py, which compares the two
ways, read the section with ``.lib`` instead. ulvane's cells come from ``signoff extract signoff/ulvane.toml
CELL``: flat, in the schematic's port order, with Magic's parasitics. The kit cells that they are compared with,
dfbbp_1 of the leakage row among them, come from the same command on the kit's layout. The kit's sky130_fd_sc_hd
SPICE netlist has no diffusion areas and so no junction leakage, and against it ul_dfrsbq_1 leaks more than dfbbp_1
at ss_100C_1v60, 125 C. That netlist serves only the inv_1 of ``make swing`` and of benches/probe_idle_borrow.sp.

Every ngspice run is ``ngspice -b`` on one deck, with ``set num_threads=1``, in its own run folder, under a
time-out that fails the run. The runner (``ulvane.spice``) fails a run on a non-zero exit, on any error line and
on a measure that the deck must print and did not. ngspice exits 0 when a ``when`` or ``trig``/``targ`` measure
never crosses, printing no value, so a missing measure is a failure, never a zero.

Characterisation
----------------

``make lib`` characterises every built cell that has a ``library`` in cells/cells.toml, with the kit cells it is
compared with, on the netlists of ``signoff extract signoff/ulvane.toml``. Each corner is one ngspice session
(``python -m ulvane.characterise --corner CORNER``), and the three corners run side by side. ``python -m
ulvane.liberty`` writes the Liberty of each corner from the session's results, ``python -m ulvane.verilog`` the
Verilog views from the tt_025C_1v80 Liberty and ``python -m ulvane.datasheet`` the datasheets. CI runs it on every
landing.

====================  ============  ==================  =================  =====================
library               cells         slew index (ns)     load index (pF)    slew thresholds
====================  ============  ==================  =================  =====================
ulvane__CORNER        ul_dfrsbq_1   0.01 to 1.5         0.0005 to 0.2      20 % and 80 %
ulvane__CORNER        ul_fs_1       0.01 to 1.5         0.0005 to 0.05     20 % and 80 %
ulvane__CORNER        ul_tgmux2_1   0.01 to 3           0.0005 to 0.0157   20 % and 80 %
ulvane_gdi__CORNER    ul_axs3_1     0.01 to 12          0.0005 to 0.0157   inside the swing
====================  ============  ==================  =================  =====================

Each index has 7 points, geometric. Delay is measured at 50 % of VDD in both libraries. A slew in a table is the time between
the library's two slew thresholds, and an input edge is a straight ramp over the whole swing that takes that time
between them. A load index ends at the cell's ``max_load_pf`` in cells/cells.toml. ul_fs_1's is 0.05 pF rather than
the kit's 0.2 pF: BOUT has no output stage, and at ss_100C_1v60 its rise slew passes 1.5 ns near 0.02 pF, so a
longer index would only add points past max_capacitance. ul_axs3_1's slew index runs to 12 ns: its weak edges,
timed between thresholds just inside its swing, took up to 10.3 ns at 15.7 fF with a 1.5 ns input, and 4.2 ns at
0.5 fF with a 3 ns input (tt_025C_1v80), so a 3 ns index would send STA past its end.

ul_axs3_1's slew thresholds are the whole percentages just inside its stated swing at each corner, above the
highest 0 and below the lowest 1 of both outputs (GDI cells, rule 3):

=============  ================  ================
corner         lower threshold   upper threshold
=============  ================  ================
tt_025C_1v80   40 %              56 %
ss_100C_1v60   40 %              50 %
ff_n40C_1v95   39 %              59 %
=============  ================  ================

Arcs. Each input, with the other inputs held at each of their states, is a scenario when an output follows it.
The session holds one copy of each cell, and each table point of a scenario is a transient of its own: the
input rises and then falls in one window, with the load of that column on every output. The arcs are grouped by
input, output and sense. Each group's scenarios are first run at the table's least and greatest input slew, at
every load. A scenario is then run at the other five slews unless, at each of the table's four corners and on
both edges, its delay lies more than 2 % below the slowest of its group. A table point is the slowest of the
scenarios run there, and its slew and energy come from the same scenario. The control script makes the pick from
the values that it prints, and ``ulvane.characterise`` makes it again from the printed values and fails the
corner when the script skipped a scenario inside the margin. The script reads six digits and the printed lines
give seven, so a delay within 0.002 % of the margin may go either way. A group's Liberty timing has no ``when``.
The tables are therefore late delays only: where side states differ in delay, as from X to D of ul_fs_1, the cell
is faster than its table in some states, so STA's early arrival, and with it hold analysis, is optimistic there.
They are optimistic too on ul_tgmux2_1's S arcs with real cells holding A0 and A1 (Driven pins below).

Start of an edge. Every output edge in a table starts at the rail that it leaves. signoff's arcs check starts it at
the cell's operating point, which for a GDI output's weak level can lie inside the rails: in ``signoff run
signoff/ulvane.toml`` at commit 3701f0b BOUT's rise from BIN with X = Y = 0 at ff_n40C_1v95 started at 0.134 V
(signoff/pending). A restoring or transmission-gate output gets there by itself: the operating point puts it on a
rail before the first edge, and its window lets it reach the other rail before the second. A GDI output in
ulvane_gdi does not, since its weak levels stay inside the rails, so each input edge of a GDI cell is a transient
of its own. An initial condition puts every output of the cell on the rail of its value before the edge: a switch
(``ulvane_hold``, 1 ohm closed, 1e15 ohm open) ties the output to a source at that rail from the operating point
until the input edge starts, and then opens. The cell's inner nodes take their operating point with the output held
there.

Driven pins. A pass cell's data pins are driven through the output resistance of a stated kit cell, the
``driver`` of its ``driven`` pins in cells/cells.toml: ul_tgmux2_1's A0 and A1 by sky130_fd_sc_hd__inv_1. Before
the session one run times the driver's ``signoff extract`` netlist into 0.003 and 0.01 pF with a 0.1 ns input,
and its delay per load over ln 2 is its resistance for a rising and for a falling output. In the session each
driven pin's source reaches the pin through a behavioural element that conducts with the rising resistance while
the source lies above the pin and with the falling one below it, so its current has no step. The tables then
hold the load that the driver charges through the gate, X's load among it, on the arcs from S as well as from
A0 and A1. A delay from a driven pin is timed from its source, less the time that the pin would take to cross
50 % after the source with only its own Liberty capacitance on that resistance, worked out for the ramp through
a resistance and a capacitor. That crossing is where STA puts its arrival at the pin, since the driver's own
tables time it into the pin's capacitance. The slew index is the source's. The Liberty names the driver and its
resistances in a comment inside the cell, which the datasheet and the cross-checks read. The A0 and A1 arcs are
late for a stronger driver than the stated one and early for a weaker one. The S arcs are late with real cells
holding A0 and A1, inv_1 among them, because a held output conducts more than its switching resistance.

Windows. The transient at the greatest input slew and load has a fixed window: the ramp and 12 ns after each edge
(25 ns for a pass output). Every other point is sized from points already run: the ramp, then 1.3 times the
largest delay plus slew there, then 0.3 ns, after each edge. That delay plus slew is taken at the greatest load
for the least and greatest loads of the least and greatest slews, and read on a straight line between loads for
the other loads of those two slews, and between slews at the same load for the five slews between. The greatest
time step is a twentieth of the window. A window that turns out too short fails the corner rather than give a
delay cut off by the next edge: each edge must start within 5 % of VDD of the rail it leaves and end within 5 %
of the rail it moves to, and a GDI output, which never reaches a rail, past its far slew threshold.

Simulator. Besides ``gmin=1e-15`` and ngbehavior hsa, the transients run with ``method=gear trtol=1 reltol=1e-3
chgtol=1e-16 abstol=1.8e-09`` and the klu solver. ul_axs3_1's circuit runs with ``trtol=0.003``: a weak GDI edge
can cross 50 % at a few mV a ns, where a small error in a level is a large one in time, and at trtol 1 its tables
lay up to 22.9 % off converged runs (Cross-checks). signoff's arcs check runs the same options with trtol 0.15. An
input ramp is drawn through points on its line, 20 pieces, or pieces of 10 ps where it is shorter than 0.2 ns,
which make ngspice step through it. Without them the step of a slow ramp is set by the window alone: on ul_tgmux2_1
at tt_025C_1v80, a 5 ns ramp of A0 and 1.29 fF, a step of a twentieth of the window gave 104.5 and 136.6 ps for the
rise and fall delays against 101.9 and 147.6 ps with steps of at most 5 ps and trtol 0.15, and with 20 pieces and
trtol 1 it gave 102.0 and 146.8 ps. On ul_axs3_1's BOUT falling with a 2.17 ns ramp of BIN, nine pieces of 240 ps
gave 104.7 ps and 20 pieces 101.7 ps against 101.3 ps. On one copy of ul_fs_1 trtol 1 moved delays by at most 0.1 %
against trtol 0.5. The leakage operating points run with ``abstol=1e-15``.

Session. One ngspice session a corner holds one circuit for each subcircuit that it characterises: ul_fs_1, the
kit's fa_1 with inv_1 (both references of it in one circuit), ul_axs3_1, ul_tgmux2_1, mux2_1 and the flop. A cell
held still in a circuit costs its devices' evaluation in every run: a transient of ul_fs_1 took 0.165 s alone and
0.656 s beside still copies of the other cells. Each circuit reads the corner's section of the kit's model
library from a file that ``ulvane.session`` writes into the run folder: the section's own ``.param`` lines and
its ``.include`` lines with the kit's files named by absolute path. Read with ``.lib``, ngspice parses the whole
library for each circuit and keeps what it has read, so that in one session four circuits took 10, 33, 54 and
73 s to load, against 0.4 s each from the section file, with delays and currents equal to the last printed digit
(tests/test_session.py runs both on ul_fs_1). Every run sets each input source's whole waveform and each load
with ``alter``, which needs no ``reset``.

Energy. The internal energy of an arc is taken over the input's whole cycle: the charge drawn from VPWR (VPB is
tied to it) times VDD, less the leakage of the two held states over their times, less VDD times the load and its
swing for each output whose load the supply charges. Half is given to the rising and half to the falling output,
and it is shared equally among the outputs that follow the input. The supply is taken to charge a load when,
at the greatest load, the cycle draws at least half of that load's charge from VPWR. A pass output's load is
charged by the input's driver, so a data arc of ul_tgmux2_1 has almost no internal energy. One cycle returns
every node to its start, so the charge that an edge only moves between a well and VPWR cancels within it. A GDI
cell's cycle is its two transients together, each from its held start, so the charge that the holding switch
gives is left out.

Pins and leakage. A pin's capacitance is the charge that its source gives over the swing, at the least slew and
load, the greatest over the scenarios of that pin, rise and fall apart. Leakage is the power drawn from every
source of one copy at the operating point of each input state, with ``cell_leakage_power`` their mean.

Output limits. A restoring output's max_capacitance is the least load at which a slew of its tables, at any input
slew, reaches 1.5 ns, read on a straight line between two loads, or the last load where none does. Taken at the
greatest input slew alone, ul_fs_1's BOUT limit at ss_100C_1v60 let a lower row of Y to BOUT reach 1.5 ns inside
it. For the flop Q's slew hardly depends on the input's, and an async point's slew comes from the slower CLK
level, so there too a lower row may reach 1.5 ns at a lighter load than the last.
A pass output repeats its input's edge: its max_capacitance is ``max_load_pf``, its cell's slew index runs to
3 ns, and every input of the library carries max_transition 1.5 ns. tests/test_liberty.py holds every output slew
of every committed table inside its index, for input slews up to the input's max_transition and loads up to
max_capacitance.

Flop. ul_dfrsbq_1 is a circuit of its own in the session, with one copy on its own VPWR source, and its
constraint trials run one at a time. Every run sets the whole waveform of each of the four input sources with
``alter``. The stored bit is set by an
asynchronous pin held low at the operating point and released between 0.05 and 0.07 ns, 0.93 ns before the first
event.

=============================  =======================  ====================================================
figure                         table                    run
=============================  =======================  ====================================================
CLK to Q, rise and fall        7 x 7, CLK slew and Q    Q rises on a first CLK rise, D falls 0.5 ns after its
                               load                     ramp, Q falls on the second CLK rise
SET_B to Q (preset, Q's        7 x 7, the pin's slew    a SET_B low pulse from Q = 0, then a RESET_B low pulse,
rise), RESET_B to Q (clear,    and Q load               once with CLK low and once with CLK high; each point
Q's fall)                                               the slower of the two
each input's own energy and    7, the pin's slew        the pin rises and falls while Q stays, CLK low; the
capacitance                                             capacitance at 0.01 ns
setup and hold of D            3 x 3, CLK slew and D    one trial a D edge and a CLK rise
                               slew
recovery and removal of        3 x 3, CLK slew and the  the pin held low from the start, released before or
SET_B and RESET_B              pin's slew               after the CLK rise
non-sequential setup and hold  3 x 3, the two pins'     both low from the start, released in turn
of SET_B and RESET_B           slews
pulse width, CLK high and      3, the pin's slew        the widest over the stored bit (CLK) or over CLK low
low, SET_B and RESET_B low                              and high (SET_B, RESET_B)
leakage                        20 states                the operating point of each state, a ``.nodeset`` on
                                                        the latch nets from cells/cells.toml starting it
=============================  =======================  ====================================================

The constraint tables take the delay index's slews 0.01, 0.1225 and 1.5 ns (rows 0, 3 and 6) and a Q load of
0.01 pF. A trial passes when Q is right and no later than 1.1 times its relaxed delay: Q has crossed 50 % of VDD
towards its new value at the related edge's 50 % point plus 1.1 times the relaxed delay, and is still right at
the end of the window. Where Q must not move (removal, and the release that leaves SET_B's value), it passes when
Q stays on its side throughout. The relaxed delays are the CLK to Q, preset and clear tables at the constraint
slews and load, and for the non-sequential pair a run that releases SET_B with RESET_B held low. A constraint is
the least offset that passes, between the two pins' 50 % points, positive when the constrained pin's edge comes
first for setup, recovery and the release that lets the other pin win, and when it comes later for hold and
removal.

Each search starts at a guess. Inside a table it is the point before in the row plus the point before in the
column less the point before both. On the first row or column it is the point before, moved as the same two
points moved in the table of a like search, where there is one (D falling after D rising, SET_B after RESET_B,
one release order after the other, and each pulse after its first way of moving Q, which gives the whole guess).
A table's first point takes the like search's, else 0.2 ns (setup, recovery), 0 (hold), 0.1 ns (removal,
non-sequential) or 0.3 ns (pulse width). A step of 25 ps, doubled up to 7 times, moves away from
the guess until one trial passes and one fails, then up to 10 halvings narrow the two to 2 ps. A pulse is never
narrower than its own ramp, 1 ps added, and a pulse width that passes there is that width. The control script
prints every trial and the search's result and status, and ``ulvane.characterise`` judges each trial again by
the criterion and takes the least passing offset above every failing one. A search fails the corner when no
trial passes, when no trial fails and it is not a pulse width stopped at its least width, or when its halvings
run out before 2 ps.

The energy of an arc into Q is what its output edge adds to the related pin's own edge: the charge drawn from
VPWR over the edge, less leakage, less the load's charge on a rise, less the pin's own energy at the same slew.

Budget. Each session prints the processor and wall seconds of every part: the load of each circuit and each
plan's runs. ``.ci/run`` on a clean clone at commit 3701f0b, under ``taskset -c 0,1`` with an empty HOME and
nothing else running on those cores, ran the three sessions side by side on 2 cores in 259 s (tt_025C_1v80), 392 s
(ss_100C_1v60) and 387 s (ff_n40C_1v95) of wall time, for 2826, 2896 and 2803 copy-transients. A copy-transient is
one cell in one transient, and each of the flop's runs and trials is one. Processor seconds of each part in that
run:

============================  ============  ============  ============
part                          tt_025C_1v80  ss_100C_1v60  ff_n40C_1v95
============================  ============  ============  ============
ul_fs_1                       63.4          65.4          68.1
ul_axs3_1                     25.7          22.7          23.6
ul_tgmux2_1                   9.0           11.7          11.2
ul_dfrsbq_1                   124.3         122.6         118.8
fa_1 + inv_1 for ul_fs_1      11.3          13.2          13.5
fa_1 + inv_1 for ul_axs3_1    15.4          12.3          12.7
mux2_1                        3.5           3.0           3.6
six circuits' loads           3.8           3.8           3.3
all                           256.4         254.7         254.8
============================  ============  ============  ============

The four cells' 766 processor seconds are 383 s on 2 cores, past the 6 minutes that ``make lib`` has for them, and
ul_dfrsbq_1 takes 366 of them.

The projection for ten cells takes each cell to come from its nearest built cell in the same run, with a load of
its own circuit: ul_fs_2 as ul_fs_1 with its fa_2 and inv_1 reference as fa_1 and inv_1; ul_axs1_1 and ul_axs2_1
as ul_axs3_1 a run, by their scenarios (12 and 6 against 6) and devices (10 and 8 against 6), each with a
reference of fa_1 and inv_1; ul_dfrsbp_1 as ul_dfrsbq_1 by devices (32 against 30), ul_dfrsbq_2 as ul_dfrsbq_1,
and ul_dfrq_1 as ul_dfrsbq_1 by its searches (72 against 114) and devices (24 against 30). That gives 805, 783 and
781 processor seconds at the three corners, 1185 s on 2 cores against the 15 minutes that ``make lib`` has for ten
cells. signoff/pending row library:budget:make_lib holds the miss.

Signoff's arcs check. ``signoff run signoff/ulvane.toml`` at commit 405d1c4, on the tables of ``make lib`` at
that commit, passed all 587 arcs items of the four cells at the three corners, ul_axs3_1's among them. Before
every GDI edge started at its rail, six items of ul_axs3_1 failed: D's fall when BIN falls with X = Y = 1 started
in the table's transient from the weak 1 that BIN's rise left, and in signoff's from the full rail, 1270 ps
against 1686 ps at ss_100C_1v60 and a 3.68 ns input. At commit 3701f0b one item of ul_axs3_1 fails: BIN to
BOUT's rise slew at slew index 2 and 0.5 fF at ff_n40C_1v95, 27.98 ps in the table against 30.27 ps in signoff's
run, which starts BOUT at its operating point, 0.134 V. The same run from signoff's deck (models/ul_axs3_1, arcs1-1,
run 15) with BOUT started at 0 V by ``.ic`` and steps of at most 1 ps gives 27.98 ps, and without the ``.ic``
30.30 ps. The item stands in signoff/pending, and tests/test_gdi_tables.py re-simulates every arc at that point.

ul_dfrsbq_1 passes every item of the logic, liberty and arcs checks at the three corners in the signoff run of
``.ci/run`` at commit c8ecc3b: its delays and slews, its setup, hold, recovery, removal and pulse widths (the cell
works at each and is disturbed short of it), pin capacitances, three leakage states and each pin's energy. The
arcs check does not simulate the non-sequential setup and hold (Cross-checks). On a first table, whose pulse
widths came from one way of moving Q and whose clear arc came from CLK low only, signoff found the cell still
failing 26 ps past the CLK low and RESET_B low pulse widths, and the RESET_B to Q delay 9.4 to 13.5 % short, each
with CLK high or Q falling. That is why the pulse widths take the widest over the stored bit and CLK's level, and
the async arcs the slower CLK level.

Verilog. Each view has the Liberty function of each output and a specify delay for each input and output, taken
from the tt_025C_1v80 table at its centre (input slew and load index 3 of 0 to 6), the slower sense where a pin
has two. Its header names the point. tests/test_verilog.py holds each committed view to the committed Liberty.

A flop's Liberty and views. The Liberty gives the flop an ff group (IQ, IQN), CLK's clock attribute, the arcs into
Q (rising_edge from CLK, preset from SET_B with Q's rise only, clear from RESET_B with Q's fall only), each input's
own energy as a row over its slew, and the constraints on the pin that they constrain, in 3 x 3 tables over the
related and the constrained pin's slew: setup and hold of D, recovery and removal of SET_B and RESET_B against CLK,
non-sequential setup and hold of SET_B and RESET_B against each other, and the pulse widths of CLK high and low and
of SET_B and RESET_B low. The Verilog view models the ff group with a sequential primitive. A rising CLK takes D
while SET_B and RESET_B are high, SET_B low gives Q = 1 and RESET_B low Q = 0, SET_B wins when both are low, and
the pin still low keeps its value when the other is released. Its specify block has the three path delays at the
table's centre and a timing check for each pair of constraints at the centre of their tables (index 1, 1), each
pulse width at index 1: ``$setuphold`` of D against CLK and of SET_B and RESET_B against each other, ``$recrem``
of SET_B and RESET_B against CLK, ``$width`` of each pulse. D's checks and CLK's widths hold while both
asynchronous pins are high, the recovery of one while the other is high. A timing violation makes Q unknown.
Negative limits are written as the Liberty gives them, at 1 ps. A pair that leaves no window at 1 ps stops the
writer. Icarus keeps no timing checks and Verilator no specify block: tests/test_verilog_flop.py runs a testbench
through the model in Icarus, with its path delays, and in Verilator, and holds the view to the Liberty.

Restore mux paths
-----------------

X is A0 or A1 passed through a transmission gate, so on a path the resistance of the cell that drives A0 or A1
adds to the gate's, and it charges X's load through the gate. ul_tgmux2_1's tables hold that for the stated
driver (Characterisation, Driven pins), and these paths check them with that driver as a cell. ``make mux-path``
extracts ul_tgmux2_1, ul_dfrsbq_1 and sky130_fd_sc_hd__inv_1 with ``signoff extract`` and
times three paths at each corner, the three corners side by side (``python -m ulvane.muxpath --corner CORNER --out
build/muxpath``), against lib/ulvane__CORNER.lib as it stands. ``make mux-path-report`` writes the figures of
build/muxpath/CORNER/paths.json into reports/mux_path.md.

==========  ==================================  ================  ==============  =====
path        moving input                        slew (ns)         held            X
==========  ==================================  ================  ==============  =====
select      S rises                             0.1225            A0 = 0, A1 = 1  rises
data_rise   the input of A0's inverter falls    0.1               S = 0, A1 = 1   rises
data_fall   the input of A0's inverter rises    0.1               S = 0, A1 = 1   falls
==========  ==================================  ================  ==============  =====

A0 and A1 are each driven by a sky130_fd_sc_hd__inv_1. X drives ul_dfrsbq_1's D with SET_B and RESET_B high, Q
carries 0.01 pF and CLK has a 0.1225 ns slew. Slews are 20 % to 80 %, times 50 % to 50 %.

Transistors. A path's figure is the least time from the moving input to CLK's tested edge at which the flop
captures, by the Liberty's setup rule (Flop, Setup and hold): Q on its starting side at the edge, past 50 % 1.1
times the relaxed CLK to Q later, and still there at the end of the window, 3 ns after the edge. CLK stores the
starting Q at 0.3 ns, falls at 1.3 ns and rises again at 4.8 ns, so it has been low for 3.5 ns. The relaxed run
moves the input 2.5 ns before the edge and must itself capture. The search is a bisection in Python over separate
ngspice runs of benches/mux_path.sp, each in a folder of its own and stopped at 120 s: a trial at 2.048 ns must
capture and one at 0 ns must not, and 10 halvings then leave 2 ps. The runs use gear integration, reltol 1e-4
and steps of at most 5 ps.

Liberty. The path as STA sums it from the shipped views. The kit inverter's delay and slew are simulated on its
extracted netlist into a capacitor of A0's Liberty capacitance for the edge (benches/mux_driver.sp), so that the
kit Liberty's own error does not count. ul_tgmux2_1's A0 to X table, or S to X positive_unate for select, is read
at that slew and D's Liberty capacitance, and ul_dfrsbq_1's setup_rising at CLK's slew and X's. Each lookup
follows OpenSTA: linear in each axis within a segment, the end segment extended beyond an index.

The Liberty is early on a path when its sum lies below the transistors' figure by more than 5 % and by more than
2 ps. ``python -m ulvane.muxpath`` exits 1 when a path is early and 2 when it states no figure, so ``make
mux-path`` fails on either. No path is early, and the Liberty is late on each by the margin that
reports/mux_path.md gives, with the run and its commit.

``python -m pytest -m slow tests/test_muxpath.py`` decides each path at the three corners with two runs instead
of the search: the relaxed run, and one trial at the latest capture time at which the Liberty is not yet early,
the greater of its figure over 0.95 and its figure plus 2 ps. Capture there puts the path's figure at or below
that time, and no capture puts it above, since capture grows with the time before the edge, as the search also
takes it. The test fails on any early path. At commit 68ef382 it found none, in 22 s on 2 cores (``taskset -c
2,3``). On the Liberty of commit 0455222, whose tables came from ideal sources on A0 and A1, the same check found
all nine paths early.

Cross-checks
------------

Each figure that signoff does not simulate again is compared once with a second way.

================================  =====================================================  ==========================
figure                            second way                                             state
================================  =====================================================  ==========================
GDI swing                         a separate one-copy deck (benches/swing_check.sp) on   built, within 10 %
                                  a fresh extraction, BOUT's highest 0 at tt
GDI swing                         the same node and time in the datapath bench,          not built yet
                                  within 10 %
cell leakage                      the state that sets ul_dfrsbq_1's figure at gmin       built
                                  1e-18 within 2 %, at ss, 25 C, and a quiet
                                  transient's mean VPWR current, the state written by
                                  the inputs, within 5 %, at ff, 125 C
                                  (benches/leak_quiet.sp)
ul_fs_1 BIN switching point       BIN ramped up and down over 20 us in a transient on    built, within 5 mV
                                  a fresh extraction (benches/bin_switch_check.sp),
                                  X = Y = 0, D, against reports/swing.md's lowest
                                  point at tt
Liberty delay and energy          a hand-written deck (benches/crosscheck.sp) on a       built, within 5 %
                                  fresh extraction, one arc of each cell at tt, slew
                                  and load index 3, every side state the arc allows
flop's non-sequential setup and   a hand-written deck (benches/nonseq_check.sp) on a     built, works at the limit
hold                              fresh extraction, at tt and the tables' centre: each   and not 5 ps sooner
                                  release order at the Liberty's limit and 5 ps sooner
ul_axs3_1 tables at their edges   a deck of its own (benches/gdi_table_check.sp) on a    built, within 5 % or 2 ps
                                  fresh extraction: every arc at rows and columns 0, 3
                                  and 6 and the three corners, outputs started at
                                  their rails by initial conditions, each run made
                                  again at a quarter of its step and truncation
                                  tolerance
ER, NMED, MRED of a cell          hand values                                            not built yet
divider NMED                      Icarus against the Python model, exactly               not built yet
block sleep leakage               the sum of per-cell leakages in the same states,       not built yet
                                  kit-only build, within 10 %
critical path delay               OpenSTA's path against the datapath bench's, at tt     not built yet
                                  and ss, within 10 %
ul_tgmux2_1 tables with the       a deck of its own (benches/driven_check.sp) on a       built, within 5 % or 2 ps
stated driver                     fresh extraction: every arc at three table points
                                  and the three corners, A0 and A1 through the stated
                                  resistances, a data pin timed from a reference node
restore mux path, Liberty sum     OpenSTA's data arrival plus library setup for          built, within 1 ps
                                  data_rise at tt on tests/cases/muxpath/data_rise.v,
                                  A0 an input port with the simulated inverter's slew
                                  and delay
================================  =====================================================  ==========================

``python -m pytest -m slow tests/test_leakage_crosscheck.py`` at commit 1195546 checks one state each, the one
that sets ul_dfrsbq_1's figure at the check's corner. At ss, 25 C, storing 1 with CLK high and D low, gmin 1e-18
gave 2.5918 pA against 2.6193 pA at 1e-15 (1.05 % below). At ff, 125 C, storing 1 with CLK and D low, the quiet
transient gave 235.2182 pA against 235.2151 pA at the operating point (0.001 % above). That check runs in CI.

``python -m pytest -m slow tests/test_liberty_crosscheck.py`` at commit b3fb30c, tt_025C_1v80, slew and load
index 3 of each cell, A0 and A1 of ul_tgmux2_1 through the resistances that its Liberty states, found:

=============  ==============================  ==================  ==================  ==========
cell           figure                          Liberty             bench               deviation
=============  ==============================  ==================  ==================  ==========
ul_fs_1        BIN to BOUT cell_rise           0.412799 ns         0.412602 ns         -0.05 %
ul_fs_1        rise_power + fall_power         0.0312557 pJ        0.0314344 pJ        +0.57 %
ul_tgmux2_1    S to X cell_rise                0.159041 ns         0.159047 ns         +0.00 %
ul_tgmux2_1    rise_power + fall_power         0.0103279 pJ        0.0103378 pJ        +0.10 %
ul_axs3_1      Y to BOUT cell_rise             1.06713 ns          1.06713 ns          +0.00 %
ul_axs3_1      rise_power + fall_power         0.00296162 pJ       0.00306547 pJ       +3.51 %
=============  ==============================  ==================  ==================  ==========

The bench starts each of ul_axs3_1's edges from the rails by an initial condition in a run of its own, as the
tables do. Its two side states for Y to BOUT, X = 0 and X = 1, lie within 2 % in delay on both edges but differ
in energy, so the bench takes each way of breaking the tie on each edge, 2.01, 2.54 and 3.07 fJ for rise plus
fall, and the Liberty's figure is held to the nearest. That check runs in CI.

``python -m pytest -m slow tests/test_gdi_tables.py`` re-simulates ul_axs3_1's delay and slew tables at rows and
columns 0, 3 and 6 at the three corners, 270 points of each kind, each point the slowest of its arc's scenarios.
Each of its 216 runs a corner is made at a greatest step of 0.1 ns and trtol 0.004 and again at 25 ps and trtol
0.001, and a figure that moves by more than 0.5 % and 0.5 ps between the two fails the check. At commit 365e741,
on tables made at trtol 1, 14 delay and 40 slew points lay outside 5 % or 2 ps, the farthest BIN to BOUT's rise at
12 ns and 0.0028 pF at ss_100C_1v60: 0.3285 ns in the table against 0.4038 ns. At commit 3701f0b every point lay
inside, and the nearest to its limit at each corner was:

=============  ===============================  ============  ============  ===============
corner         point                            table (ns)    bench (ns)    share of limit
=============  ===============================  ============  ============  ===============
tt_025C_1v80   BIN to D rise, 12 ns, 0.5 fF     0.1844        0.18809       40 %
ss_100C_1v60   BIN to BOUT rise, 12 ns, 0.5 fF  0.16892       0.17171       33 %
ff_n40C_1v95   BIN to D rise, 12 ns, 0.5 fF     0.052668      0.053486      31 %
=============  ===============================  ============  ============  ===============

That check runs in CI.

signoff's arcs check simulates every constraint of the flop but its non-sequential setup and hold.
``python -m pytest -m slow tests/test_nonseq_crosscheck.py`` at commit 8eff828 released SET_B and RESET_B, both at
0.1225 ns, 0.01 pF on Q, in both orders. With RESET_B following SET_B by its non_seq_hold_rising of -0.0156 ns, Q
was 0.867 V at 1.1 times the relaxed delay of 0.488 ns, and 5 ps sooner 1.141 V, above mid-rail. With SET_B
following RESET_B by its non_seq_hold_rising of 0.0344 ns, Q stayed above 1.798 V, and 5 ps sooner it fell to 0. That
check runs in CI.

``python -m pytest -m slow tests/test_binpoint_crosscheck.py`` at commit 1195546 ramps BIN up and down with
X = Y = 0 and compares D's crossings with the lowest switching point that reports/swing.md states at tt, 0.809 V:
1.00 mV above it on the rising ramp and 0.10 mV above on the falling one. The report rounds to 1 mV. It runs in
CI.

``python -m pytest -m slow tests/test_muxpath.py`` at commit b3fb30c reads lib/ulvane__tt_025C_1v80.lib into
OpenSTA with ul_tgmux2_1 and ul_dfrsbq_1 (S tied low, A1 high), A0 an input port with set_input_transition of the
simulated inverter's slew and its delay as input delay. Data arrival plus library setup at D came to
0.4790349 ns, equal to ``ulvane.muxpath``'s sum to the printed digit. That check runs in CI.

``python -m pytest -m slow tests/test_driven_crosscheck.py`` at commit b3fb30c re-simulates every arc of
ul_tgmux2_1 with A0 and A1 driven through the resistances that its Liberty states, at slew and load index (3, 3),
(0, 6) and (6, 0) and at the three corners, each side state the arc allows, with steps of at most 5 ps and trtol
0.15 (benches/driven_check.sp). A data pin's delay is timed there from a second node that the same driver charges
with only the pin's Liberty capacitance, where the characteriser works its lag out by formula. Each delay and
slew lies within 5 % or 2 ps of the table's, as signoff's arcs check would hold it. At tt_025C_1v80 the largest
difference was 3.6 ps on a 305 ps slew. That check runs in CI and stands in for the arcs items of ul_tgmux2_1
that signoff/pending holds.

Planted faults
--------------

Each fault is a patch under tests/cases/faults/ whose first lines say that it is a deliberate test bug. signoff
applies it to a copy of the project, never to the project itself, and the named check must turn from pass to
fail.

====  ===============================================================  ==============================  =============
id    fault                                                            must fail                       state
====  ===============================================================  ==============================  =============
F1    X and Y swapped in a subtractor's layout                         lvs or logic of that cell       ul_axs3_1,
                                                                                                       ul_fs_1
F2    X and Y swapped in a subtractor's .subckt line                   lvs or logic of that cell       ul_axs3_1,
                                                                                                       ul_fs_1
F3    SET_B and RESET_B exchanged inside a flop, schematic and         logic of that cell              ul_dfrsbq_1
      layout alike, the ports kept in name and order
F4    the master latch's feedback node cut in a flop                   retention at 125 C              ul_dfrsbq_1
F5    the restore-mux select inverted in the divider's RTL             the divider bench               not built yet
F6    worst-state leakage taken from the lower of the two states       the leakage module's tests      ulvane.leakage
====  ===============================================================  ==============================  =============

F3 keeps the .subckt line and the port order, so LVS still matches: on a copy of commit 894c9a1 with the patch
applied, ``make views`` built a CDL, .mag and LEF equal to the patched ones, and ``signoff run signoff/ulvane.toml
--only lvs`` passed ul_dfrsbq_1. In ``signoff run signoff/ulvane.toml`` of ``.ci/run`` at commit c8ecc3b, the faults
check applied the patch to a copy, and the logic check of ul_dfrsbq_1 failed on it, so F3 is caught.
