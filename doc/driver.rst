Current-source driver
=====================

The current-source driver is the method that the SDF uses for every stage where its tables exist (gupi architecture, Part 2). It holds sink slew on the long resistive net within 5% or 2 ps at every corner, which no OpenSTA delay calculator does here.

How it works
------------

1. ``gupi driver --cell CELL --corner CORNER`` measures the output current I(t, V) of every arc and grid slew with the output held at 21 fixed voltages from 0 to VDD, while the input ramps as in the NLDM transients, both edges in one transient (decks/held_output.sp). A pin whose sense depends on the side state gets one table set for each of its when arcs (see State-dependent pins below). It writes the tables under build/driver/ in gupi's own text format. They are never committed.
2. For each arc, edge and grid slew it fits an output network, C_out from the pin to ground in parallel with a series R_m and C_m, so that the network in parallel with I(t, V) drives the grid's capacitors to the NLDM delay and slew. A when arc's network is fitted to that when arc's own Liberty timing. An arc without ``when`` holds the worst of its pin's side states, while its currents come from the state that the characterisation report names, so where another state is slower or has the slower edge the fit meets targets of another state and its residual grows. The A0 rise networks of sg13g2_mux2_1 at tt, where the state with A1 high has the slower edge at slow inputs, reach 1.8 times the bound at the slowest grid slew. The fit is a Levenberg-Marquardt least squares on the errors over the bound, and build/driver/CORNER/CELL.network records its values and worst residual.
3. ``gupi receiver --cell CELL --corner CORNER`` measures each input pin's charge q(V) at 21 levels while an ideal ramp drives it at every grid slew (decks/receiver_charge.sp), into build/receiver/. The charge at the rail is taken 1 ns after the ramp, once the receiver has settled.
4. The driver drives the net's whole RC tree with the trapezoidal rule at a fixed step of a fiftieth of the expected slew. The tree is factored leaves first, and the pin is a scalar Newton solve at each step. Each sink with a charge table carries it as a nonlinear capacitor, solved with the chord of the charge across each step, so the charge is conserved. The sinks' own slews pick the charge rows, and the solve repeats until they change by less than 0.1%.
5. For an input slew between two grid slews the stage is solved at both and interpolated in the slew. ``gupi stage`` and ``gupi report`` print the current-source figures beside the Thevenin ones.

``make driver`` builds the tables of all six cells at three corners, and ``make driver-check`` runs the whole check below. Both run outside CI.

State-dependent pins
--------------------

The A and B pins of sg13g2_xnor2_1 and the S pin of sg13g2_mux2_1 change their sense with the side state. The characteriser writes one Liberty timing per side state, with ``when`` and ``sdf_cond``, and the SDF's COND IOPATH needs each of them. So ``gupi driver`` measures one table set per when state. It holds the side inputs in that state, names the output edges by the sense that the state gives, and fits each set's networks to that when arc's timing. It takes the states from the ``when_arc`` lines of lib/CORNER/CELL.report and refuses a report whose states or senses differ from the cell's function.

A when arc's file carries the condition in its name and in a header line ``when COND`` after the ``arc`` line. In the name, ``!`` becomes ``not_`` and ``&`` becomes ``_and_``. Unate pins keep their names and contents as before.

.. list-table::
   :header-rows: 1

   * - Arc
     - When
     - File under build/driver/CORNER
   * - sg13g2_buf_8 A -> X
     - none
     - sg13g2_buf_8.A.X.rise.current
   * - sg13g2_xnor2_1 A -> Y
     - ``!B``
     - sg13g2_xnor2_1.A.Y.rise.when_not_B.current
   * - sg13g2_mux2_1 S -> X
     - ``A0&!A1``
     - sg13g2_mux2_1.S.X.fall.when_A0_and_not_A1.current

The readers refuse a file whose ``when`` differs from the one asked for, naming the file and line. The lines of a when arc in CELL.network end in ``when COND``. ``gupi stage`` and ``gupi report`` read the unconditional tables only, so they give no current-source figures for a driver on a state-dependent pin.

Why the receivers carry charge tables
-------------------------------------

With each sink a fixed Liberty pin capacitance, the driver missed the far-end slew of the long net at ff by 5.45% rising and 6.36% falling. Every other figure passed. A study moved one thing at a time and found the cause in the receivers. A finer step, more time samples, an input slew on the grid and the output network each moved the far-end slew by 1.3 ps at most. With Liberty capacitors in place of the receivers in ngspice as well, all 24 figures passed within 1.7%. The real receiver's charge per volt is 8.35 fF between 20% and 50% of the swing at ff and 16.17 fF between 50% and 80%, while Liberty gives 10.31 fF over the whole swing. The charge tables follow that rise.

The driver check
----------------

``gupi driver-check`` holds the driver to ngspice of the kit's transistor netlists, at input slews between grid points, rise and fall. It drives ideal capacitors at the log midpoints between grid loads for every cell at all three corners. It drives the ladder of every test net with the receivers' transistor netlists, for every cell at ss and ff and for sg13g2_buf_8 on the long net at tt. Delay and slew at the pin and at every sink are held to 5% or 2 ps, the larger. A cell, net and corner with a miss is left out of the net report's current-source columns and stands on signoff/pending as ``project:csm_figures:CELL/NET/CORNER`` with its worst error, and the check fails when a row and a miss disagree. The net report also leaves the columns empty where a sink has no charge table.

Each cell drives from one pin. sg13g2_buf_8 drives from A and sg13g2_nand3b_1 from B, as playback does. Every other cell drives from the pin of its slowest arc in the corner's library, the one whose unconditional cell_rise and cell_fall add up to the most over the grid. A pin whose sense depends on the side state drives from each of its when states in turn, with its side inputs held there and its own tables. ``--when COND`` keeps one when arc of each cell, and such a run judges no pending row that lacks a miss, as the other when arcs did not run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin at tt
     - Pin at ss
     - Pin at ff
   * - sg13g2_buf_8
     - A
     - A
     - A
   * - sg13g2_nand3b_1
     - B
     - B
     - B
   * - sg13g2_xnor2_1
     - A, when ``!B`` and when ``B``
     - A, when ``!B`` and when ``B``
     - B, when ``!A`` and when ``A``
   * - sg13g2_mux2_1
     - S, when ``A0&!A1`` and when ``!A0&A1``
     - S, when ``A0&!A1`` and when ``!A0&A1``
     - S, when ``A0&!A1`` and when ``!A0&A1``
   * - sg13g2_a221oi_1
     - A2
     - A2
     - A2
   * - sg13g2_o21ai_1
     - A1
     - A1
     - A1

CI runs a fixed sample, sg13g2_buf_8 on the long net at ss and ff, sg13g2_nand3b_1 on the long net at ss, and sg13g2_xnor2_1 A when ``!B`` on the long net at ss, its slowest when arc there, after building their tables. The xnor2 step adds 95 s to CI when run on three workers without the cache, 71 s for its driver tables, 19 s for its receiver tables and 5 s for the check, whose 36 figures all hold. The table below of sg13g2_buf_8 and sg13g2_nand3b_1 comes from ``gupi driver-check --jobs 6`` at the commit that adds this page, when they were the only cells, 1212 figures of which 14 miss, all with sg13g2_nand3b_1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Case
     - Corner
     - Worst pin delay
     - Worst pin slew
     - Worst sink delay
     - Worst sink slew
     - Misses
   * - sg13g2_buf_8
     - capacitors
     - tt
     - -2.11% (-3.94 ps) at 34.64 fF
     - -4.3% (-1.55 ps) at 13.51 fF
     - 
     - 
     - 0 of 108
   * - sg13g2_nand3b_1
     - capacitors
     - tt
     - -5.53% (-7.33 ps) at 0.7134 fF, miss
     - 4.94% (6.78 ps) at 0.7134 fF
     - 
     - 
     - 2 of 108
   * - sg13g2_buf_8
     - capacitors
     - ss
     - -2.28% (-6.85 ps) at 34.64 fF
     - 4.1% (6.69 ps) at 227.8 fF
     - 
     - 
     - 0 of 108
   * - sg13g2_nand3b_1
     - capacitors
     - ss
     - -6.21% (-14.6 ps) at 0.7134 fF, miss
     - 4.91% (10.8 ps) at 0.7134 fF
     - 
     - 
     - 3 of 108
   * - sg13g2_buf_8
     - capacitors
     - ff
     - -1.93% (-2.54 ps) at 88.84 fF
     - 2.95% (2.03 ps) at 227.8 fF
     - 
     - 
     - 0 of 108
   * - sg13g2_nand3b_1
     - capacitors
     - ff
     - -4.7% (-3.39 ps) at 0.7134 fF
     - 4.89% (4.71 ps) at 0.7134 fF
     - 
     - 
     - 0 of 108
   * - sg13g2_buf_8
     - long
     - tt
     - -2.83% (-5.78 ps)
     - 3.38% (3.14 ps)
     - -1.08% (-3.06 ps) at u_sink_1:A
     - -3.22% (-7.6 ps) at u_sink_2:A
     - 0 of 36
   * - sg13g2_buf_8
     - short
     - ss
     - -1.01% (-2.69 ps)
     - -2.66% (-1.34 ps)
     - -1.01% (-2.69 ps) at u_sink_1:B
     - -2.65% (-1.33 ps) at u_sink_1:B
     - 0 of 24
   * - sg13g2_buf_8
     - long
     - ss
     - -2.5% (-8.45 ps)
     - 4.22% (6.88 ps)
     - -1.22% (-5.19 ps) at u_sink_1:A
     - 1.62% (3.63 ps) at u_sink_1:A
     - 0 of 36
   * - sg13g2_buf_8
     - coupled
     - ss
     - -1.93% (-6.6 ps)
     - 3.91% (4.3 ps)
     - -1.82% (-6.47 ps) at u_sink_1:A
     - 3.51% (3.96 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_buf_8
     - branched
     - ss
     - -2.31% (-6.89 ps)
     - -2.6% (-1.69 ps)
     - -2.3% (-6.88 ps) at u_sink_1:A
     - -2.61% (-1.71 ps) at u_sink_1:A
     - 0 of 48
   * - sg13g2_nand3b_1
     - short
     - ss
     - -4.87% (-15.3 ps)
     - 3.66% (2.47 ps)
     - -4.87% (-15.3 ps) at u_sink_1:B
     - 3.62% (2.45 ps) at u_sink_1:B
     - 0 of 24
   * - sg13g2_nand3b_1
     - long
     - ss
     - -0.418% (-7.86 ps)
     - 1.19% (15.9 ps)
     - -0.481% (-9.74 ps) at u_sink_2:A
     - 1.71% (23 ps) at u_sink_2:A
     - 0 of 36
   * - sg13g2_nand3b_1
     - coupled
     - ss
     - -1.3% (-14 ps)
     - 1.58% (12.8 ps)
     - -1.27% (-13.9 ps) at u_sink_1:A
     - 1.66% (13.4 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_nand3b_1
     - branched
     - ss
     - -2.73% (-18.4 ps)
     - -6.04% (-37.5 ps), miss
     - -2.72% (-18.4 ps) at u_sink_1:A
     - -6.02% (-37.4 ps) at u_sink_1:A, miss
     - 8 of 48
   * - sg13g2_buf_8
     - short
     - ff
     - -0.979% (-0.501 ps)
     - -2.17% (-0.484 ps)
     - -0.976% (-0.501 ps) at u_sink_1:B
     - -2.17% (-0.485 ps) at u_sink_1:B
     - 0 of 24
   * - sg13g2_buf_8
     - long
     - ff
     - -2.98% (-3.67 ps)
     - -1.61% (-0.694 ps)
     - -0.97% (-1.93 ps) at u_sink_1:A
     - -2.76% (-5.52 ps) at u_sink_2:A
     - 0 of 36
   * - sg13g2_buf_8
     - coupled
     - ff
     - -2.3% (-3.01 ps)
     - 1.56% (0.761 ps)
     - -1.91% (-2.74 ps) at u_sink_1:A
     - 1.2% (0.587 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_buf_8
     - branched
     - ff
     - -2.04% (-2.38 ps)
     - -3.79% (-1.14 ps)
     - -2% (-2.37 ps) at u_sink_1:A
     - -3.77% (-1.21 ps) at u_sink_3:A
     - 0 of 48
   * - sg13g2_nand3b_1
     - short
     - ff
     - -3.65% (-3.91 ps)
     - -4.36% (-2.33 ps)
     - -3.65% (-3.91 ps) at u_sink_1:B
     - -4.5% (-2.41 ps) at u_sink_1:B
     - 0 of 24
   * - sg13g2_nand3b_1
     - long
     - ff
     - -0.407% (-1.14 ps)
     - 0.744% (8.82 ps)
     - -0.23% (-0.9 ps) at u_sink_1:A
     - 1.23% (7.92 ps) at u_sink_2:A
     - 0 of 36
   * - sg13g2_nand3b_1
     - coupled
     - ff
     - -1.81% (-8.11 ps)
     - 0.954% (3.61 ps)
     - -1.75% (-8.1 ps) at u_sink_1:A
     - 1.17% (4.44 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_nand3b_1
     - branched
     - ff
     - -2.17% (-5.81 ps)
     - -3.15% (-4.04 ps)
     - -2.15% (-5.81 ps) at u_sink_1:A
     - -5% (-6.58 ps) at u_sink_3:A, miss
     - 1 of 48

sg13g2_buf_8 holds every figure at every corner. sg13g2_nand3b_1 misses at the smallest midpoint load (0.71 fF) with the slowest inputs at tt and ss, by up to 6.2%, as the design review's probe foresaw, and on the branched net at ss and ff by up to 6.0%.

The cells with side states
--------------------------

The table below comes from ``gupi driver-check --cells sg13g2_xnor2_1,sg13g2_mux2_1,sg13g2_a221oi_1,sg13g2_o21ai_1 --jobs 3``, run on the committed libraries of those cells and the tables that ``make driver`` builds from them, at the commit that adds it. It judged 3528 figures, of which 201 miss on 18 cell, net and corner keys, and it took 17 minutes on three workers with none of its decks in the cache. Each miss stands on signoff/pending. ``gupi driver-check --cells sg13g2_buf_8,sg13g2_nand3b_1 --jobs 3`` at the same commit reproduces their table above, 1212 figures of which the same 14 miss. The sg13g2_a221oi_1 rows come from ``gupi driver-check --cells sg13g2_a221oi_1 --jobs 6`` after ``make driver`` at the commit whose arcs without ``when`` bound every side state. The output networks of its arcs are fitted to those arcs, so the worst figure of each row moved by 0.18 percentage points at most, and the same 82 of 588 figures miss on the same five keys. The arcs that the check drives on the other three cells did not change at that commit.

sg13g2_mux2_1 S holds every figure at every corner in both when states. The misses of the other cells follow the pattern of sg13g2_nand3b_1, but reach further. 176 of the 201 misses come with a falling input. At the midpoint capacitors the current-source pin delay comes out low and the pin slew high, worst at the smallest load (0.71 fF). sg13g2_xnor2_1 and sg13g2_o21ai_1 miss up to 6.0 fF, and sg13g2_a221oi_1 A2 up to 24.9 fF. It is the worst, 12.8% low at ss. The short net, which is little more than a small load, misses the same way. On the branched net the pin and sink slews come out up to 6.2% low. On xnor2 the negative-unate when arc carries the capacitor and short-net misses, and at ff both when arcs miss on the branched net. The cause is not studied here.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Case
     - Corner
     - Worst pin delay
     - Worst pin slew
     - Worst sink delay
     - Worst sink slew
     - Misses
   * - sg13g2_xnor2_1
     - A when !B
     - capacitors
     - tt
     - -7.58% (-6.49 ps) at 0.7134 fF, miss
     - 5.81% (2.62 ps) at 0.7134 fF, miss
     - 
     - 
     - 10 of 108
   * - sg13g2_xnor2_1
     - A when B
     - capacitors
     - tt
     - -1.96% (-5.04 ps) at 2.956 fF
     - -2.26% (-1.15 ps) at 2.956 fF
     - 
     - 
     - 0 of 108
   * - sg13g2_mux2_1
     - S when A0&!A1
     - capacitors
     - tt
     - -1.79% (-4.57 ps) at 12.25 fF
     - 1.37% (0.256 ps) at 0.7134 fF
     - 
     - 
     - 0 of 108
   * - sg13g2_mux2_1
     - S when !A0&A1
     - capacitors
     - tt
     - -1.84% (-4.91 ps) at 12.25 fF
     - -1.32% (-0.605 ps) at 6.017 fF
     - 
     - 
     - 0 of 108
   * - sg13g2_a221oi_1
     - A2
     - capacitors
     - tt
     - -11.9% (-19.2 ps) at 0.7134 fF, miss
     - 8.44% (6.77 ps) at 0.7134 fF, miss
     - 
     - 
     - 25 of 108
   * - sg13g2_o21ai_1
     - A1
     - capacitors
     - tt
     - -8.18% (-8.44 ps) at 0.7134 fF, miss
     - 6.87% (3.64 ps) at 0.7134 fF, miss
     - 
     - 
     - 11 of 108
   * - sg13g2_xnor2_1
     - A when !B
     - capacitors
     - ss
     - -7.14% (-21.3 ps) at 0.7134 fF, miss
     - 6.5% (4.17 ps) at 0.7134 fF, miss
     - 
     - 
     - 19 of 108
   * - sg13g2_xnor2_1
     - A when B
     - capacitors
     - ss
     - -2.33% (-9.84 ps) at 2.956 fF
     - 2.17% (3.3 ps) at 12.25 fF
     - 
     - 
     - 0 of 108
   * - sg13g2_mux2_1
     - S when A0&!A1
     - capacitors
     - ss
     - -1.88% (-7.8 ps) at 12.25 fF
     - 0.893% (0.262 ps) at 0.7134 fF
     - 
     - 
     - 0 of 108
   * - sg13g2_mux2_1
     - S when !A0&A1
     - capacitors
     - ss
     - -2.03% (-9.9 ps) at 24.93 fF
     - -1.5% (-1.07 ps) at 6.017 fF
     - 
     - 
     - 0 of 108
   * - sg13g2_a221oi_1
     - A2
     - capacitors
     - ss
     - -12.8% (-65.5 ps) at 0.7134 fF, miss
     - 8.25% (10 ps) at 0.7134 fF, miss
     - 
     - 
     - 27 of 108
   * - sg13g2_o21ai_1
     - A1
     - capacitors
     - ss
     - -6.94% (-6.88 ps) at 0.7134 fF, miss
     - 7.06% (5.35 ps) at 0.7134 fF, miss
     - 
     - 
     - 19 of 108
   * - sg13g2_xnor2_1
     - B when !A
     - capacitors
     - ff
     - -6.67% (-7.01 ps) at 0.7134 fF, miss
     - 6.74% (6.6 ps) at 0.7134 fF, miss
     - 
     - 
     - 5 of 108
   * - sg13g2_xnor2_1
     - B when A
     - capacitors
     - ff
     - -3.39% (-4.78 ps) at 2.956 fF
     - 3.27% (2.62 ps) at 24.93 fF
     - 
     - 
     - 0 of 108
   * - sg13g2_mux2_1
     - S when A0&!A1
     - capacitors
     - ff
     - -1.55% (-2.48 ps) at 12.25 fF
     - 2.31% (0.3 ps) at 0.7134 fF
     - 
     - 
     - 0 of 108
   * - sg13g2_mux2_1
     - S when !A0&A1
     - capacitors
     - ff
     - -1.36% (-2.21 ps) at 12.25 fF
     - 2.22% (0.317 ps) at 0.7134 fF
     - 
     - 
     - 0 of 108
   * - sg13g2_a221oi_1
     - A2
     - capacitors
     - ff
     - -11.2% (-11.6 ps) at 0.7134 fF, miss
     - 8.2% (4.48 ps) at 0.7134 fF, miss
     - 
     - 
     - 18 of 108
   * - sg13g2_o21ai_1
     - A1
     - capacitors
     - ff
     - -6.88% (-4.68 ps) at 0.7134 fF, miss
     - 4.86% (2.1 ps) at 1.452 fF
     - 
     - 
     - 3 of 108
   * - sg13g2_xnor2_1
     - A when !B
     - short
     - ss
     - -5.93% (-6.73 ps), miss
     - 3.12% (8.69 ps)
     - -5.93% (-6.73 ps) at u_sink_1:B, miss
     - 3.11% (8.68 ps) at u_sink_1:B
     - 6 of 24
   * - sg13g2_xnor2_1
     - A when !B
     - long
     - ss
     - -1.19% (-20.6 ps)
     - 0.578% (10.7 ps)
     - -1.17% (-22.1 ps) at u_sink_2:A
     - 0.485% (12.5 ps) at u_sink_2:A
     - 0 of 36
   * - sg13g2_xnor2_1
     - A when !B
     - coupled
     - ss
     - -1.17% (-12.6 ps)
     - 1.14% (16.2 ps)
     - -1.16% (-12.7 ps) at u_sink_1:A
     - 1.17% (16.7 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_xnor2_1
     - A when !B
     - branched
     - ss
     - -2.55% (-11.2 ps)
     - -6.2% (-37.9 ps), miss
     - -2.54% (-11.2 ps) at u_sink_1:A
     - -6.09% (-37.2 ps) at u_sink_1:A, miss
     - 8 of 48
   * - sg13g2_xnor2_1
     - A when B
     - short
     - ss
     - -2.3% (-9.95 ps)
     - -2.15% (-1.88 ps)
     - -2.3% (-9.95 ps) at u_sink_1:B
     - -2.17% (-1.89 ps) at u_sink_1:B
     - 0 of 24
   * - sg13g2_xnor2_1
     - A when B
     - long
     - ss
     - -0.337% (-3.96 ps)
     - 0.551% (10.2 ps)
     - -0.299% (-3.83 ps) at u_sink_1:A
     - 0.842% (11.1 ps) at u_sink_2:A
     - 0 of 36
   * - sg13g2_xnor2_1
     - A when B
     - coupled
     - ss
     - -0.5% (-4.35 ps)
     - -0.799% (-5.63 ps)
     - -0.495% (-4.38 ps) at u_sink_1:A
     - 0.862% (8.7 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_xnor2_1
     - A when B
     - branched
     - ss
     - -1.15% (-6.51 ps)
     - -3.44% (-9.5 ps)
     - -1.14% (-6.49 ps) at u_sink_1:A
     - -3.41% (-9.45 ps) at u_sink_2:B
     - 0 of 48
   * - sg13g2_mux2_1
     - S when A0&!A1
     - short
     - ss
     - -1.79% (-6.7 ps)
     - -1.41% (-0.704 ps)
     - -1.79% (-6.7 ps) at u_sink_1:B
     - -1.44% (-0.722 ps) at u_sink_1:B
     - 0 of 24
   * - sg13g2_mux2_1
     - S when A0&!A1
     - long
     - ss
     - -0.778% (-8.69 ps)
     - -0.253% (-2.61 ps)
     - -0.704% (-8.62 ps) at u_sink_1:A
     - 0.507% (5.32 ps) at u_sink_2:A
     - 0 of 36
   * - sg13g2_mux2_1
     - S when A0&!A1
     - coupled
     - ss
     - -1.07% (-8.72 ps)
     - -0.829% (-5.79 ps)
     - -1.06% (-8.77 ps) at u_sink_1:A
     - -0.741% (-5.18 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_mux2_1
     - S when A0&!A1
     - branched
     - ss
     - -1.59% (-8.1 ps)
     - -3.67% (-9.99 ps)
     - -1.58% (-8.1 ps) at u_sink_1:A
     - -3.64% (-9.93 ps) at u_sink_2:B
     - 0 of 48
   * - sg13g2_mux2_1
     - S when !A0&A1
     - short
     - ss
     - -1.58% (-6.17 ps)
     - -1.9% (-1.25 ps)
     - -1.58% (-6.17 ps) at u_sink_1:B
     - -1.91% (-1.25 ps) at u_sink_1:B
     - 0 of 24
   * - sg13g2_mux2_1
     - S when !A0&A1
     - long
     - ss
     - -1.08% (-11.1 ps)
     - -0.33% (-3.41 ps)
     - -0.972% (-11 ps) at u_sink_1:A
     - 0.542% (5.69 ps) at u_sink_2:A
     - 0 of 36
   * - sg13g2_mux2_1
     - S when !A0&A1
     - coupled
     - ss
     - -1.39% (-10.8 ps)
     - -0.821% (-5.73 ps)
     - -1.37% (-10.9 ps) at u_sink_1:A
     - -0.866% (-4.85 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_mux2_1
     - S when !A0&A1
     - branched
     - ss
     - -1.97% (-10.2 ps)
     - -4.4% (-9.86 ps)
     - -1.96% (-10.2 ps) at u_sink_1:A
     - -4.61% (-10.4 ps) at u_sink_3:A
     - 0 of 48
   * - sg13g2_a221oi_1
     - A2
     - short
     - ss
     - -10.2% (-23.9 ps), miss
     - 5.23% (19.4 ps), miss
     - -10.2% (-23.9 ps) at u_sink_1:B, miss
     - 5.21% (19.4 ps) at u_sink_1:B, miss
     - 8 of 24
   * - sg13g2_a221oi_1
     - A2
     - long
     - ss
     - -1.2% (-39.1 ps)
     - 0.939% (17.9 ps)
     - -1.29% (-37.3 ps) at u_sink_2:A
     - 0.928% (17.8 ps) at u_sink_2:A
     - 0 of 36
   * - sg13g2_a221oi_1
     - A2
     - coupled
     - ss
     - -2.17% (-36.7 ps)
     - 1.37% (15.6 ps)
     - -2.17% (-37 ps) at u_sink_1:A
     - 1.47% (16.8 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_a221oi_1
     - A2
     - branched
     - ss
     - -4.47% (-32.3 ps)
     - 2.72% (28.2 ps)
     - -4.47% (-32.3 ps) at u_sink_2:B
     - -3.04% (-13.9 ps) at u_sink_3:A
     - 0 of 48
   * - sg13g2_o21ai_1
     - A1
     - short
     - ss
     - -6.19% (-8.53 ps), miss
     - 2.05% (6.6 ps)
     - -6.19% (-8.53 ps) at u_sink_1:B, miss
     - 2.04% (6.59 ps) at u_sink_1:B
     - 6 of 24
   * - sg13g2_o21ai_1
     - A1
     - long
     - ss
     - -1.59% (-32.4 ps)
     - 1.08% (20.5 ps)
     - -1.58% (-34.6 ps) at u_sink_2:A
     - 1.01% (19.3 ps) at u_sink_1:A
     - 0 of 36
   * - sg13g2_o21ai_1
     - A1
     - coupled
     - ss
     - -1.28% (-16.1 ps)
     - 1.58% (17.2 ps)
     - -1.26% (-16.1 ps) at u_sink_1:A
     - 1.7% (18.5 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_o21ai_1
     - A1
     - branched
     - ss
     - -2.6% (-13.4 ps)
     - -4.34% (-30.8 ps)
     - -2.59% (-13.4 ps) at u_sink_2:B
     - -4.26% (-30.2 ps) at u_sink_1:A
     - 0 of 48
   * - sg13g2_xnor2_1
     - B when !A
     - short
     - ff
     - -5.03% (-7.4 ps), miss
     - 2.68% (3.93 ps)
     - -5.03% (-7.4 ps) at u_sink_1:B, miss
     - 2.66% (3.9 ps) at u_sink_1:B
     - 2 of 24
   * - sg13g2_xnor2_1
     - B when !A
     - long
     - ff
     - -0.551% (-3.7 ps)
     - 0.862% (7.09 ps)
     - -0.571% (-4.69 ps) at u_sink_2:A
     - 0.955% (8.07 ps) at u_sink_1:A
     - 0 of 36
   * - sg13g2_xnor2_1
     - B when !A
     - coupled
     - ff
     - -0.652% (-2.82 ps)
     - 1.37% (6.35 ps)
     - -0.651% (-2.91 ps) at u_sink_1:A
     - 1.43% (6.62 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_xnor2_1
     - B when !A
     - branched
     - ff
     - -2.55% (-8.98 ps)
     - -5.86% (-11.3 ps), miss
     - -2.54% (-9.01 ps) at u_sink_1:A
     - -6.06% (-11.8 ps) at u_sink_3:A, miss
     - 8 of 48
   * - sg13g2_xnor2_1
     - B when A
     - short
     - ff
     - -3.5% (-5.13 ps)
     - -3.48% (-1.46 ps)
     - -3.5% (-5.13 ps) at u_sink_1:B
     - -3.49% (-1.47 ps) at u_sink_1:B
     - 0 of 24
   * - sg13g2_xnor2_1
     - B when A
     - long
     - ff
     - -1.14% (-6.73 ps)
     - 0.465% (2.7 ps)
     - -0.968% (-6.76 ps) at u_sink_1:A
     - 0.932% (5.72 ps) at u_sink_2:A
     - 0 of 36
   * - sg13g2_xnor2_1
     - B when A
     - coupled
     - ff
     - -1.38% (-5.88 ps)
     - 0.787% (2.37 ps)
     - -1.36% (-5.95 ps) at u_sink_1:A
     - 1.47% (4.42 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_xnor2_1
     - B when A
     - branched
     - ff
     - -2.01% (-4.75 ps)
     - -5.91% (-11.8 ps), miss
     - -1.99% (-4.74 ps) at u_sink_1:A
     - -6.04% (-12.1 ps) at u_sink_3:A, miss
     - 12 of 48
   * - sg13g2_mux2_1
     - S when A0&!A1
     - short
     - ff
     - -1.41% (-2.03 ps)
     - -2.31% (-0.531 ps)
     - -1.41% (-2.03 ps) at u_sink_1:B
     - -2.41% (-0.555 ps) at u_sink_1:B
     - 0 of 24
   * - sg13g2_mux2_1
     - S when A0&!A1
     - long
     - ff
     - -0.757% (-3.04 ps)
     - -0.341% (-1.98 ps)
     - -0.555% (-2.84 ps) at u_sink_1:A
     - 0.521% (2.57 ps) at u_sink_2:A
     - 0 of 36
   * - sg13g2_mux2_1
     - S when A0&!A1
     - coupled
     - ff
     - -0.928% (-2.97 ps)
     - -0.759% (-2.26 ps)
     - -0.886% (-2.96 ps) at u_sink_1:A
     - -0.489% (-1.17 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_mux2_1
     - S when A0&!A1
     - branched
     - ff
     - -1.29% (-2.62 ps)
     - -3.49% (-4.3 ps)
     - -1.29% (-2.63 ps) at u_sink_3:A
     - -4.47% (-5.6 ps) at u_sink_3:A
     - 0 of 48
   * - sg13g2_mux2_1
     - S when !A0&A1
     - short
     - ff
     - -1.21% (-1.75 ps)
     - -1.72% (-0.514 ps)
     - -1.21% (-1.75 ps) at u_sink_1:B
     - -1.78% (-0.532 ps) at u_sink_1:B
     - 0 of 24
   * - sg13g2_mux2_1
     - S when !A0&A1
     - long
     - ff
     - -0.64% (-2.26 ps)
     - -0.329% (-1.91 ps)
     - -0.45% (-2.09 ps) at u_sink_1:A
     - 0.654% (3.23 ps) at u_sink_2:A
     - 0 of 36
   * - sg13g2_mux2_1
     - S when !A0&A1
     - coupled
     - ff
     - -0.759% (-2.28 ps)
     - -0.719% (-2.14 ps)
     - -0.716% (-2.25 ps) at u_sink_1:A
     - -0.397% (-0.951 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_mux2_1
     - S when !A0&A1
     - branched
     - ff
     - -1.18% (-1.72 ps)
     - -3.3% (-4.07 ps)
     - -1.17% (-1.73 ps) at u_sink_2:B
     - -4.28% (-5.36 ps) at u_sink_3:A
     - 0 of 48
   * - sg13g2_a221oi_1
     - A2
     - short
     - ff
     - -9.12% (-11.4 ps), miss
     - 1.16% (1.09 ps)
     - -9.11% (-11.4 ps) at u_sink_1:B, miss
     - 1.1% (2.01 ps) at u_sink_1:B
     - 4 of 24
   * - sg13g2_a221oi_1
     - A2
     - long
     - ff
     - -1.58% (-8.46 ps)
     - 0.935% (8.06 ps)
     - -1.47% (-18.1 ps) at u_sink_2:A
     - 1.01% (8.96 ps) at u_sink_1:A
     - 0 of 36
   * - sg13g2_a221oi_1
     - A2
     - coupled
     - ff
     - -1.97% (-13.4 ps)
     - 1.15% (10.5 ps)
     - -1.96% (-13.6 ps) at u_sink_1:A
     - 1.18% (6.11 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_a221oi_1
     - A2
     - branched
     - ff
     - -3.98% (-12.2 ps)
     - -4.4% (-9.66 ps)
     - -3.98% (-12.3 ps) at u_sink_1:A
     - -4.25% (-9.38 ps) at u_sink_1:A
     - 0 of 48
   * - sg13g2_o21ai_1
     - A1
     - short
     - ff
     - -5.49% (-4.79 ps), miss
     - 1.74% (0.769 ps)
     - -5.48% (-4.78 ps) at u_sink_1:B, miss
     - 1.69% (1.12 ps) at u_sink_1:B
     - 2 of 24
   * - sg13g2_o21ai_1
     - A1
     - long
     - ff
     - -0.68% (-5.72 ps)
     - 0.92% (7.73 ps)
     - -0.773% (-7.67 ps) at u_sink_2:A
     - 0.993% (8.57 ps) at u_sink_1:A
     - 0 of 36
   * - sg13g2_o21ai_1
     - A1
     - coupled
     - ff
     - -1.15% (-6.11 ps)
     - 1.28% (6.2 ps)
     - -1.12% (-6.08 ps) at u_sink_1:A
     - 1.33% (6.45 ps) at u_sink_1:A
     - 0 of 24
   * - sg13g2_o21ai_1
     - A1
     - branched
     - ff
     - -1.99% (-4.62 ps)
     - -5.74% (-11.4 ps), miss
     - -2.01% (-4.72 ps) at u_sink_3:A
     - -5.83% (-11.7 ps) at u_sink_1:A, miss
     - 8 of 48

The long net against ngspice
----------------------------

tests/cases/nets/stage_against_ngspice.sh simulates the kit's sg13g2_buf_8 on the long net's ladder with its receivers' transistor netlists at an input transition of 73 ps. It sets ``gupi stage`` beside it, and OpenSTA's three delay calculators on the same SPEF and gupi's libraries (tests/cases/nets/opensta_long.tcl). The script fails when a current-source figure misses, and the other columns are findings. The table is its output at the commit that adds OpenSTA to it.

The current-source driver holds all 24 figures, the worst being the far-end falling slew at ff, 2.79% low. No other method holds the sink slews. The Thevenin driver misses every pin slew by 59% to 248% and the sink slews at ss by 8.6% to 25.5%. OpenSTA's dmp_ceff_elmore misses the far-end slew by 7.1% to 18.8%, and arnoldi by 10.6% to 20.8% at ss, while arnoldi holds it at ff (2.1% and 4.3%). dmp_ceff_two_pole reports no wire slew at all on this net, so its sink slews equal the pin's, as the second review case found on its own ladder.

.. list-table::
   :header-rows: 1

   * - Corner and edge
     - Figure
     - ngspice (ps)
     - Current source (ps, error)
     - Thevenin (ps, error)
     - dmp_ceff_elmore (ps, error)
     - dmp_ceff_two_pole (ps, error)
     - arnoldi (ps, error)
   * - ss rise
     - pin delay
     - 137.91
     - 136.89 (-0.74%)
     - 135.45 (-1.78%)
     - 144.70 (+4.92%)
     - 144.70 (+4.92%)
     - 140.61 (+1.96%)
   * - ss rise
     - pin slew
     - 152.47
     - 153.31 (+0.55%)
     - 241.92 (+58.66%)
     - 136.22 (-10.66%)
     - 136.22 (-10.66%)
     - 192.10 (+25.99%)
   * - ss rise
     - middle delay
     - 241.47
     - 241.07 (-0.17%)
     - 239.71 (-0.73%)
     - 240.36 (-0.46%)
     - 144.70 (-40.08%)
     - 250.72 (+3.83%)
   * - ss rise
     - middle slew
     - 257.16
     - 256.41 (-0.29%)
     - 286.87 (+11.55%)
     - 239.17 (-7.00%)
     - 136.22 (-47.03%)
     - 290.14 (+12.82%)
   * - ss rise
     - far delay
     - 278.77
     - 278.43 (-0.12%)
     - 276.39 (-0.85%)
     - 272.06 (-2.41%)
     - 144.70 (-48.09%)
     - 289.71 (+3.93%)
   * - ss rise
     - far slew
     - 266.99
     - 265.26 (-0.65%)
     - 289.91 (+8.58%)
     - 286.00 (+7.12%)
     - 136.22 (-48.98%)
     - 295.30 (+10.60%)
   * - ss fall
     - pin delay
     - 143.73
     - 142.10 (-1.13%)
     - 140.32 (-2.37%)
     - 147.33 (+2.51%)
     - 147.33 (+2.51%)
     - 145.38 (+1.15%)
   * - ss fall
     - pin slew
     - 108.32
     - 109.84 (+1.40%)
     - 224.76 (+107.49%)
     - 108.72 (+0.37%)
     - 108.72 (+0.37%)
     - 164.75 (+52.09%)
   * - ss fall
     - middle delay
     - 235.92
     - 235.46 (-0.20%)
     - 244.58 (+3.67%)
     - 241.48 (+2.35%)
     - 147.33 (-37.55%)
     - 251.22 (+6.48%)
   * - ss fall
     - middle slew
     - 217.15
     - 217.06 (-0.04%)
     - 272.56 (+25.52%)
     - 223.98 (+3.15%)
     - 108.72 (-49.93%)
     - 271.25 (+24.92%)
   * - ss fall
     - far delay
     - 273.01
     - 272.59 (-0.15%)
     - 281.25 (+3.02%)
     - 272.54 (-0.17%)
     - 147.33 (-46.03%)
     - 290.37 (+6.36%)
   * - ss fall
     - far slew
     - 229.08
     - 226.71 (-1.03%)
     - 275.76 (+20.38%)
     - 272.21 (+18.83%)
     - 108.72 (-52.54%)
     - 276.78 (+20.82%)
   * - ff rise
     - pin delay
     - 65.83
     - 64.85 (-1.49%)
     - 65.87 (+0.06%)
     - 68.08 (+3.42%)
     - 68.08 (+3.42%)
     - 67.17 (+2.04%)
   * - ff rise
     - pin slew
     - 39.50
     - 39.60 (+0.28%)
     - 112.32 (+184.38%)
     - 26.78 (-32.19%)
     - 26.78 (-32.19%)
     - 52.32 (+32.47%)
   * - ff rise
     - middle delay
     - 150.50
     - 150.03 (-0.31%)
     - 171.77 (+14.13%)
     - 155.66 (+3.43%)
     - 68.08 (-54.77%)
     - 158.06 (+5.02%)
   * - ff rise
     - middle slew
     - 197.38
     - 195.78 (-0.81%)
     - 192.93 (-2.26%)
     - 183.34 (-7.12%)
     - 26.78 (-86.43%)
     - 209.01 (+5.89%)
   * - ff rise
     - far delay
     - 190.72
     - 190.26 (-0.24%)
     - 209.26 (+9.72%)
     - 184.83 (-3.09%)
     - 68.08 (-64.30%)
     - 198.93 (+4.31%)
   * - ff rise
     - far slew
     - 211.60
     - 209.28 (-1.10%)
     - 197.63 (-6.60%)
     - 234.96 (+11.04%)
     - 26.78 (-87.34%)
     - 216.06 (+2.11%)
   * - ff fall
     - pin delay
     - 68.75
     - 67.61 (-1.66%)
     - 68.62 (-0.19%)
     - 70.64 (+2.75%)
     - 70.64 (+2.75%)
     - 69.73 (+1.42%)
   * - ff fall
     - pin slew
     - 29.69
     - 29.95 (+0.88%)
     - 103.21 (+247.61%)
     - 23.37 (-21.29%)
     - 23.37 (-21.29%)
     - 40.59 (+36.71%)
   * - ff fall
     - middle delay
     - 146.90
     - 146.45 (-0.31%)
     - 174.52 (+18.80%)
     - 156.18 (+6.32%)
     - 70.64 (-51.91%)
     - 157.52 (+7.23%)
   * - ff fall
     - middle slew
     - 183.24
     - 180.38 (-1.56%)
     - 187.77 (+2.47%)
     - 177.52 (-3.12%)
     - 23.37 (-87.25%)
     - 201.06 (+9.73%)
   * - ff fall
     - far delay
     - 187.15
     - 186.71 (-0.23%)
     - 212.01 (+13.29%)
     - 184.89 (-1.20%)
     - 70.64 (-62.25%)
     - 198.51 (+6.07%)
   * - ff fall
     - far slew
     - 199.95
     - 194.37 (-2.79%)
     - 192.60 (-3.68%)
     - 229.28 (+14.67%)
     - 23.37 (-88.31%)
     - 208.52 (+4.29%)

Held-output deck and tables
---------------------------

A unit test holds the held-output deck to a DC operating point of the same cell within 1% at one point each for sg13g2_buf_8, sg13g2_nand3b_1 and both when states of sg13g2_xnor2_1 A, and the worst of its runs here is sg13g2_nand3b_1 B with the input high, 0.48% off, and another holds the receiver's whole charge over the swing to the characteriser's pin capacitance within 2% for sg13g2_buf_8 A at ff. The tables of sg13g2_buf_8 take about 400 kB an arc and edge under build/, and lib/ stays NLDM only at 144 kB.

The tables of the four cells with side states take the times below, each from ``gupi driver`` and ``gupi receiver --cell CELL --corner CORNER --jobs 3 --no-cache`` on a machine shared with other work. sg13g2_xnor2_1 and sg13g2_mux2_1 each measure four table sets, one a unate pin and one a when state. sg13g2_mux2_1 takes longest, as most slews of each of its sets ran again with a doubled settling time.

.. list-table::
   :header-rows: 1

   * - Cell
     - Driver tables, tt
     - ss
     - ff
     - Receiver tables, tt
     - ss
     - ff
   * - sg13g2_xnor2_1
     - 119 s
     - 70 s
     - 86 s
     - 25 s
     - 19 s
     - 23 s
   * - sg13g2_mux2_1
     - 159 s
     - 133 s
     - 171 s
     - 39 s
     - 32 s
     - 50 s
   * - sg13g2_a221oi_1
     - 109 s
     - 113 s
     - 111 s
     - 55 s
     - 57 s
     - 57 s
   * - sg13g2_o21ai_1
     - 58 s
     - 52 s
     - 50 s
     - 21 s
     - 26 s
     - 23 s
