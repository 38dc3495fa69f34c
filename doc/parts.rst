Parts of gupi
=============

gupi has six parts. The characteriser is built for all six cells, and the others are described here with the rules that they must keep when they are built. Each part that is not built stands on signoff/pending.

.. list-table::
   :header-rows: 1

   * - Part
     - State
     - Reads
     - Writes
   * - characteriser
     - built for sg13g2_buf_8, sg13g2_nand3b_1, sg13g2_xnor2_1, sg13g2_mux2_1, sg13g2_a221oi_1 and sg13g2_o21ai_1
     - kit netlist, kit models, kit Liberty header, cells/cells.table, grids/
     - lib/CORNER/CELL.lib and its report
   * - wire builder
     - built, with the technology file, the DEF reader, RC trees, ladders, forms and SPEF
     - routed DEF, tech LEF, the technology file made from the kit's ITF
     - SPEF and the C, L, pi, T and ladder forms of each net
   * - reducer
     - built, with the pi model, the Thevenin driver, Ceff, the current-source driver and their checks against ngspice
     - SPEF, Liberty, netlist
     - pi model, Ceff, sink delays and slews
   * - delay calculator
     - built, with the Verilog reader, rise and fall slews along the netlist and the SDF writer
     - gate-level Verilog, SPEF, Liberty, the driver and receiver tables
     - SDF and the delay report
   * - verification
     - signoff runs on every landing; the own checks are not built
     - all of the above
     - error reports and histograms

Accuracy
--------

You hold every delay and slew figure to 5% or 2 ps, the larger. This covers Liberty arcs, stages at the sink and the driver pin waveform of the model playback. No figure gets a wider bound, whatever its reason. A cell, arc or corner that misses is left out of the written library and listed by name with its measured error until it passes.

Characteriser
-------------

Each input pin gets its arcs from the cell's function. The characteriser simulates every side state that sensitises the pin on the full grid, and one arc without ``when`` holds, at every grid point and output edge, the largest delay and, apart from it, the largest slew of those states. A timer applies that arc in every such state, so no state's run may lie above it by more than the bound. Where every state gives the same sense, the arc keeps that sense. Where the sense depends on the side state, as on both pins of sg13g2_xnor2_1 and on S of sg13g2_mux2_1, each state is also its own arc with ``when`` and ``sdf_cond``, and the arc without ``when`` is non_unate. The characterisation report lib/CORNER/CELL.report lists every state of each pin with its delay sum over the grid and names the state of the largest sum. Pin capacitance, the receiver model and the driver tables of an arc without ``when`` are measured in that state.

The grid of each cell and corner runs from 5 ps to the largest output slew that any arc and side state of the cell gives at the cell's maximum capacitance, and from 0.5 fF to that capacitance. ``make grid`` records it in grids/, outside CI.

What runs where
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Run
     - In CI
     - Outside CI
   * - Characterisation on the recorded grid
     - every cell at ss from an empty cache, held to the committed lib/ss files by signoff's rebuilt check within 1% or 0.5 ps
     - every cell at tt, ss and ff with ``make lib``
   * - Re-simulation of the committed libraries
     - signoff's arcs check at tt, ss and ff
     - the same, with ``make signoff``
   * - Grid search
     - none
     - ``make grid``
   * - Midpoint scan of every grid cell
     - none
     - ``make midpoints``
   * - Bound check of every side state against the arcs without ``when``
     - ``gupi bound-check`` of sg13g2_mux2_1 A0 at ss, on the committed library and on the planted bug of tests/faults/slew_of_slowest_state_test.sh
     - every cell at tt, ss and ff with ``make bound-check``
   * - State check of the when arcs of sg13g2_xnor2_1 A and the widest-spread arc of sg13g2_a221oi_1
     - tests/cases/charz/state_check.sh at ss
     - the same script

Bound check
~~~~~~~~~~~

A timer applies an arc without ``when`` in every side state that sensitises its pin. ``gupi bound-check --cell CELL --corner CORNER`` therefore runs every such state of every pin, both input edges, at every grid point and at the centre of every grid cell, with the characteriser's decks, and compares each run with the arc without ``when`` of lib/CORNER/CELL.lib at the output edge that the state gives. A run may lie above the table by at most 5% or 2 ps, the larger, and any amount below it. The command prints the worst point of every table and state and fails on a miss. It refuses a library whose indices are not the recorded grid's.

The table gives the worst share of the bound of each cell and corner from ``make bound-check`` at the commit that makes the arcs without ``when`` bound every side state, the points a corner, and the table where the worst lies. A share of 1 or less meets the bound, and no point of any cell or corner missed. Every worst point is the centre of a grid cell in the last slew interval.

.. list-table::
   :header-rows: 1

   * - Cell
     - Points
     - tt
     - ss
     - ff
     - Worst table
   * - sg13g2_buf_8
     - 724
     - 0.34
     - 0.38
     - 0.30
     - A to X cell_fall
   * - sg13g2_nand3b_1
     - 2172
     - 0.67
     - 0.72
     - 0.64
     - B to Y cell_rise
   * - sg13g2_xnor2_1
     - 2896
     - 0.59
     - 0.65
     - 0.51
     - B to Y cell_rise, A low
   * - sg13g2_mux2_1
     - 4344
     - 0.30
     - 0.36
     - 0.24
     - A0 or A1 to X rise_transition with the other data input high, A0 to X cell_rise at ff
   * - sg13g2_a221oi_1
     - 15204
     - 0.72
     - 0.77
     - 0.68
     - C1 to Y cell_fall, A1 and B1 high
   * - sg13g2_o21ai_1
     - 3620
     - 0.67
     - 0.72
     - 0.62
     - B1 to Y cell_rise, A1 high, A2 to Y cell_fall at ff

The libraries before that commit, in which an arc without ``when`` held the side state of the largest delay sum on the grid's corners and centre and a non_unate arc took each point's slew from the state of the largest delay there, missed on sg13g2_mux2_1 at 303 of 4344 points at tt, 290 at ss and 292 at ff. With A1 high, the output of A0 rose with a slew up to 5.6 times the bound above rise_transition.

tests/faults/slew_of_slowest_state_test.sh plants the second of those two rules in a copy of the sources, characterises sg13g2_mux2_1 at ss with it from the cache, and requires the bound check of A0 to miss on rise_transition in the state A1=1 S=0 while the committed library passes. In its run at the same commit the planted library missed at 168 of 1448 points, worst 5.92 times the bound.

State check
~~~~~~~~~~~

tests/cases/charz/state_check.sh holds the committed lib/ss libraries to ngspice runs with a side state held, so that a library or report whose state or sense is swapped misses. Each run drives the pin of the kit cell with the characteriser's straight ramp into an ideal capacitor at one grid point. The ramp comes from the kit header's slew thresholds and slew derate, the delay runs between the header's thresholds, and the window is the characteriser's. The table delay must lie within 5% or 2 ps of the run, the larger.

.. list-table::
   :header-rows: 1

   * - Case
     - Held state
     - Table
     - Swapped state
   * - sg13g2_xnor2_1 A, both input edges
     - each ``when`` state of the report, B low and B high
     - cell_rise or cell_fall of the timing with that ``when``, by the output edge of the state's sense
     - the other ``when`` state at the same output edge, which it reaches from the other input edge
   * - sg13g2_a221oi_1, the pin whose report lists the largest spread between candidate sums, both input edges
     - the recorded state
     - cell_rise or cell_fall of the pin's timing
     - the fastest candidate with the same input edge

Every case runs at the middle slew index and middle load index of grids/ss/CELL.grid. Each case also holds the same table to the swapped state's run, and that error must lie past the bound, or the check could not catch a swap. The timing_sense of the Liberty must match the report's sense, each run's output must leave the rail that the sense gives, and the recorded state of sg13g2_a221oi_1 must be its slowest candidate. Where the swapped a221oi_1 state lies within the bound at the middle point, the script says so, searches slew and load indices 0, N/4, N/2, 3N/4 and N-1 for the point where the swapped run lies farthest from the table, and checks the recorded state there as well. The check fails on a miss, a missing value, a failed run, or a case whose swapped state lies within the bound at every point tried.

You run the check from the project root with ``tests/cases/charz/state_check.sh``, and it writes the ngspice outputs, values.txt and report.txt under build/cases/charz/. CI runs it after tests/cases/charz/state_check_test.sh, which feeds the judge, the Liberty lookup and the report reader values just past the bound, unequal values in both orders, and garbled and missing inputs, and runs the whole script with a stand-in gupi.

The table is the output of tests/cases/charz/state_check.sh at the commit that adds this section. The error is (table - run) / run, and the point gives the slew and load indices.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - When or state
     - Edges
     - Point
     - Table (ps)
     - ngspice (ps)
     - Error
     - Verdict
     - Swapped state
     - Swapped (ps)
     - Swapped error
   * - sg13g2_xnor2_1
     - A->Y
     - !B
     - rise->fall
     - 5,5
     - 261.66
     - 261.67
     - -0.00%
     - ok
     - B
     - 304.15
     - -13.97%, caught
   * - sg13g2_xnor2_1
     - A->Y
     - !B
     - fall->rise
     - 5,5
     - 306.33
     - 306.29
     - +0.01%
     - ok
     - B
     - 265.04
     - +15.58%, caught
   * - sg13g2_xnor2_1
     - A->Y
     - B
     - rise->rise
     - 5,5
     - 265.06
     - 265.04
     - +0.01%
     - ok
     - !B
     - 306.29
     - -13.46%, caught
   * - sg13g2_xnor2_1
     - A->Y
     - B
     - fall->fall
     - 5,5
     - 304.13
     - 304.15
     - -0.00%
     - ok
     - !B
     - 261.67
     - +16.23%, caught
   * - sg13g2_a221oi_1
     - C1->Y
     - A1=1,A2=0,B1=1,B2=0
     - rise->fall
     - 5,5
     - 202.70
     - 202.70
     - -0.00%
     - ok
     - A1=0,A2=0,B1=0,B2=0
     - 201.42
     - +0.64%, within
   * - sg13g2_a221oi_1
     - C1->Y
     - A1=1,A2=0,B1=1,B2=0
     - rise->fall
     - 9,0
     - 321.06
     - 321.05
     - +0.00%
     - ok
     - A1=0,A2=0,B1=0,B2=0
     - 301.77
     - +6.39%, caught
   * - sg13g2_a221oi_1
     - C1->Y
     - A1=1,A2=0,B1=1,B2=0
     - fall->rise
     - 5,5
     - 436.62
     - 436.63
     - -0.00%
     - ok
     - A1=0,A2=0,B1=0,B2=0
     - 295.27
     - +47.87%, caught

Every table lies within 0.01% of its run. A swapped ``when`` would put the other state's table of the same output edge in its place, and that state's run lies 13.5% to 16.2% from each sg13g2_xnor2_1 table. At the same input edge the two states differ by 1.3% at most at this point, so that comparison could not tell them apart. On sg13g2_a221oi_1 C1 with a rising input, the fastest candidate lies within the bound at every searched point but one. That point is the largest slew and the smallest load, 5.84 ns and 0.5 fF, where it lies 6.39% from the table, 1.28 times the bound.

Reducer
-------

The reducer drives each net from the driver cell. Sink slew on sg13g2_buf_8 driving 2 mm of Metal1 is the hardest case. The gupi architecture (Part 2, reducer) reports that OpenSTA's Thevenin calculators miss it by 13% or more, so you build the current-source driver from the start. The characteriser measures the output current with the output held at fixed voltages and fits an output network to each arc, edge and slew. These driver tables are written under build/ and never committed, so the committed Liberty stays NLDM only. The receivers carry charge tables measured the same way. The driver then drives the net's whole RC tree, and the buf_8 net at ss and ff passes the stage bound before more cells are characterised. The Thevenin driver on the pi model stays in the net report as a comparison, with every sink's Elmore delay. The full driver and receiver tables of every cell and corner, and the full driver check, run outside CI with ``make driver`` and ``make driver-check``. CI builds and checks a fixed sample, which doc/driver.rst names.
