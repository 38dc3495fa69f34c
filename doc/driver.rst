Current-source driver
=====================

The current-source driver is the method that the SDF will use for every stage (gupi architecture, Part 2). Its parts are built, and its acceptance gate is not built yet, so it stands on signoff/pending.

How it works
------------

1. ``gupi driver --cell CELL --corner CORNER`` measures the output current I(t, V) of every arc and grid slew with the output held at 21 fixed voltages from 0 to VDD, while the input ramps as in the NLDM transients, both edges in one transient (decks/held_output.sp). It writes the tables under build/driver/ in gupi's own text format. They are never committed.
2. For each arc, edge and grid slew it fits an output network, C_out from the pin to ground in parallel with a series R_m and C_m, so that the network in parallel with I(t, V) drives the grid's capacitors to the NLDM delay and slew. The fit is a Levenberg-Marquardt least squares on the errors over the bound, and its values and worst residual go into build/driver/CORNER/CELL.network.
3. The driver drives the net's whole RC tree with the trapezoidal rule at a fixed step. The tree is factored once with leaf-first ordering, and the pin is a scalar Newton solve at each step. For an input slew between two grid slews the stage is solved at both and interpolated in the slew.
4. ``gupi stage`` prints the current-source figures beside the Thevenin ones, as ``csm_`` lines, where the tables exist.

First figures
-------------

The table in doc/reducer.rst, Sink figures of the Thevenin driver, gives sg13g2_buf_8 on the long net at ss and ff against ngspice. The current-source driver holds 22 of its 24 figures within 5% or 2 ps. It misses the far-end slew at ff, by 5.45% rising and 6.36% falling. The fit of the output networks took 2.4 s a corner for sg13g2_buf_8.

The held-output deck agrees with a DC operating point of the same cell within 0.5% at one point each for sg13g2_buf_8 and sg13g2_nand3b_1, in a unit test.

Not built yet
-------------

- The acceptance gate against ngspice at midpoint capacitors and on every test net, with its CI sample.
- The tables of sg13g2_nand3b_1 at all corners, and the current-source columns of the net report.
- A finer step at ff. The step is a fiftieth of the Thevenin or NLDM slew, which is slower than the current-source pin slew there, so it is about a 26th of it.
