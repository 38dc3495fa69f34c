Midpoint scan of the recorded grids
===================================

``make midpoints`` simulates the centre of every cell of every delay and slew table, on the recorded grid in grids/, each ``when`` arc in its own side state and each arc without ``when`` as the largest delay and slew over its side states, and compares it with bilinear interpolation of the tables. The figure below is the worst error of each cell and corner as a share of the arc bound, the larger of 5% and 2 ps. A share under 1 meets the bound.

The grids are log spaced with 10 points on each axis, from 5 ps to the largest output slew at the cell's maximum capacitance, and from 0.5 fF to that capacitance. The figures come from ``make midpoints`` run on the grids and decks of the commit that adds this report.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt
     - ss
     - ff
     - Worst table
   * - sg13g2_buf_8
     - 0.37
     - 0.38
     - 0.35
     - rise_transition in the last slew interval
   * - sg13g2_nand3b_1
     - 0.67
     - 0.72
     - 0.64
     - B and C to Y cell_rise in the last slew interval

Every worst point lies in the last slew interval, where the ratio between grid points is largest and the delay bends most. The grid search of the design, which adds a point where the midpoint misses by more than the larger of 1% and 1 ps, is not built yet and stands on the pending list. Most tables still miss that finer trigger in their last slew interval.
