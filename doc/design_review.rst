Design review
=============

The plan of gupi was reviewed before design work began. This table holds each failing case that the review found, its severity, the fix that the design takes, and the test or run that covers it in this repository. A row whose cover is not built yet says so, and its part stands on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover in this repository
   * - 1
     - sg13g2_buf_8 drives 2 mm of minimum-width Metal1 at ss or ff. A plain ramp at Ceff through one Elmore pole puts the sink 14% to 18% early and its slew 42% low. With the pi model's capacitances swapped the error falls to 3%, so that fault would pass.
     - high
     - The Thevenin driver drives the pi model for the pin waveform, and each sink is that waveform through its Elmore pole. The pi swap is caught at the driver pin, on a net where the clean item passes.
     - ``gupi playback`` plays the pi model back at the driver pin in CI, and the pi swap fault is caught on the long net's pin delay at ss. ``gupi driver-check`` holds the current-source driver's sinks on the long net within 3.3% at every corner. The stage proof of the other cells stands on the pending list.
   * - 2
     - A six-stage path of inverting gates that carries the larger of rise and fall slew on both edges comes out about 10% slow.
     - high
     - Every pin carries a rise slew and a fall slew, each the worst over the arcs that reach it.
     - ``gupi sdf`` carries both slews apart (doc/sdf.rst). Unit tests hold unate, non_unate and two-arc pins to hand-made solvers with unequal slews in both orders. The unit test DcalcInvertingChain keeps the edges apart along six sg13g2_nand3b_1 stages at tt, where merging them would put the path 4.49% slow, not 10%. The path proof stands on the pending list.
   * - 3
     - a221oi_1 C1 rising: the slowest side state is 22% to 25% slower than the state with the side inputs low.
     - medium
     - The characteriser runs every sensitising side state on the full grid, and the arc without ``when`` holds the largest delay and slew of them at every point. The characterisation report beside each library records every state and the slowest.
     - The bound and its order cases are unit tests. a221oi_1 is characterised at three corners, and lib/CORNER/sg13g2_a221oi_1.report gives every candidate state of each arc with its delay sum over the grid and the state of the largest. ``gupi bound-check`` holds every state's run to the arc at every grid point and grid cell centre. ``signoff`` holds each delay to that of the slowest side state at every corner. The stage and path benches that hold the recorded state stand on the pending list.
   * - 4
     - Every side state at every grid point of all six cells at three corners does not fit the CI budget.
     - high
     - CI characterises one corner afresh and [[rebuilt]] holds the committed files to the new ones, while ``signoff`` re-simulates every corner. Every side state runs on the full grid, as the bound over the states needs them all.
     - CI characterises all six cells at ss from an empty cache, and a rebuilt check holds the committed ss files to them within 1% or 0.5 ps. ``signoff`` simulates the committed libraries of all three corners again. ``make lib`` characterises every corner outside CI. The step times are in the closing note of each issue.
   * - 5
     - The midpoint grid search costs 64 to 168 minutes, and a 1 ps trigger fires almost everywhere at ss.
     - high
     - The trigger is the larger of 1% and 1 ps, with at most 12 points an axis, on the slowest side state only, run once outside CI.
     - Not built yet. The grids in grids/ are log spaced with 10 points an axis, and the search stands on the pending list.
   * - 6
     - A slew axis that stops at 2.51 ns misses a221oi_1 at ss, whose output reaches 5.77 ns.
     - medium
     - The slew axis of each cell and corner runs to the largest output slew that a probe run measures at the cell's maximum capacitance.
     - ``gupi grid`` runs that probe and records the figure in each grid file. ``gupi stage`` and the net report count every table lookup beyond the grid.
   * - 7
     - Without xnor2_1 at ss the derived inverter is gone and ABC fails.
     - medium
     - Each derived gate comes from the first cell present in a fixed order.
     - Unit tests take each preferred cell out in turn. tests/cases/mapping/run.sh maps the test designs at every corner onto the whole library and onto the library less xnor2_1 and nand3b_1, and proves each netlist equal to its RTL (doc/mapping.rst).
   * - 8
     - A cache keyed on the deck and .spiceinit alone serves results of an old kit.
     - medium
     - The key holds every file that ngspice opens, the OSDI binaries, PDK_ROOT, PDK and the ngspice version.
     - Unit test: a one-byte change in a copy of a model file misses the cache.
   * - 9
     - A fixed 9 ns window is too short at ss.
     - medium
     - The window is sized for each point and doubled on a failed measurement or an unsettled output, at most three times.
     - Unit test of the rerun count, with a case that settles at the third doubling and one that does not.
   * - 10
     - Each planted fault would build the project from scratch twice.
     - medium
     - A fault builds only the ``gupi`` target with ccache in a fresh folder, and never re-characterises.
     - The three faults (R = W/L, the dropped fringe factor and the pi swap) build only ``gupi`` with tests/faults/build_gupi.sh and run a committed check. The whole ``signoff`` faults check took 48 s on a clean clone with eight cores and 96 s with two.
   * - 11
     - Six issues held several times their size.
     - high
     - Twelve issues, one part each.
     - The order of work.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover in this repository
   * - S1
     - The plan lets a class of arcs take twice the 5% bound with a measured reason. A sink slew that misses by 9% would then ship with no list entry.
     - high
     - No bound is widened. Every arc, stage and driver pin figure is held to 5% or 2 ps, the larger. A cell, arc or corner that misses is left out of the written library and listed by name with its measured error.
     - signoff/gupi.toml sets no ``wider`` key, so ``signoff`` judges every arc at the specification's bound. The playback and the driver check use the same bound and list each miss by cell, net and corner with its measured error.
   * - S2
     - The only sink slew method likely to meet the bound, the current-source driver, is in no step or budget. The Thevenin driver with one or two moments misses by 13% or more.
     - high
     - The current-source driver is planned from the start. The characteriser will measure held-output current tables with a fitted output network under build/, the driver will drive the net's whole RC tree with them, and the buf_8 net at ss and ff is proved before more cells are characterised. The committed Liberty stays NLDM only.
     - The case holds. CI runs tests/cases/second_review/buf8_metal1_2mm/run.sh, which simulates the transistor driver on a 50-segment ladder of 2 mm of Metal1 (1375 ohm, 137.6 fF from the kit's ITF and tech LEF) in ngspice at ss and ff with a 73 ps input, and times the same net in OpenSTA with gupi's libraries. In the run at the commit that adds it, dmp_ceff_elmore misses the far-end slew by 9% to 24% and arnoldi by 9% to 24%, while both hold the far-end delay within 4.1%. dmp_ceff_two_pole reports no wire delay on this net, which is not understood yet. The current-source driver is built, and on the project's own long net it holds all 24 figures at ss and ff within 2.8% (doc/driver.rst). Its CI time is in the closing note of the issue that built it.

Review of the reducer
---------------------

These are findings 12 to 17 of the design review, on the reducer after the second review's cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover in this repository
   * - 12
     - The current-source driver interpolated between the capacitor-load current vectors of CCS tables puts the slew 6% to 11.5% high at the midpoint loads, and the sink slew on 2 mm of Metal1 at ss 8% to 11.5% high.
     - high
     - Held-output current tables I(t, V) at every grid slew with a fitted output network, accepted only off its fit at midpoint capacitors and on the 2 mm net at ss and ff.
     - ``gupi driver-check`` holds the driver to ngspice at the midpoint capacitors of both cells at three corners and on every test net, and CI runs its sample on the long net at ss and ff. sg13g2_buf_8 holds every figure, and the long net's sink slews lie within 3.3% at every corner. The receivers carry charge tables, because a fixed Liberty pin capacitance put the far-end slew at ff 5.5% to 6.4% low (doc/driver.rst). The misses of sg13g2_nand3b_1 stand on the pending list.
   * - 13
     - On 2 mm of Metal1 at ff the pi model played back with the transistor driver puts the pin slew 9% to 12% low, so a playback gate on every net fails on a clean build.
     - high
     - The pi and Thevenin figures are reported only where the playback holds them, and each miss is left out and listed by cell, net and corner with its measured error. The pi swap is caught by the playback of the pin delay on the 2 mm net at ss.
     - ``gupi playback`` in CI plays back every test net for both cells at three corners. The pi model and Ceff of 9 and the Thevenin driver of 14 of the 24 cell, net and corner keys stand on signoff/pending with their measured errors (doc/reducer.rst). On the long net at ff the pi model puts the pin slew of sg13g2_buf_8 5.6% to 14.7% low. The pi swap fault is caught on the pin delay of the long net at ss.
   * - 14
     - CCS vectors in the committed libraries would grow them about 25 times.
     - medium
     - The committed Liberty stays NLDM only, and the driver tables are written under build/.
     - The committed libraries hold NLDM tables and Liberty's receiver model only, 668 kB for lib/ in all with six cells at three corners. The driver tables go to build/driver/, about 400 kB an arc and edge.
   * - 15
     - PRIMA on large nets gives a dense model much slower a step than the sparse tree.
     - low
     - PRIMA is dropped. The tree is factored once with leaf-first ordering and the driver node is a scalar Newton solve.
     - The solve factors the tree once, leaves first, with a scalar Newton solve at the pin. A unit test timed a 151-node ladder over 2000 steps at 4 ms to 7 ms.
   * - 16
     - A CCS vector cut at 0.5% to 99.5% of the swing holds 99.0% of C VDD, so a 1% charge check fails on every buf_8 vector.
     - low
     - The CCS vectors and their charge check are gone with finding 12.
     - None needed.
   * - 17
     - Held-output current with one C_out per arc and edge misses 56 of 240 buf_8 figures, because the moving output pushes charge into buf_8's internal node.
     - high
     - The output network of each arc, edge and grid slew is C_out in parallel with a series R_m and C_m, fitted on the grid's capacitors.
     - The fit is built, with a unit test that recovers a known C_out, R_m and C_m within 1%. The driver check at the midpoint capacitors holds sg13g2_buf_8 within 4.3% at every corner, and sg13g2_nand3b_1 misses only at 0.71 fF with the slowest inputs at tt and ss, as the probe foresaw.

Review of the receiver model and the example design
---------------------------------------------------

These are findings 18 to 22 of the design review, on the receiver model, the renumbered order of work and the example design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover in this repository
   * - 18
     - The OpenROAD flow changes the mapped netlist. A constant pin becomes an unrouted ground net, and buffers, pin swaps and antenna cells come and go.
     - high
     - The mapping ends with hilomap onto the tie cells, and the flow runs with its netlist-changing steps off and dont_touch on every instance.
     - yosys/map.tcl ties every constant to sg13g2_tiehi or sg13g2_tielo, and tests/cases/mapping/run.sh fails on any cell other than the six and the tie cells. tests/cases/example/run.sh runs the flow on the example design with dont_touch on every instance and net and its netlist-changing steps off, and fails unless the routed DEF holds only the six cells, the tie cells and the fill cells and the final netlist is proved equal to the mapped one (doc/example.rst). It runs outside CI, and CI runs its judges' tests.
   * - 19
     - OpenROAD writes its power-grid vias in the generated VIARULE form and the tech LEF spells ViaRULE, which the DEF and LEF readers refuse.
     - medium
     - Read the VIARULE form, read keywords without regard to case, and skip unwired power and ground nets with a count.
     - The DEF reader reads OpenROAD's DEF with its VIARULE vias, the tech LEF's fixed vias, rules, RECT patches and special nets (doc/wire.rst). Unit tests read an excerpt of the example's routed DEF into its shapes, count the cuts of a 1 x 12 via, and fail a VIARULE whose ROWCOL lacks its values at its line.
   * - 20
     - The driver and receiver tables of all six cells at three corners take about 13 minutes on two cores, against a 5-minute line.
     - medium
     - CI builds the tables of a sample named by cell, arc and corner, and the full set runs outside CI with ``make driver``.
     - .ci/run names its sample, and doc/parts.rst says what runs where.
   * - 21
     - The SDF would take stages from a driver that stands on the list of misses and say nothing.
     - high
     - The main job names and counts every stage whose cell, arc and corner stands on the driver check's list of misses, the net report marks it, and the pending row stands.
     - ``gupi sdf`` prints the count and names of those stages, and its delay report lists each with the list's rows and marks its solves (doc/sdf.rst). The list names no arc, so a row marks every arc of its cell. A command test checks the names, the marks and a row of another corner. In CI both sg13g2_nand3b_1 stages of the chain are named at every corner.
   * - 22
     - The receiver's charge to the delay threshold moves with its own output load, and the reducer looks the table up at a sink slew it does not know yet.
     - low
     - The load at which the tables are measured is stated and recorded, and the sink slews are iterated to 0.1% in at most 10 solves.
     - The characterisation report records the receiver's output load (open) with the definition. Unit tests hold the iteration to a case that settles at the 10th solve and one that does not. tests/cases/receiver/load_check.sh holds receiver_capacitance1 to a kit driver loaded with the real pin in CI.

Found in use
------------

This case was found after the reviews, on the built libraries.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover in this repository
   * - 1
     - sg13g2_mux2_1 A0 and A1 held one side state, so with the other data input high the output edge ran slower than rise_transition.
     - high
     - The arc without ``when`` bounds every sensitising state.
     - ``gupi bound-check`` at every state, grid point and grid cell centre.
