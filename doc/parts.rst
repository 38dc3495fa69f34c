Parts of gupi
=============

gupi has six parts. The characteriser is built for two cells, and the others are described here with the rules that they must keep when they are built. Each part that is not built stands on signoff/pending.

.. list-table::
   :header-rows: 1

   * - Part
     - State
     - Reads
     - Writes
   * - characteriser
     - built for sg13g2_buf_8 and sg13g2_nand3b_1
     - kit netlist, kit models, kit Liberty header, cells/cells.table, grids/
     - lib/CORNER/CELL.lib and its report
   * - wire builder
     - not built
     - routed DEF, tech LEF, the technology file made from the kit's ITF
     - SPEF and the C, L, pi, T and ladder forms of each net
   * - reducer
     - not built
     - SPEF, Liberty, netlist
     - pi model, Ceff, sink delays and slews
   * - delay calculator
     - not built
     - the reduced nets and the Liberty tables
     - SDF and the net report
   * - verification
     - signoff runs on every landing; the own checks are not built
     - all of the above
     - error reports and histograms

Accuracy
--------

You hold every delay and slew figure to 5% or 2 ps, the larger. This covers Liberty arcs, stages at the sink and the driver pin waveform of the model playback. No figure gets a wider bound, whatever its reason. A cell, arc or corner that misses is left out of the written library and listed by name with its measured error until it passes.

Reducer
-------

The reducer drives each net's reduced model from the driver cell. Sink slew on sg13g2_buf_8 driving 2 mm of Metal1 is the hardest case. The gupi architecture (Part 2, reducer) reports that a Thevenin driver with one or two moments at the sink misses it by 13% or more. You therefore build the current-source driver from the start. The characteriser writes output current tables under Liberty's CCS names beside the NLDM tables, the reducer drives the reduced net with them, and the buf_8 net at ss and ff passes the stage bound before more cells are characterised. The Thevenin driver stays as a comparison, and every sink's Elmore delay stays in the net report.
