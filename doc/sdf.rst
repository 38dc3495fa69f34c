Delay calculation and SDF
=========================

``gupi sdf`` times a gate-level netlist on its parasitics at one corner and writes the SDF and the delay report, as the gupi architecture describes in its section "Delay calculation and SDF". It reads the Verilog that Yosys writes, the SPEF of every net and the corner's merged library. Each stage is solved on its net's whole RC tree with the current-source driver of doc/driver.rst wherever its tables exist, and with the Thevenin driver of doc/reducer.rst elsewhere. Rise and fall slews travel apart along the netlist.

How a design is timed
---------------------

1. The Verilog reader (src/netlist) takes the structural subset of ``write_verilog -noattr``: one module, input, output and wire declarations with buses, cell instances with named connections, ``assign`` between nets and sized constants, and escaped names. Anything else stops the job with the file and line.
2. The linker (src/dcalc/design.h) checks every instance's cell and pins against the library. sg13g2_tiehi and sg13g2_tielo drive constants, and the fill and decap cells are passed over. Assigns join nets or tie them to a constant. Each net with a driver and a reader must be in the SPEF under one of its names, and each SPEF net must hold exactly the netlist's pins. The nets are put in order so that each comes after the nets at its driver's inputs, and a combinational loop stops the job with the nets that form it.
3. Each stage is solved for every arc into its output, every output edge, and the input edge that causes it. A positive_unate arc reads the input's rise slew for the output's rise, a negative_unate arc reads the fall slew, and a non_unate arc is solved for both. The nets of one level are solved on ``--jobs`` threads, and the result does not depend on their count.
4. Each pin carries a rise slew and a fall slew, each the worst over the solves that reach it. An IOPATH is the worst pin delay of its arc over the input edges. An INTERCONNECT is the sink's delay less the pin's in one solve, the worst over the solves.
5. The report sums IOPATH and INTERCONNECT figures into an arrival at every pin, from 0 at the input ports, each the worst over the arcs that reach it. OpenSTA is held to this sum on the chain design.
6. Both files are written beside their paths and renamed into place once both are complete, so a failed job leaves no file behind.

You run it as follows.

.. code-block:: sh

   gupi sdf --verilog tests/cases/nets/chain.v --spef build/sdf/chain/chain.spef --lib build/lib/gupi_ss.lib \
       --corner ss --slew 0.1 --out build/sdf/chain_ss.sdf --report build/sdf/chain_ss.rst \
       --driver-misses build/driver_check/ci_buf_8/leave_out.txt --jobs 2

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--verilog FILE``
     - the gate-level netlist
   * - ``--spef FILE``
     - the parasitics of every net, such as ``gupi extract`` writes them
   * - ``--lib FILE``
     - the corner's merged library, which must hold ``operating_conditions`` of the corner
   * - ``--corner CORNER``
     - the corner, which names the driver and receiver tables and the rows of the list of misses
   * - ``--slew NS``
     - the slew at every input port, both edges
   * - ``--out FILE``
     - the SDF
   * - ``--report FILE``
     - the delay report, optional
   * - ``--driver-misses FILE``
     - the driver check's list of misses, its leave_out.txt
   * - ``--driver DIR``, ``--receiver DIR``
     - the driver and receiver tables, build/driver and build/receiver by default
   * - ``--jobs N``
     - threads that solve the nets of one level, 1 by default

.. list-table::
   :header-rows: 1

   * - Result
     - What it holds
   * - the SDF
     - SDF 3.0 with a TIMESCALE of 1 ps and three decimals, no date, the corner's voltage, temperature and name, and the kit header's thresholds in a comment. One CELL of the design holds every INTERCONNECT, nets in netlist order and sinks in name order. One CELL an instance holds its IOPATH entries in the library's order, a COND IOPATH with the Liberty's sdf_cond for an arc with ``when``.
   * - the delay report
     - the counts of solves by driver and of lookups beyond the grids, the stages on the list of misses, the arrivals at the output ports, and for every net each solve's driver, input slew, pin delay and slew with the Thevenin figures beside, and each sink's INTERCONNECT, slew and arrival
   * - standard output
     - the counts of solves by driver, and the count and names of the stages on the list of misses

Special cases
-------------

- A stage without driver tables for its arc, corner and edge is solved with the Thevenin driver, and the report says why on its net. Arcs with ``when`` are solved with the Thevenin driver until their driver tables are read.
- A stage whose cell has a row at the corner on the driver check's list of misses is still timed like every other. ``gupi sdf`` prints the count and names of such stages, and the report lists each with the rows and marks its solves. The list names a test net and no arc, since the check drives one arc a cell, so a row marks every arc of its cell. The row stays on signoff/pending until the miss is closed.
- A net that an input port drives takes the port's slew to each sink through the wire alone, with its Elmore delay and its step-response slew added in quadrature.
- An output with no wire and no receiver, such as an output port on an unrouted net, is read from the tables at zero load. Those lookups lie beyond the grid and are counted.
- An arc from an input tied to a constant never switches. It is not timed, has no IOPATH, and the report counts it.
- ``gupi extract`` writes each unrouted net of a DEF into the SPEF as an ideal net, its pins joined to the driver by zero-ohm resistors with no capacitance. The test designs' ports are unrouted, so their nets are ideal.

The chain design
----------------

tests/cases/nets/make_nets.tcl writes the chain beside the test nets. Five stages of sg13g2_buf_8 and sg13g2_nand3b_1 in turn each drive a routed net into the next stage, and a sg13g2_buf_8 at the end drives the output port. The nand3b_1 stages run from B, with A_N low and C high.

.. list-table::
   :header-rows: 1

   * - Net
     - Driver
     - Route
   * - n1
     - u_stage_1 (sg13g2_buf_8)
     - 20 um of Metal2, 39.84 um of Metal3
   * - n2
     - u_stage_2 (sg13g2_nand3b_1)
     - 8.98 um of Metal2, 15.02 um of Metal3
   * - n3
     - u_stage_3 (sg13g2_buf_8)
     - 40 um of Metal2, 300 um of Metal3
   * - n4
     - u_stage_4 (sg13g2_nand3b_1)
     - 58.98 um of Metal2, 99.98 um of Metal3
   * - n5
     - u_stage_5 (sg13g2_buf_8)
     - 1000.16 um of minimum-width Metal1

Checks
------

CI runs three scripts after the driver check's sample.

- tests/cases/sdf/sdf_checks_test.sh tests the checks below on made-up inputs, a case just past each limit, and missing and garbled inputs.
- tests/cases/sdf/run_designs.sh runs ``gupi sdf`` at ss on every test design and on the chain at tt, ss and ff, each twice with one and two workers, and compares the bytes. OpenSTA reads each SDF with the library, the Verilog and the SPEF (tcl/read_sdf.tcl). The script fails on any warning, and on any arc that the SDF leaves unannotated but those from tied inputs. On the chain it holds OpenSTA's arrival at port out to the report's within 0.1 ps on each edge.
- tests/cases/sdf/chain_against_ngspice.sh simulates u_stage_4, n4, u_stage_5, n5 and u_load in ngspice with the kit's netlists on the ladders at ss, from ramps of the slews that ``gupi sdf`` carried to u_stage_4/B. Each figure is held to 5% or 2 ps, the larger. u_stage_5's IOPATH, n5's INTERCONNECT and the slew at u_load/A stand for their kinds, and the script fails unless twice each, and each with its edges swapped, would miss. A figure that misses must stand on signoff/pending as ``project:sdf_figures:chain/ss/FIGURE``, and the script fails when a row and a miss disagree.

The unit tests hold the slew propagation to hand-made solvers: unequal rise and fall slews in both orders through a positive_unate and a negative_unate arc, a non_unate arc and arcs with ``when``, and two arcs into one pin with unequal slews in both orders. The SDF writer is held to a hand-made pair of stages by value and by bytes, and on the nokit library the Thevenin IOPATH and the port's INTERCONNECT are held to a hand calculation.

Measured results
----------------

The tables come from ``.ci/run`` at the commit that adds this page, with ``JOBS=2``.

OpenSTA reads every SDF with no warning. On the chain its arrival at out, summed from the SDF, lies within 0.001 ps of the report's on both edges at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - gupi rise (ps)
     - OpenSTA rise (ps)
     - gupi fall (ps)
     - OpenSTA fall (ps)
   * - tt
     - 595.542
     - 595.543
     - 655.232
     - 655.233
   * - ss
     - 895.029
     - 895.029
     - 988.847
     - 988.846
   * - ff
     - 414.496
     - 414.497
     - 450.192
     - 450.192

At ss every solve of the chain uses the current-source driver. CI builds no driver tables at tt, nor for sg13g2_nand3b_1 at ff, so those stages use the Thevenin driver and the report says so. Both nand3b_1 stages stand on the list of misses at every corner.

The chain against ngspice at ss gives these figures, in ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Edge
     - ngspice
     - gupi
     - Error
   * - IOPATH u_stage_4 (B to Y)
     - rise
     - 136.070
     - 133.693
     - -1.75%
   * - IOPATH u_stage_4 (B to Y)
     - fall
     - 287.860
     - 287.372
     - -0.17%
   * - INTERCONNECT n4
     - rise
     - 1.500
     - 1.497
     - -0.20%
   * - INTERCONNECT n4
     - fall
     - 1.537
     - 1.543
     - +0.39%
   * - IOPATH u_stage_5 (A to X)
     - rise
     - 189.420
     - 171.495
     - -9.46%, miss
   * - IOPATH u_stage_5 (A to X)
     - fall
     - 255.438
     - 238.624
     - -6.58%, miss
   * - INTERCONNECT n5
     - rise
     - 35.980
     - 36.772
     - +2.20%
   * - INTERCONNECT n5
     - fall
     - 33.999
     - 34.647
     - +1.91%
   * - slew at u_stage_5/A
     - rise
     - 168.519
     - 163.755
     - -2.83%
   * - slew at u_stage_5/A
     - fall
     - 358.076
     - 341.428
     - -4.65%
   * - slew at u_load/A
     - rise
     - 110.342
     - 107.639
     - -2.45%
   * - slew at u_load/A
     - fall
     - 100.388
     - 97.292
     - -3.08%

u_stage_5's IOPATH misses, 9.5% early rising and 6.6% falling, and stands on signoff/pending. Driven alone from ideal ramps of the slews that ``gupi sdf`` carried to its pin A, the same stage in ngspice gives 173.449 ps rising and 243.507 ps falling, within 1.1% and 2.0% of gupi. The stage is right for a ramp. The miss comes from the waveform that u_stage_4 drives through n4, whose shape a slew does not carry, while its 20% to 80% slew lies within 4.7%. n4's INTERCONNECT is below the 2 ps floor, so a factor of 2 in it would pass. n5's stands for the kind.

Finding 2 of the design review puts a six-stage path of inverting gates about 10% slow when it carries the larger of rise and fall slew on both edges. The unit test DcalcInvertingChain times six sg13g2_nand3b_1 stages from B at tt, each into 5 fF of wire and the next B pin, from a 100 ps input. Kept apart the path takes 584.919 ps, and merged it would take 611.185 ps, 4.49% slower. The test also prints the path at 2, 20, 50 and 100 fF of wire, where merging costs 3.91%, 5.55%, 6.19% and 6.53%, so the review's 10% is not reached with this cell.

Limits
------

- A slew carries no waveform shape. After a weak stage on a resistive net the next IOPATH can be early by more than the bound, as u_stage_5 shows.
- ``gupi driver`` measures the driver tables of arcs with ``when``, but ``gupi sdf`` does not read them yet, so those arcs are solved with the Thevenin driver. sg13g2_xnor2_1 and the S pin of sg13g2_mux2_1 have such arcs, and the example's SDF holds a COND IOPATH for each of them.
- On an sg13g2_xnor2_1 with one input tied, as in the derived inverter, ``gupi sdf`` keeps every arc of the other input, the non_unate arc without ``when`` and the arc whose ``when`` the tie rules out among them. The report's falling arrival after such an instance is then later than OpenSTA's on the same library, SPEF and SDF, and the instance's IOPATH without COND holds the falling delay of the state that the tie rules out. This fails on the example design, whose derived inverters are such instances, and the chain design holds none.
- The list of misses names no arc, so a row marks every arc of its cell, including arcs that the driver check never drove.
- OpenSTA lists the arcs from tied inputs as unannotated. The check accepts exactly those, found from the Verilog of the test designs, which holds one instance a line.
- The input ports' and output ports' nets of the test designs are unrouted, so their SPEF nets are ideal and the last stage of each design drives no load.
