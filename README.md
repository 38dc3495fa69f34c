# gupi

gupi computes stage and wire delay for nets of the IHP SG13G2 process. It characterises sg13g2_stdcell cells into NLDM Liberty with ngspice, extracts routed nets into RC trees and SPEF with the method of the thesis "Parasitic Extraction in Deep-Submicron CMOS Circuits", reduces each net to a pi model and Ceff, and times gate-level netlists into SDF. Today it characterises all six cells (sg13g2_buf_8, sg13g2_nand3b_1, sg13g2_xnor2_1, sg13g2_mux2_1, sg13g2_a221oi_1 and sg13g2_o21ai_1) at three corners with Liberty's receiver model on every input pin, has `signoff` judge the result, maps small designs onto the libraries with Yosys, extracts, reduces and times the project's test nets with a current-source driver, and writes the SDF of the test designs.

## Commands

On a fresh machine you need two commands.

| Command | What it does |
|---|---|
| `make` | Builds gupi, merges the committed libraries and the tie cells into build/lib/gupi_CORNER.lib, measures the driver and receiver tables of the six cells, and writes the example design's net report and its SDF (build/example/CORNER.sdf, with the delay report beside it) at tt, ss and ff, with a summary of what it leaves out. It no longer characterises the cells; `make lib` and `make charz` do. |
| `make check` | Runs .ci/run: installs the packages, builds, runs the unit tests, characterises every cell at ss from an empty cache, runs `signoff` and prints the pending list. |

`make` needs the packages that `make check` installs, so on a new machine you run `make check` once first. From a fresh clone on two cores (`taskset -c 2,3 make JOBS=2`), `make` took 40 minutes 28 seconds at the commit that merges the benchmark, most of it in the driver and receiver tables of the six cells, and peaked at 575 MB.

Other targets serve the work on the method.

| Target | What it does |
|---|---|
| `make test` | Builds and runs the unit tests. |
| `make grid` | Finds the grid of each cell and corner and records it in grids/. It runs outside CI. |
| `make lib` | Characterises into lib/, the committed libraries. |
| `make charz` | Characterises into build/charz/, and `make merge` merges those. |
| `make merge` | Writes the tie cells of each corner with `gupi tie` into build/ties/CORNER/sg13g2_tie.lib and merges them beside the six cells of `MERGE_FROM` into build/lib/gupi_CORNER.lib. |
| `make example-flow` | Maps the example design, places and routes it with the OpenROAD flow at `$FLOW_HOME`, checks and extracts it, and commits its results under tests/cases/example/. It runs outside CI. |
| `make midpoints` | Simulates the centre of every grid cell against the tables and prints the worst error of each table. |
| `make bound-check` | Runs `gupi bound-check` on every cell and corner: every side state that sensitises each pin, at every grid point and grid cell centre, against the arc without `when`. It fails where a run lies above the table by more than 5% or 2 ps, the larger. CI runs sg13g2_mux2_1 A0 at ss. |
| `make mapping` | Maps the test designs under tests/cases/mapping/ onto every corner's merged library with Yosys and proves each netlist equal to its RTL. |
| `make signoff` | Runs `signoff run signoff/gupi.toml`. |
| `make tech` | Generates tech/sg13g2.tech, the wire builder's technology file, from the kit's ITF and tech LEF. |
| `make wire-table` | Prints the per-unit-length table of every routing layer that doc/wire.rst gives. |
| `make sdf` | Runs `gupi sdf` on every test design, has OpenSTA read each SDF, and holds the chain's SDF to ngspice. It needs the libraries, driver tables and driver check that `make check` builds. |
| `make bench` | Times `gupi sdf` beside OpenSTA's read_spef and write_sdf on the example tiled 20 times, about 10,000 nets, and prints both wall times, their ratio and the peak memory. It is a measurement, runs outside CI, and doc/example.rst gives its figures. |
| `make field-solver` | Compares the capacitance formulas with the FastCap field solver, in a Python environment of its own under build/. It runs outside CI. |

You set `JOBS=N` for the number of ngspice workers and `LAUNCHER="srun -n1 -c1"` to hand each job to a cluster launcher.

`gupi --help` prints the usage of every gupi command, and `gupi COMMAND --help` prints that of one command.

## Tools you need

gupi needs ngspice 45, OpenSTA (`sta`), Tcl and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. The build needs CMake, Ninja, a C++17 compiler, Eigen 3, GoogleTest and OpenSSL's libcrypto, which .ci/run installs from Debian's packages.

The project's sign-off is the `signoff` command. Its last line is the verdict, and only `SIGNOFF PASS` there is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending.

## How a library is made

1. The corner table corners/corners.table names the MOS model section, supply, temperature and kit Liberty of each corner. Each library holds its own corner and nothing between or beyond. The cells of this process are slower cold than hot at these supplies (temperature inversion), so the ss library at 125 C is no slow bound for a part that also runs cold, and the ff library at -40 C no fast bound for one that also runs hot.
2. gupi reads the thresholds, slew derate and units from the header of that kit Liberty. Every file gupi writes uses them.
3. The cell table cells/cells.table gives each cell's inputs, output, Liberty function and largest load.
4. A DC run over every input vector proves that the kit netlist does what the function says.
5. Each input pin gets one arc without `when`. Every side state that sensitises the pin runs on the full grid, and the arc holds at every grid point the largest delay and the largest slew of those states, so that a timer that applies it in any of them is not optimistic. Where the sense depends on the side state, as on xnor2_1 and on the select pin of mux2_1, each state is also its own arc with `when` and `sdf_cond`, and the arc without `when` is non_unate.
6. The decks under decks/ drive the pin with a straight ramp and load the output with an ideal capacitor. Each point of the recorded grid in grids/ is one transient.
7. Pin capacitance is the charge into the pin during a ramp divided by the swing, for rise and fall. The receiver model gives the charge up to the delay threshold over that voltage (receiver_capacitance1) and the charge after it (receiver_capacitance2) at every grid slew, from the receiver charge tables with the pin's output open.
8. gupi writes one complete library for each cell and corner into lib/CORNER/CELL.lib, with the characterisation report beside it.

The tie cells sg13g2_tiehi and sg13g2_tielo have no timing. `gupi tie --corner CORNER --out DIR` reads their output pins from the kit netlist's subckt ports and their area from the kit's cell LEF, proves each constant with one DC operating point of the kit netlist (decks/function.sp), and writes DIR/CORNER/sg13g2_tie.lib with the corner's header and `function : "1"` or `"0"` on the output. `make merge` merges it beside the six cells, so that OpenSTA links netlists that hold tie cells. lib/ and signoff judge the six cells alone.

Each ngspice job runs in its own folder with its deck and a copy of the kit's .spiceinit, to which gupi adds one line that holds ngspice to one thread. Results are cached under build/cache by the SHA-256 of the deck and of every file that ngspice opens for it. A failed run or measurement is never cached.

## Wires

`gupi rc --tech tech/sg13g2.tech --layer Metal1 --width 0.16 --length 2000` prints the resistance and the ground capacitance of one wire as `name = value` lines whose names carry the unit. `--spacing S` adds the coupling to one neighbour of the same length, and `--cross LAYER --count N --cross-width W` adds N crossings by the level above or below. `gupi extract --def tests/cases/nets/long.def --tech tech/sg13g2.tech --out build/nets/long` extracts a routed DEF, such as the one OpenROAD writes, into a SPEF and the five SPICE forms of each net, and `gupi nets --spef FILE` prints each net's totals. doc/wire.rst describes the technology file, compares it with the tech LEF and with OpenRCX, and gives the per-unit-length table and the test nets.

## Nets

`gupi stage` reduces one net of a SPEF to a pi model and Ceff and prints the driver pin and sink figures, `gupi report` writes the net report of every net, and `gupi playback` plays the pi model and Ceff back against the ladder in ngspice and holds them and the Thevenin driver's figures to it (`make playback`). `gupi driver` and `gupi receiver` measure the current-source driver's tables and the receivers' charge tables under build/ (`make driver`), and `gupi stage` and `gupi report` then give the current-source figures beside the Thevenin ones. `gupi driver-check` holds the current-source driver to ngspice (`make driver-check`). doc/reducer.rst and doc/driver.rst give the methods and their measured errors.

`gupi lookup --lib FILE --cell CELL --pin PIN --receiver rise|fall --slew NS` prints an input pin's receiver_capacitance1 of that edge at the slew and its whole-swing capacitance, and `gupi lookup --lib FILE --cell CELL --pin PIN --table cell_rise|cell_fall --point I,J [--when COND]` prints the output, sense, slew, load and delay of one grid point of the arc from the pin, both in ns and pF after the library's units. The receiver load check and the side state check under tests/cases read their library figures with it.

## Mapping

`gupi derive` writes a derived inverter and two-input NAND for each merged library, each one a cell of the library with tied pins, so that ABC can map onto the six cells. yosys/map.tcl maps a design, puts the real cells back and ties constants to sg13g2_tiehi and sg13g2_tielo, and yosys/prove.tcl proves the netlist equal to the RTL. doc/mapping.rst describes the flow and the check that CI runs.

## SDF

`gupi sdf --verilog FILE --spef FILE --lib FILE --corner CORNER --slew NS --out FILE --driver-misses FILE [--report FILE]` times every stage of a gate-level netlist with the current-source driver wherever its tables exist and the Thevenin driver elsewhere, carries a rise slew and a fall slew to every pin, and writes the SDF and the delay report. It names every stage whose cell stands on the driver check's list of misses. OpenSTA reads each SDF that CI writes with no warning and agrees with gupi's arrival on the chain design within 0.001 ps. doc/sdf.rst describes the job and its checks against OpenSTA and ngspice.

## Results

The figures below come from `signoff run signoff/gupi.toml --only logic,liberty,arcs,reference` on the committed lib/ files of all six cells, at the commit whose arcs without `when` bound every side state. Its arcs check passed 603 of 603 items over the three corners.

| Corner | Median error against the kit's tables |
|---|---|
| tt | 2.13% |
| ss | 1.93% |
| ff | 2.83% |

On the long test net, sg13g2_buf_8 driving 2 mm of minimum-width Metal1 into two receivers, the current-source driver puts every delay and slew at the pin and the sinks within these errors of ngspice at a 73 ps input, from tests/cases/nets/stage_against_ngspice.sh at the commit that added the receivers' charge tables (doc/driver.rst). The Thevenin driver of the same net, whose sinks then carried the Liberty pin capacitance, missed the sink slews at ss by 8.6% to 25.5% in that run.

| Corner | Worst delay error | Worst slew error | Far-end slew error, rise and fall |
|---|---|---|---|
| ss | -1.13% | +1.40% | -0.65%, -1.03% |
| ff | -1.66% | -2.79% | -1.10%, -2.79% |

## Example design

tests/cases/example/ holds a lane checker of 337 cells that uses all six cells, placed and routed by the OpenROAD flow on ihp-sg13g2, with its routed DEF, its final netlist and the SPEFs of gupi and OpenRCX. doc/example.rst describes the design, the flow's run, the comparison of the two SPEFs and that of the SDFs at ss on each. `make` writes the design's SDF at tt, ss and ff, and CI runs tests/cases/example/sdf_check.sh, which writes each SDF twice and has OpenSTA read it with no warning.

Open items stand in signoff/pending, which CI prints. doc/design_review.rst gives the cases of the design reviews and what covers each, and doc/midpoint_scan.rst the interpolation error of the recorded grids.
