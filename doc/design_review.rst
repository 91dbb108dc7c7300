ulvane design review
====================

One row for each finding against the library's design: the case that fails, how much it matters, what was done,
and the test or run that covers it now. Where nothing covers it yet the row says "not built yet" and names the
part of the work that will.

Severity: **high**, a cell, the divider or a sign-off figure is wrong; **medium**, a check can pass while the
design is wrong, or a run cannot complete; **low**, a file or a figure is out of place and nothing is wrong in
the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - ul_axs3_1's BOUT with Y = 0 and BIN falling: with MP3 as pfet_01v8_hvt the weak 0 is still 0.844 V
       10 ns after the edge at 0.0157 pF (tt_025C_1v80), above a kit inv_1's switching point of 0.797 V, so
       ul_fs_1's BIN would read a 1 (``make swing`` at commit d6fd19d). A swing taken from a DC point is a level
       that a 10 ns cycle never reaches.
     - high
     - MP3 is pfet_01v8, a signal device in a cut of the hvtp band, and the swing is stated from a transient on
       the extracted cell one period after each edge (library reference, GDI cells, rules 2 and 3). ul_fs_1
       takes BIN through one inverter sized to put its switching point inside that window (library reference,
       Exact subtractor).
     - MP3's model in the schematic, checked by lvs and by tests/test_cdl.py. ``make swing`` writes
       reports/swing.md, which tests/test_cells.py holds equal to cells/cells.toml. tests/test_swing.py, and
       tests/test_swing_crosscheck.py, a second deck within 10 %. The receiver: ``make binpoint`` at commit
       81633f2 puts ul_fs_1's BIN switching point inside the window at the three corners, at least 0.100 V
       from either edge (ff_n40C_1v95), beside the window in reports/swing.md (library reference, Exact
       subtractor). tests/test_binpoint.py holds each miss to a row in signoff/pending, and
       tests/test_binpoint_crosscheck.py compares it with slow ramps in a transient at tt. Not built yet:
       ``levels``, ``step_ns`` and the GDI Liberty thresholds (characterisation, part 1), the datapath bench
       and the borrow margin over temperature and mismatch (the approximate datapath).
   * - R2
     - Any leakage figure at 25 C under ngspice's default gmin of 1e-12 S: the gmin current on each node is
       larger than a flop's own leakage, so the figure measures the simulator.
     - high
     - ``gmin=1e-15`` in every simulation, signoff's and the benches' alike (library reference, Simulation
       conditions).
     - [spice] options in signoff/ulvane.toml. tests/test_docs.py checks that every deck in benches/ sets it.
       tests/test_leakage_crosscheck.py: the state that sets ul_dfrsbq_1's figure at gmin 1e-18 within 2 % of
       gmin 1e-15 at ss, 25 C, where gmin weighs most, and the one that sets it at ff, 125 C against a quiet
       transient's mean current within 5 %.
   * - R3
     - Planted fault F4 (the master latch's feedback cut) with the clock stopped high and D equal to the stored
       bit: the floating node stays at D through the off transmission gate, no bit is lost and F4 escapes.
     - medium
     - The retention bench drives D to the complement of the stored bit for the whole hold, with the clock
       stopped at each level. F4 is caught by the retention row, at ff, 125 C (library reference, Flop).
     - benches/retain.sp, judged by signoff's row dfrsbq_1_retention at -40 C and 125 C at each corner. F4's
       patch (tests/cases/faults/) in signoff's faults check. tests/test_retain.py: the deck's text, and slow runs
       of the deck on the schematic and on a copy with the feedback cut.
   * - R4
     - ul_axs1_1 needs !BIN, so BIN drives a gate. ul_axs2_1 held in idle with X = 1 passes a weak 1 onto
       ul_fs_1's BIN gate, whose current at ff, 125 C is then far above that of a full-rail input.
     - high
     - Only ul_axs3_1 meets the idle vector. The other GDI cells state which weak levels reach a gate and stay
       out of the production build's sleep figure until a transistor-level idle check passes (library
       reference, GDI cells, rules 1 and 5).
     - signoff/pending rows library:cell:ul_axs1_1 and library:cell:ul_axs2_1. Not built yet (the two cells).
   * - R5
     - Planted fault F6 (the worst state taken from the lower of the two stored states) changed a figure that no
       check reads: the leakage row is a maximum, which a lower figure can never fail.
     - medium
     - The leakage bench prints each state's current, and the leakage module picks the worst as the bench's post
       script. F6 patches that module and runs its tests.
     - src/ulvane/leakage.py as benches/leak.sp's post script. tests/test_leakage.py, with unequal states in
       both orders. F6's patch, whose tests signoff's faults check runs.
   * - R6
     - A storage-node nFET drawn at W 0.36 / L 0.25 um extracts as special_nfet_01v8, whose model stops at
       L 0.18 um, so every ngspice run aborts. pfet_01v8_hvt at W 0.42 / L 0.5 um stops ngspice at ss. A longer
       L does not always leak less.
     - high
     - The template refuses a size with no model (library reference, Template, Devices). L is chosen from
       measured off currents, not assumed.
     - ``ul::model_error`` in cells/template.tcl, called for every device, which also refuses
       special_nfet_01v8 at L 0.18, where the kit's hsa setting finds no model. tests/test_template.py: each limit
       and the size just past it, off-grid and garbled sizes, and the Magic layout run stopping with no .mag. The
       off-current table (library reference, Template, Devices) and the flop's sizes taken from it (library
       reference, Flop).
   * - R7
     - Rebuilding the Liberty in CI: about 7,500 transients a corner take longer than CI's time limit on 2 cores.
     - medium
     - Replaced by M1: CI characterises every built cell on every landing, within the time budget of M2.
     - Not built yet (characterisation, part 1).
   * - R8
     - xschem's batch netlist had a commented top-level ``**.subckt``, was written into HOME/.xschem and carried
       an absolute path: lvs found no subcircuit, F2 had no line to patch, and the CDL differed between clones.
     - medium
     - The CDL rule runs xschem with ``-o DIR`` and ``top_is_subckt`` and ``lvs_netlist`` set, under a private
       HOME, and the cleaner drops the path (library reference, Views).
     - The Makefile's CDL rule and src/ulvane/cdl.py. tests/test_cdl.py: the .subckt ports equal cells.toml's
       order for each built cell, and the cleaner's refusals. signoff's rebuilt check compares the committed
       CDL with a fresh export. F2 patches the .subckt line and lvs catches it.
   * - R9
     - Magic's ``lef write`` put the well and rail overhang into SIZE and ORIGIN, so a placer would set the
       cell too wide and the lef check would fail.
     - medium
     - ``ul::frame`` sets ``FIXED_BBOX 0 0 W 544`` (library reference, Template).
     - ul_axs3_1.lef reads SIZE 3.680 BY 2.720 and ORIGIN 0 0. signoff's lef check passes for both built cells,
       and its rebuilt check compares the committed LEF with a fresh one.
   * - R10
     - ul_dfrsbq_1 with SET_B and RESET_B both low and released tens of ps apart: the later release decides Q,
       while a Liberty and a Verilog model that say Q stays 1 would be wrong.
     - medium
     - Non-sequential setup and hold between SET_B and RESET_B, as dfbbp_1 has them, and a Verilog model in
       which the pin still low keeps its value when the other is released.
     - ``make lib`` searches both release orders at each point of a 3 x 3 table, and the Liberty carries
       non_seq_setup_rising and non_seq_hold_rising on both pins (library reference, Characterisation, Flop).
       signoff does not simulate these entries, so tests/test_nonseq_crosscheck.py releases the pins at the
       committed limits and 5 ps sooner on a fresh extraction, at tt (library reference, Cross-checks).
       tests/test_verilog_flop.py runs both release orders through the Verilog view.
   * - L1
     - From the idle vector with divisor 0, BIN of bit 0 falls and the weak 0 must cross every approximate bit in
       the first period. Through four extracted ul_axs3_1 cells into a kit inv_1 the receiver switches 10.69 ns
       after the edge at tt_025C_1v80 and 15.88 ns at ff_n40C_1v95 (reports/idle_borrow.md), so a 10 ns period
       fails with four approximate bits.
     - high
     - The datapath bench starts every operand pair from the idle vector and holds divisor 0 for every number of
       approximate bits. MP3 may become pfet_01v8_lvt. The period search is bounded and its misses are listed.
     - reports/idle_borrow.md, from benches/probe_idle_borrow.sp. signoff/pending row library:bench:datapath.
       Not built yet (the approximate datapath).
   * - L2
     - The review table stood in docs/, and the test inputs and planted faults outside tests/cases/.
     - low
     - The review table is this file, the reference manual is doc/library.rst, test inputs written here are in
       tests/cases/ (faults in tests/cases/faults/), and files taken from elsewhere go in tests/fixtures/.
     - tests/test_docs.py: no project file names the old places, and both documents parse as reStructuredText.
   * - L3
     - The kit's cold slow corner, ss_n40C_1v60, is in no bench, while a pFET's weak 0 is slowest when cold: there
       a standard-Vt OR may need far longer than a period, and a period search with no bound would not stop.
     - high
     - The swing is stated at ss_n40C_1v60 too, the datapath bench runs there, and the period search stops at
       40 ns and lists the corner that fails (library reference, Simulation conditions).
     - Not built yet (the approximate datapath).
   * - L4
     - A nominal pass at tt does not show the margin of a GDI borrow into a gate: a chain can sit a few mV under
       the switching point, and mismatch then fails it.
     - high
     - The locked row axs3_idle_borrow_margin judges the margin at -40 C and 100 C at each corner and over 30
       mismatch samples at tt (library reference, GDI cells, rule 4).
     - signoff/pending row ulvane:spec:axs3_idle_borrow_margin. Not built yet: its bench ``borrow`` (the
       approximate datapath).
   * - L5
     - A crossing time read from t = 0 while the edge starts at 1 ns is 1 ns late.
     - medium
     - Every delay is measured from the edge itself, with ``trig`` on the edge.
     - tests/test_spice.py: a trig/targ measure whose edge is not at t = 0 gives the hand value. The idle
       borrow bench triggers at the driver's edge.
   * - L6
     - ngspice exits 0 when a ``when`` measure never crosses, printing no value: exactly the case of a weak 0
       that stalls.
     - high
     - One runner, src/ulvane/spice.py: each deck names the measures it must print, and a missing one, an error
       line or a non-zero exit fails the run (library reference, Simulation conditions).
     - tests/test_spice.py: a deck whose ``when`` never crosses, an ngspice error, a garbled number, a time-out.
   * - L7
     - The current that a held weak 1 draws in a receiver at ff, 125 C was stated for an hvt pass device, while
       MP3 is drawn standard-Vt, which lowers the weak 1 and raises that current.
     - low
     - The reference manual states no such current until it is measured for the device as drawn. Idle is not
       affected: both terminals of MP3 sit at VDD there.
     - Not built yet: the held-state receiver current with MP3 as drawn (the approximate datapath).
   * - M1
     - A Liberty kept out of CI behind a hash of its inputs: the hash shows which inputs were used, not that the
       committed tables came from them, so a table edited by hand under a matching hash passes. A corner split
       over several ngspice sessions is also not one session a corner.
     - medium
     - CI runs ``make lib`` on every landing, one ngspice session a corner, and signoff's rebuilt check compares the
       committed Liberty with the one just built, within 1 % or 0.5 ps.
     - ``make test`` runs ``make lib`` (library reference, Characterisation), and signoff/ulvane.toml's rebuilt
       entries compare ``lib/*.lib`` and ``cells/*/*.v`` with build/lib/ and build/views/. Each corner is one ngspice
       session, started by ``python -m ulvane.characterise --corner CORNER``.
   * - M2
     - Characterisation done naively, every side state at all 49 table points and 8 bisection steps a constraint,
       costs about 33 minutes of one core at tt_025C_1v80 and 47 at ss_100C_1v60, so three corners on 2 cores
       end past the 60-minute limit of all of CI before the block or signoff starts.
     - medium
     - Side states scanned at the table's four corners and the 49 points run at the slowest, single-copy
       constraint trials with a bracket and at most 6 refining steps, and ``make lib`` held to 20 minutes of wall
       time on 2 cores, its count and time printed per corner.
     - ``make lib`` prints each corner's count of copy-transients and its time (library reference,
       Characterisation, Budget). With the flop added, its three sessions ended within 1294 s of wall time on 2
       cores in ``.ci/run`` at commit c8ecc3b, past the 20 minutes: signoff/pending row library:budget:make_lib.
       The flop's constraint trials are single copies with a bracket and then halvings to 2 ps, at most 10 rather
       than 6: a bracket of 200 ps needs 7. Its searches start from their own tables' points, which took the
       trials of ul_dfrsbq_1 at tt_025C_1v80 from 1186 runs to 1086. The scan flagged every scenario of ul_fs_1, so the pick saved little there.
   * - M3
     - ul_axs3_1 at ss_n40C_1v60 with 5 fF and an inv_1 on each output: 5 ns after the edge BOUT's highest 0
       lies above its lowest 1, and the inv_1 misreads every arriving 0. In a chain, D's 0 from an upstream BOUT
       stays above a 0.668 V switching point 20 ns after the edge even with both pass devices lvt.
     - high
     - The OR's nFET stays nfet_01v8. The swing is stated with BIN from an upstream BOUT too, and the datapath
       bench sets the number of approximate bits and the period per corner, listing where GDI cannot hold.
     - Not built yet (the approximate datapath). signoff/pending rows library:swing:ul_axs3_1 and
       library:bench:datapath.
   * - M4
     - ul_dfrsbq_1 against dfbbp_1, both extracted: hold +55 ps with D rising at tt_025C_1v80 and +38 ps with D
       falling at ss_100C_1v60 where the kit's are negative, CLK pin 8.6 fF against 2.1 fF, CLK->Q fall 844 ps
       against 456 ps at tt_025C_1v80. Every flop-to-flop path becomes a hold risk and the clock tree carries
       four times the load.
     - high
     - A revised flop aims at an area at most dfbbp_1's, a CLK pin of at most 3 fF, hold at most 0 at every
       corner, CLK->Q within 1.1 times and setup within 1.5 times dfbbp_1's, and worst-state leakage at most half
       of dfbbp_1's at all six leakage points.
     - Not built yet (the flop revision). signoff/pending row ulvane:goals:ul_dfrsbq_1.area_um2.
   * - M5
     - The off-current table in the library reference comes from one-device operating points with no drain or
       source area. With the drawn diffusion, pfet_01v8_hvt W 0.84 / L 0.3 leaks more than W 0.42 / L 0.35 at
       every 125 C point, since junction leakage grows with the diffusion, so the table misleads a sizing choice.
     - medium
     - Sizes are chosen from a table over W and L with the drawn diffusion, at all six leakage points, by total
       current. Until that table exists the reference says that its table has no diffusion.
     - Not built yet (the flop revision).
   * - M6
     - A max_capacitance taken where the output slew reaches 1.5 ns has no value for a pass output: ul_tgmux2_1's
       X repeats a 1.5 ns input edge with 1.53 ns at 0.5 fF and 1.97 ns at 15.7 fF (ss_100C_1v60), so every load
       breaks it.
     - medium
     - Restoring outputs take max_capacitance at the largest input slew. Pass outputs get their own slew index to
       3 ns and max_capacitance equal to max_load_pf, and the inputs that feed them max_transition 1.5 ns. A test
       holds every table's output slews inside its index.
     - tests/test_liberty.py: every output slew of every committed Liberty table inside its index, for input
       slews up to max_transition and loads up to max_capacitance, with cases just inside and just past. It found
       ul_axs3_1's weak edges past a 3 ns index (library reference, Characterisation), so the GDI library's
       index runs to 12 ns.
   * - M7
     - Pins covered a track crossing but held no mcon centred on one: 17 of the 19 signal pins of the first four
       cells, such as ul_tgmux2_1's A0 at x 0.175 to 0.345, where a contact on x = 0.23 reaches 0.145. In a
       150-instance OpenROAD probe the detailed route took about seven times as long as with kit cells and began
       from 143 markers against 15, most of them met1 against the cells' own met1 near BIN.
     - medium
     - ``ul::pin`` in cells/template.tcl draws each signal pin's li1 pad and refuses one that holds no 0.17 um
       mcon centred on a crossing. The four cells are redrawn with it, and inner met1 near the contact pads moved
       (library reference, Rails and pins).
     - tests/test_template.py: a pad 5 nm short of a contact on each side and one just inside.
       tests/test_pins.py: every signal pin of every committed LEF holds a contact whose met1 pad clears other
       nets' met1, and the reader's own cases. ``make pins`` lists each pin's contact sites.
   * - N1
     - ``make lib`` took 1217 s of wall time for four cells (sessions side by side on 2 cores: 674 s at
       tt_025C_1v80, 1211 s at ss_100C_1v60, 1217 s at ff_n40C_1v95, clean clone at commit 5a860c8) and pytest
       436 s on one core, so ten cells would take about 48 minutes of ``make lib``, past the 60 minutes of all of
       CI. A seven-copy ul_fs_1 transient over a 29 ns window took 1.64 s against 0.96 s over 15 ns.
     - medium
     - A profile of the session showed where the time went: the kit's model library read with ``.lib`` took 10,
       27, 53 and 79 s for the four circuits in turn, the fa_1 and inv_1 reference ran twice in a circuit of 216
       devices, and a seven-copy transient cost about 27 times one copy. Each circuit now reads the corner's
       section of the library from a file (0.4 s), each subcircuit has a circuit of its own with one copy, each
       load is a run of its own, windows are sized per point from the runs around it and checked, and pytest runs
       on two workers with each slow second simulation at one point (library reference, Characterisation). The
       budget is not met: signoff/pending row library:budget:make_lib holds the measured time.
     - Each session prints every part's processor and wall seconds (``ulvane.session``), and the library
       reference, Characterisation, Budget, gives them by cell with a projection for ten cells.
       tests/test_session.py: a session whose timing mark is missing or out of order fails.
       tests/test_characterise.py: a window just too short for its edge fails the corner, and the side-state
       pick in both orders and just past its margin. ``make test`` runs pytest with ``-n 2``.
   * - N2
     - The six cells to come, weighed by their nearest built cell, cost 2.6 times the four, so a 10-minute
       ``make lib`` for four gives 24 to 26 minutes for ten; with pytest, the block flows, the sign-off runs, the
       block's leakage and the datapath bench CI would take about 57 minutes.
     - medium
     - ``make lib`` has 15 minutes for ten cells and 6 for the four. The budget is kept per cell in processor
       seconds a corner, each cell's circuit timed on its own.
     - The library reference, Characterisation, Budget: each cell's seconds at each corner in the ``.ci/run``
       of record and the projection for ten cells against 15 minutes. signoff/pending row
       library:budget:make_lib.
   * - N3
     - The characteriser started a GDI output's edge from the weak level that the edge before left, signoff's arcs
       check from the other rail: ul_axs3_1's D fall from BIN at ss_100C_1v60 was 1270 ps in the table against
       1686 ps from the rail at a 3.68 ns input, an optimistic table that an STA tool believes. Six arcs items
       stood pending.
     - high
     - Each input edge of a GDI cell runs in a transient of its own, every output held at the rail of its value
       before the edge by a switch from the operating point until the edge starts (library reference,
       Characterisation, Start of an edge). benches/crosscheck.sp starts ul_axs3_1's edges the same way with an
       initial condition.
     - ``signoff run signoff/ulvane.toml`` passes every arcs item of ul_axs3_1 at the three corners but one, which
       starts BOUT off the rail (signoff/pending), and the six pending rows are gone.
       tests/test_gdi_tables.py: a deck of its own (benches/gdi_table_check.sp) starting every output at its rail
       with ``.ic``, every arc at rows and columns 0, 3 and 6 and the three corners, within 5 % or 2 ps.
       tests/test_characterise.py: the held levels and the release at the edge.
   * - N4
     - ul_tgmux2_1's tables, made with ideal sources on A0 and A1, timed restore paths driven by inv_1 up to 20 %
       early.
     - high
     - A0 and A1 characterised through inv_1's output resistance (library reference, Characterisation, Driven
       pins).
     - tests/test_muxpath.py, tests/test_driven_crosscheck.py.
   * - N5
     - ul_axs3_1's tables, made at trtol 1, lay up to 22.9 % off converged runs at their edges.
     - high
     - ul_axs3_1's circuit runs at trtol 0.003 (library reference, Characterisation, Simulator).
     - tests/test_gdi_tables.py.
   * - N6
     - Tables give the slowest side state: where states differ, as from X to D of ul_fs_1, STA's early arrival
       and hold analysis are optimistic.
     - medium
     - Stated as late delays only (library reference, Characterisation).
     - Not built yet (the div8 block).
   * - N7
     - The documents gave ul_tgmux2_1's tables as late only for drivers stronger than inv_1. Its S arcs are late
       with cells holding A0 and A1, so STA's early arrival there is optimistic.
     - medium
     - Stated (library reference, Characterisation, and the datasheet).
     - tests/test_datasheet.py.
   * - N8
     - ul_fs_1's pdiff widened under MPB and MPD began 0.07 and 0.065 um left of the gate, short of poly.7's
       0.25 um. Magic's DRC and signoff's drc passed it.
     - high
     - The widened pdiff reaches 0.25 um past each gate (library reference, Exact subtractor).
     - Nothing in CI. The kit's KLayout deck with FEOL on, run here at commit 81633f2, finds no poly.7.
