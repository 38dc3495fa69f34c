Example design
==============

The example design is a lane checker of a few hundred cells, placed and routed by the OpenROAD flow on ihp-sg13g2, that gupi extracts and times as a whole block. Eight lanes of eight bits each choose a word from ``data_a`` or ``data_b``. Each lane gives the chosen word, its parity against an expected bit, whether the two words are equal, and two flags. The select bus also leaves the block unchanged, through a sg13g2_buf_8 on each bit. The RTL is tests/cases/example/example.v.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Bits
     - Edge of the die
   * - data_a
     - input
     - 64
     - left
   * - data_b
     - input
     - 64
     - bottom
   * - select, enable
     - input
     - 8 each
     - left
   * - expected
     - input
     - 8
     - bottom
   * - data_out
     - output
     - 64
     - right
   * - select_out
     - output
     - 8
     - right
   * - parity_error, lane_equal, lane_flag, lane_hold
     - output
     - 8 each
     - top

The ports sit on opposite edges of a die of 300 um, so that the cells between them drive long nets.

Running it
----------

``make example-flow`` runs tests/cases/example/run.sh outside CI. You need the OpenROAD flow at ``$FLOW_HOME``, Yosys, OpenROAD and OpenSTA. The run of the Results section took 250 s on 3 threads, and it does these steps.

1. It merges the committed libraries, and yosys/map.tcl maps the RTL onto build/lib/gupi_tt.lib. yosys/prove.tcl proves the mapped netlist equal to the RTL.
2. The flow places and routes the mapped netlist with tests/cases/example/config.mk, in build/example/flow.
3. OpenROAD's ``check_antennas`` reports the final layout's violations.
4. ``gupi extract`` extracts the routed DEF.
5. The run checks that the routed DEF holds only the six cells, the tie cells and the fill cells, that OpenSTA reads both SPEFs onto the final netlist with no warning, so that every net and pin of each SPEF is in the netlist, and that Yosys proves the final netlist equal to the mapped one.
6. When every check passes, it copies its results into tests/cases/example/ and compares the two SPEFs.

tests/cases/example/run_test.sh tests the run's judges, the OpenSTA name check, the equivalence proof and the SPEF comparison on small inputs, and CI runs it.

The flow's configuration
------------------------

config.mk gives the flow the mapped netlist in place of its own synthesis (``SYNTH_NETLIST_FILES``) and keeps every instance as mapped.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - ``DONT_USE_CELLS``
     - every cell of the platform's Liberty but the six, the tie cells and the fill cells
     - The flow may add or swap in no other cell.
   * - ``PRE_FLOORPLAN_TCL``
     - dont_touch.tcl, ``set_dont_touch`` on every instance and net
     - The resizer sizes, removes and buffers nothing.
   * - ``GPL_TIMING_DRIVEN``, ``DONT_BUFFER_PORTS``, ``SKIP_PIN_SWAP``, ``SKIP_GATE_CLONING``, ``SKIP_CTS_REPAIR_TIMING``, ``SKIP_ANTENNA_REPAIR``
     - 0, 1, 1, 1, 1, 1
     - The flow changes no cell to meet timing or antenna rules.
   * - ``SKIP_ANTENNA_REPAIR_POST_DRT``
     - 1
     - ``SKIP_ANTENNA_REPAIR`` leaves the repair after detailed routing on, which would add diodes.
   * - ``PRE_GLOBAL_ROUTE_TCL``
     - wide_nets.tcl, a rule of 0.4 um width and 0.42 um spacing on Metal2 to Metal4 for the eight select_out nets
     - The DEF then has wide wires for the reader and the extractor.
   * - ``DIE_AREA``, ``CORE_AREA``
     - 300 um, core 20 um inside it
     - ihp-sg13g2's power ring needs a core of 100 um or more, 20 um inside the die.
   * - ``IO_CONSTRAINTS``
     - io.tcl, the edges of the table above
     -
   * - ``PLACE_DENSITY``
     - 0.40
     -
   * - ``OR_SEED``
     - 1
     - The detailed router is the one step with a seed.

The block has no register, so constraint.sdc times every path from an input to an output against a virtual clock of 5 ns. The platform has no tap cell, as its rows are cut instead.

yosys/map.tcl puts a sg13g2_buf_8 on every output that repeats an input or another output. select_out repeats select, so the eight buffers are the design's only sg13g2_buf_8. An assign between two ports would leave placement no cell between them.

Results
-------

The figures of this section come from ``make example-flow`` at the commit that adds the example, whose record is tests/cases/example/flow_record.txt. The flow was the OpenROAD flow installed on the machine with OpenROAD 26Q2 (its ``-version`` gives no commit) and Yosys 0.69+post. The flow took 243 s on 3 threads, of which global routing took 34 s and detailed routing 85 s, and the whole run 250 s. An earlier run of the same configuration, while another job loaded the machine, took 360 s for the flow and gave the same reader excerpt and the same sums of both SPEFs.

.. list-table::
   :header-rows: 1

   * - Cell
     - Mapped netlist
     - Routed DEF
   * - sg13g2_xnor2_1
     - 153
     - 153
   * - sg13g2_mux2_1
     - 64
     - 64
   * - sg13g2_nand3b_1
     - 42
     - 42
   * - sg13g2_a221oi_1
     - 9
     - 9
   * - sg13g2_o21ai_1
     - 8
     - 8
   * - sg13g2_buf_8
     - 8
     - 8
   * - sg13g2_tielo
     - 53
     - 53
   * - sg13g2_fill_1, sg13g2_fill_2, sg13g2_decap_4, sg13g2_decap_8
     - none
     - 120, 153, 86, 4776

The longest path has 5 cells (Yosys ``ltp``). The parity path of a lane is one of them: sg13g2_mux2_1, three sg13g2_xnor2_1 of the parity tree and the sg13g2_xnor2_1 against the expected bit. The 53 tie cells hold the pins that the derived inverter and NAND2 tie low (doc/mapping.rst). ``check_antennas`` found no net and no pin violation. The mapped netlist was proved equal to the RTL, and the final netlist to the mapped one.

The 489 nets hold 41645 um of routing. Half of them are shorter than 73 um, 222 are 100 um or longer, and the longest, select[6], is 309 um with 307 ohm in gupi's SPEF.

.. list-table::
   :header-rows: 1

   * - File under tests/cases/example/
     - What it holds
   * - example.v
     - The RTL
   * - config.mk, constraint.sdc, io.tcl, dont_touch.tcl, wide_nets.tcl
     - The flow's configuration
   * - run.sh, run_test.sh, equivalent.tcl, read_spef.tcl, compare_spef.sh
     - The run, its tests, and its checks
   * - openrcx_context.tcl
     - OpenRCX without the power grid or the fill cells, a study of the SPEF comparison
   * - mapped.v
     - The mapped netlist, written by yosys/map.tcl
   * - final.v, example.def, example_openrcx.spef
     - The flow's final netlist, routed DEF and OpenRCX's SPEF (6_final.v, 6_final.def, 6_final.spef)
   * - example_gupi.spef
     - The SPEF that ``gupi extract`` writes from example.def
   * - flow_record.txt, spef_comparison.txt
     - The run's record and the SPEF comparison, written by run.sh

Two SPEFs
---------

OpenRCX writes 6_final.spef in the flow's last step with the platform's rules and setRC.tcl. compare_spef.sh reads each net's totals from both SPEFs with ``gupi nets``, and the table is its output in spef_comparison.txt. Differences are OpenRCX's against gupi's.

.. list-table::
   :header-rows: 1

   * - Sum over the 489 nets
     - OpenRCX
     - gupi
     - Difference
   * - R (ohm)
     - 60183.6
     - 36871.6
     - +63.2%
   * - Ground C (fF)
     - 4036.80
     - 3556.30
     - +13.5%
   * - Coupling C (fF)
     - 1879.88
     - 2500.56
     - -24.8%
   * - Total C (fF)
     - 5916.67
     - 6056.86
     - -2.3%

The median net differs by +81.0% in R and -3.9% in total C. The R of 486 nets and the total C of 185 differ by more than 10%. Ground and coupling are compared only in their sum, as OpenRCX grounds every coupling capacitor under 0.1 fF.

These are the reasons for the differences over 10%.

- R of 486 nets. A least-squares fit of each net's OpenRCX R as a times gupi's wire R plus b times its vias gives a = 1.001 and b = 20.12 ohm. The wires agree, and OpenRCX takes 20 ohm a via where gupi takes the ITF's 9 ohm (doc/wire.rst). The router places the tech LEF's fixed vias, such as Via1_YY, each of which gives its own RESISTANCE of 20 ohm. The platform's setRC.tcl sets 2 ohm on the cut layers, which OpenRCX took for the test nets' vias of the DEF's VIAS section (doc/wire.rst), and the fit shows that it does not reach these vias.
- Total C of the 115 nets where gupi's is more than 10% higher. Coupling makes up a median 57% of gupi's total C on these nets, against 43% on the nets within 10%. gupi keeps a lone wire's full ground capacitance beside the coupling (equation 5.1), which the field-solver study puts 16% to 20% high at the minimum spacing, while OpenRCX's rules lower a wire's ground capacitance next to a neighbour (doc/wire.rst).
- Total C of the 70 nets where OpenRCX's is more than 10% higher. Coupling makes up a median 15% of gupi's total on these, so they run mostly alone, over the power grid and crossed by other nets. gupi skips SPECIALNETS, so it sees neither the grid's Metal1 rails below a wire nor its crossings with them. tests/cases/example/openrcx_context.tcl extracts the final layout with OpenRCX as the flow does but without the grid's wires. OpenRCX's ground C then falls by 91.6 fF (2.3%) in sum, and 54 nets stay over 10% higher where 70 were, so the grid accounts for about 16 of them. For the rest, the likely causes are two known low figures of gupi, which this run does not separate. Its crossover capacitance (equation 5.4) is less than half of FastCap's for one crossing of minimum-width Metal1 and Metal2, and it drops coupling beyond 2.5 times the minimum spacing, which FastCap still finds at 3 and 4 times it (doc/wire.rst).

The same script with the fill cells taken out as well changed no figure, so OpenRCX does not count the cells' own metal, which gupi does not read either. Its two runs were made by hand on 6_final.odb of the run above, and run.sh does not make them.

OpenRCX's missing Metal1 coupling (doc/wire.rst) plays no part here, as the router leaves no signal wire on Metal1.

Hand check
----------

The unit test OpenRoadExtract.ExampleSpefAgainstHand reads example_gupi.spef and holds two nets to hand values from the DEF's segments and tech/sg13g2.tech, within 0.001%.

.. list-table::
   :header-rows: 1

   * - Net
     - Wires
     - Hand R (ohm)
     - Hand ground C (fF)
   * - _182_, the tie net of _511_
     - 5.405 um of Metal2 and two vias
     - 0.088 x 5.405 / 0.2 + 2 x 9 = 20.3782
     - 0.08581 x 5.405 = 0.46380
   * - data_out[9]
     - 191.70 um of Metal3, 1.68 um of Metal2 and four vias
     - 84.348 + 0.7392 + 36 = 121.0872
     - 0.0843994 x 191.70 + 0.08581 x 1.68 = 16.32353

0.08581 fF/um is Metal2's C_area of 0.02521 fF/um2 times 0.2 um plus twice its C_fringe of 0.040384 fF/um, and 0.0843994 fF/um is Metal3's of 0.023727 and 0.039827.

Timing
------

``make`` measures the driver and receiver tables of the six cells, extracts example.def, writes the net report at tt, ss and ff into build/example/report_CORNER.rst, and counts the figures left out. A cell whose tables fail is listed, and its nets are reported without current-source figures. The net report says of each tie cell's net that it holds a constant and has no timing.

A run of ``make JOBS=3`` at the commit that adds this page took 1178 s, with some of the tt tables in the simulation cache of an earlier run. The driver tables of sg13g2_xnor2_1 and sg13g2_mux2_1 failed at every corner, as their state-dependent arcs are not built yet. Those of sg13g2_a221oi_1 failed at every corner and those of sg13g2_o21ai_1 at tt and ss, in the fit of their output networks. Every receiver table was built. The net report timed 436 nets at each corner, gave 161 of them at tt and 153 at ss and ff without current-source figures, and left out no figure, as no leave-out list of the example's nets exists yet.

``make`` then writes the SDF at tt, ss and ff (example-sdf), and example-sdf-openrcx writes it at ss on OpenRCX's SPEF. The merged library holds sg13g2_tiehi and sg13g2_tielo, which ``gupi tie`` writes with their area from the kit's LEF, their constant proved by one DC operating point of the kit netlist, and no timing. OpenSTA therefore links final.v with no black box.

The SDF in CI
-------------

tests/cases/example/sdf_check.sh checks the example's SDF, and CI runs it after the test designs' SDF. You run it from the project root after ``make merge`` and the driver tables.

1. It extracts example.def (example-extract) and lists the driver check's misses from signoff/pending (example-misses).
2. It writes the SDF and the delay report at tt, ss and ff on gupi's SPEF and at ss on OpenRCX's, with two workers.
3. It writes each again with one worker and fails unless both runs give the same bytes.
4. OpenSTA reads the merged library, final.v, the SPEF and each SDF (tcl/read_sdf.tcl), and any warning or error fails the check.

tests/cases/example/sdf_check_test.sh runs the check at ss into a folder of its own, and holds it to fail on a missing gupi, library or driver folder, on a library without sg13g2_tielo, and on a second run that writes other bytes. CI runs both scripts.

.. list-table::
   :header-rows: 1

   * - Result under build/example/
     - What it holds
   * - CORNER.sdf, sdf_CORNER.rst
     - the SDF and delay report on gupi's SPEF, for tt, ss and ff
   * - ss_openrcx.sdf, sdf_ss_openrcx.rst
     - the SDF and delay report at ss on OpenRCX's SPEF
   * - CORNER.sta.txt, ss_openrcx.sta.txt
     - OpenSTA's log of each read

A run of the check with two workers took 48 s, and a run of its tests 46 s, with the driver tables of sg13g2_buf_8 and sg13g2_nand3b_1 at ss and of sg13g2_buf_8 at ff under build/driver, the cells that CI measures. A single run of ``gupi sdf`` at ss with two workers took 5.2 s.

The SDF on both SPEFs
---------------------

The table gives the arrival at the latest port of each output group at ss, and at data_out[9], in ps, from the table "Arrivals at the output ports" of sdf_ss.rst and sdf_ss_openrcx.rst, which sdf_check.sh wrote in a run of .ci/run on two cores at the commit whose arcs without ``when`` bound every side state. Both runs solved 216 arcs and edges with the current-source driver and 3138 with the Thevenin driver. Differences are OpenRCX's against gupi's.

.. list-table::
   :header-rows: 1

   * - Port
     - gupi's SPEF, rise and fall
     - OpenRCX's SPEF, rise and fall
     - Difference, rise and fall
   * - parity_error[3]
     - 1442.083, 1447.723
     - 1399.587, 1406.337
     - -2.9%, -2.9%
   * - lane_equal[1]
     - 1098.635, 1093.263
     - 1061.913, 1060.377
     - -3.3%, -3.0%
   * - lane_flag[2]
     - 621.213, 329.166
     - 631.964, 334.788
     - +1.7%, +1.7%
   * - lane_hold[2]
     - 500.119, 344.100
     - 482.610, 332.927
     - -3.5%, -3.2%
   * - data_out[28]
     - 500.149, 508.882
     - 477.457, 489.888
     - -4.5%, -3.7%
   * - select_out[3]
     - 125.474, 134.107
     - 129.775, 138.354
     - +3.4%, +3.2%
   * - data_out[9]
     - 349.185, 377.573
     - 384.323, 409.122
     - +10.1%, +8.4%

The longest path, to parity_error[3], runs through the parity tree, and its arrival differs by less than 3%. Over all 104 output ports and both edges the arrivals differ by -6.8% to +10.1%, 2.0% in the mean of the magnitudes.

One arrival differs by more than 10%, the rise at data_out[9], the hand-check net above. Its net has 165.6 ohm and 30.64 fF in OpenRCX's SPEF against 121.1 ohm and 23.68 fF in gupi's. The 44.5 ohm are its four vias at OpenRCX's 20 ohm against the ITF's 9 ohm. The 6.96 fF put it among the 70 nets where OpenRCX's total C is more than 10% higher, which run mostly alone over the power grid, which gupi does not read, and where gupi's crossover capacitance is low. The net's driver, a sg13g2_mux2_1 that the Thevenin driver times, sees a Ceff of 34.7 fF against 28.0 fF on its A0 rise arc, which adds 30.0 ps to its pin delay, most of the 35.1 ps at the port.

Benchmark
---------

``make bench`` times ``gupi sdf`` beside OpenSTA on a design of about 10,000 nets. It is a measurement, not a test, so it judges nothing and CI does not run it. You run it after ``make check`` has installed the packages.

1. It builds gupi and its unit tests on two jobs and merges the committed libraries (``make merge MERGE_FROM=lib``).
2. bench/tile.py writes build/bench/example_tiled.v and build/bench/example_tiled.spef, 20 copies of final.v and example_gupi.spef side by side. Copy K prefixes every instance, net and port with ``tK_``, and the SPEF keeps the example's header once.
3. bench/run.sh runs ``gupi sdf`` at ss with a port slew of 0.1 ns, ``--jobs 2`` and the driver check's misses from signoff/pending. It then runs OpenSTA with ``-threads 2`` on bench/opensta.tcl, which does read_liberty, read_verilog, link_design, read_spef and write_sdf on the same library, Verilog and SPEF. ``/usr/bin/time -v`` gives each tool's wall time and peak memory.

The tie cells stay in the tiled netlist, so both tools read the same file. gupi drives their constants, and OpenSTA links them to the tie cells of the merged library. In the run below the merged library did not yet hold the tie cells, so OpenSTA warned once and made sg13g2_tielo a black box. bench/run.sh prints the count of OpenSTA's warnings and the first of them.

The figures below come from one run of ``make bench`` at the commit that adds bench/tile.py and bench/run.sh. The machine has 8 cores, and a CI run and other builds shared it on the other cores. Its five-minute load average was 9.9 as the run ended. Each tool used two threads. The driver and receiver tables at ss from an earlier build stood in build/, so gupi solved 4320 arcs and edges with the current-source driver and 62760 with the Thevenin driver, besides 6080 port nets and edges. OpenSTA was version 3.1.0.

.. list-table::
   :header-rows: 1

   * - Figure
     - gupi sdf
     - OpenSTA
   * - Nets in the SPEF
     - 9780
     - 9780
   * - Instances
     - 6740
     - 6740
   * - Wall time (s)
     - 79.93
     - 36.94
   * - Peak memory (MB)
     - 2126.8
     - 357.8

gupi took 2.16 times OpenSTA's wall time. OpenSTA spent 21.7 s in read_spef and 15.0 s in write_sdf. Both SDFs hold 15040 INTERCONNECT entries. A run on a machine of its own will give other times, so compare only figures from the same machine and load.
