Mapping with Yosys
==================

Yosys maps RTL onto each corner's merged library, build/lib/gupi_CORNER.lib, and proves the netlist equal to the RTL. The six cells hold no inverter and no two-input NAND, and ABC cannot map without both ("ABC failed with status B"). ``gupi derive`` therefore writes a derived library with the two gates, each one a cell of the library with some pins tied. ABC maps onto the library and the derived library together. A techmap then puts each derived gate back as its cell with the tied pins, and hilomap ties every constant to its own sg13g2_tiehi or sg13g2_tielo (finding 18). Where an output repeats an input or another output, a sg13g2_buf_8 drives it, as placement needs a cell between two ports. The netlist holds only the library's cells and the two tie cells.

.. list-table::
   :header-rows: 1

   * - File
     - What it does
   * - ``gupi derive --lib FILE --out FILE``
     - Chooses the derived gates of a library and writes them as Liberty (src/mapping/derived_gates.cpp). It prints each gate's cell, ties and arcs.
   * - yosys/map.tcl
     - Maps a design onto a library and its derived gates, puts the cells back, ties the constants and writes the netlist.
   * - yosys/derived_cells.v
     - The techmap from each derived gate to its cell and ties.
   * - yosys/prove.tcl
     - Proves a netlist equal to its RTL.
   * - tests/cases/mapping/run.sh
     - Maps and proves every test design at every corner. CI runs it as its own step, and ``make mapping`` runs it too.

You map one design by hand with three commands. Set TMPDIR=/tmp first, as ABC hangs in a long one.

.. code-block:: sh

   build/cmake/gupi derive --lib build/lib/gupi_tt.lib --out build/mapping/derived_tt.lib
   yosys -c yosys/map.tcl -- RTL TOP build/lib/gupi_tt.lib build/mapping/derived_tt.lib NETLIST
   yosys -c yosys/prove.tcl -- RTL TOP NETLIST $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

Derived gates
-------------

Each derived gate comes from the first cell present in the order below, so a cell left out of one corner's library does not stop mapping at that corner (finding 7). When no cell gives a gate, ``gupi derive`` fails and names the gate. Before it writes a gate, it checks the cell's function in the library with the ties against the gate's function.

.. list-table::
   :header-rows: 1

   * - Gate
     - Derived cell, in order of preference
     - Cell and ties
     - Gate inputs A, B on
   * - inverter
     - gupi_inverter_from_xnor2_1
     - sg13g2_xnor2_1 with B low
     - A
   * -
     - gupi_inverter_from_nand3b_1
     - sg13g2_nand3b_1 with A_N low and C high
     - B
   * -
     - gupi_inverter_from_o21ai_1
     - sg13g2_o21ai_1 with A2 low and B1 high
     - A1
   * - two-input NAND
     - gupi_nand2_from_nand3b_1
     - sg13g2_nand3b_1 with A_N low
     - B, C
   * -
     - gupi_nand2_from_o21ai_1
     - sg13g2_o21ai_1 with A2 low
     - A1, B1
   * -
     - gupi_nand2_from_a221oi_1
     - sg13g2_a221oi_1 with B1, B2 and C1 low
     - A1, A2

A derived cell takes its timing from the written arcs of the cell that it uses. It copies the cell's area, the capacitances and max_transition of the input pins it uses, the output's max_capacitance and the four tables of each arc. Of an input pin's arcs it takes the one whose when holds with the ties, or else the arc without a when, and writes it without a when. The inverter from xnor2_1 thus takes the arc A -> Y when !B.

The arcs of nand3b_1, o21ai_1 and a221oi_1 have no when. Each holds at every grid point the largest delay and slew over the side states that sensitise its pin. Each pin of nand3b_1 and A1 of o21ai_1 has one such state, the one that the ties and the other gate input give. B1 of o21ai_1 has three, and A1 and A2 of a221oi_1 have three each, so the NAND2 gates from them take a bound over all three states, not their own state's timing alone.

Proof
-----

yosys/prove.tcl reads the RTL as the gold design and the netlist as the gate design. The gate's cells take their functions from the kit's Liberty of the corner, not from the library that ABC mapped onto, so a wrong function in a written library fails the proof too. A miter of the two designs goes to Yosys's SAT solver with ``sat -verify -prove-asserts``. The test designs are combinational, so the proof is complete. The check counts a proof as passed only when Yosys finished and printed one SUCCESS. A difference, an error, a run past 300 s and a log without that line all fail.

The check
---------

tests/cases/mapping/run.sh maps each design under tests/cases/mapping/ at tt, ss and ff, once onto the whole library and once onto the library less sg13g2_xnor2_1 and sg13g2_nand3b_1, which ``gupi merge --leave-out`` writes. It fails when a merged library lacks one of the six cells, when a mapping or a proof fails, and when a netlist holds a cell other than its library's and the tie cells, a constant without a tie cell, or logic outside the cells.

tests/cases/mapping/run_test.sh tests those judges on small netlists and logs, and runs the check with stand-in tools and libraries. It also applies tests/faults/techmap_pin_swap.patch to a copy of the project. That patch swaps the pins A_N and B of the NAND2 from nand3b_1, and the proof catches it on the adder at ss.

.. list-table::
   :header-rows: 1

   * - Design
     - What it holds
   * - adder
     - An eight-bit adder with carry in and carry out
   * - parity
     - Even and odd parity of sixteen bits
   * - mux_tree
     - An eight-to-one multiplexer of four-bit words
   * - comparator
     - Less, equal and greater of two unsigned eight-bit numbers

Results
-------

The figures below come from tests/cases/mapping/run.sh on libraries merged with ``make merge MERGE_FROM=lib`` from the characterisation of all six cells. All 24 mappings were proved equal to their RTL. Each design maps onto the same cells at tt, ss and ff. The run took 12 s, and run_test.sh 5 s.

.. list-table::
   :header-rows: 1

   * - Design
     - Library
     - Cells
     - Tie cells
     - Logic cells
   * - adder
     - whole
     - 67
     - 19
     - 29 xnor2_1, 9 nand3b_1, 9 o21ai_1, 1 a221oi_1
   * - adder
     - less xnor2_1 and nand3b_1
     - 228
     - 132
     - 96 o21ai_1
   * - comparator
     - whole
     - 77
     - 30
     - 23 xnor2_1, 12 nand3b_1, 8 o21ai_1, 4 a221oi_1
   * - comparator
     - less xnor2_1 and nand3b_1
     - 130
     - 71
     - 55 o21ai_1, 4 a221oi_1
   * - mux_tree
     - either
     - 28
     - 0
     - 28 mux2_1
   * - parity
     - whole
     - 17
     - 1
     - 16 xnor2_1
   * - parity
     - less xnor2_1 and nand3b_1
     - 225
     - 121
     - 104 o21ai_1

Without xnor2_1 and nand3b_1 the tie cells make up more than half of each netlist but mux_tree's, as every inverter from o21ai_1 ties two pins and every NAND2 one. The derived cells' areas leave the tie cells out, so ABC sees these gates as cheaper than they are.
