// The gupi subcommands
#pragma once

#include "util/arguments.h"

#include <string>
#include <vector>

namespace gupi::cli {

// One subcommand: its name, its lines of the usage text, whether it takes the simulation options,
// and the function that runs it.
struct Command {
    std::string name;
    std::string usage;
    bool simulates = false;
    int (*run)(const Arguments& arguments) = nullptr;
};

// Every subcommand, in the order of the usage text.
const std::vector<Command>& commands();

// The subcommand of that name, or nullptr.
const Command* find_command(const std::string& name);

// The whole usage text, which gupi --help prints.
std::string usage();

// The usage of one subcommand: its lines of the whole text, with the simulation options where it
// takes them. gupi COMMAND --help prints it.
std::string command_usage(const Command& command);

// Whether the words after the command ask for its usage: --help, or -h as a word of its own.
bool asks_for_help(const Arguments& arguments);

// Each subcommand reads its options, runs, and returns the exit status. A wrong or missing option
// is a gupi::Error.

// gupi grid --cell CELL --corner CORNER [--points N]: find the grid and write grids/CORNER/CELL.grid.
int run_grid(const Arguments& arguments);

// gupi characterise --cell CELL --corner CORNER --out DIR: write DIR/CORNER/CELL.lib and its report.
int run_characterise(const Arguments& arguments);
int run_tie(const Arguments& arguments);

// gupi midpoints --cell CELL --corner CORNER: simulate every grid cell's centre against the
// tables. Returns 1 when a table misses its bound.
int run_midpoints(const Arguments& arguments);

// gupi bound-check --cell CELL --corner CORNER [--lib FILE] [--pins P,Q]: simulate every side
// state of each pin at every grid point and grid cell centre against the arc without when.
// Returns 1 when a run lies above its table by more than the bound.
int run_bound_check(const Arguments& arguments);

// gupi driver --cell CELL --corner CORNER [--out DIR]: write the held-output current tables of
// every arc and output edge of the cell as DIR/CORNER/CELL.FROM.TO.EDGE.current, each slew with
// its output network fitted to lib/CORNER/CELL.lib, and the fits as DIR/CORNER/CELL.network.
int run_driver(const Arguments& arguments);

// gupi receiver --cell CELL --corner CORNER [--out DIR]: write the charge tables of every input
// pin that has an arc, with the arc's side state from lib/CORNER/CELL.report, over the grid
// slews of grids/CORNER/CELL.grid, as DIR/CORNER/CELL.PIN.EDGE.charge (DIR build/receiver), and
// print the capacitance check of each pin.
int run_receiver(const Arguments& arguments);

// gupi simulate TEMPLATE --name NAME --expect A,B [KEY=VALUE...]: render a deck, run it and print
// the expected values.
int run_simulate(const Arguments& arguments);

// gupi merge --name NAME --out FILE [--leave-out CELLS] LIB...: merge the libraries of one corner,
// leaving out the cells of the comma-separated list.
int run_merge(const Arguments& arguments);

// gupi derive --lib FILE --out FILE [--name NAME]: write the derived inverter and two-input NAND of a
// library, each from the first cell present in the order of mapping::recipes, and print each one's
// recipe and arcs.
int run_derive(const Arguments& arguments);

// gupi header LIB: print the thresholds and units of a kit Liberty.
int run_header(const Arguments& arguments);

// gupi pending FILE: print the pending list. Returns 1 when an accuracy gate stands on it.
int run_pending(const Arguments& arguments);

// gupi tech [--itf FILE] [--lef FILE] --out FILE: write the technology file and print each
// generated value beside the tech LEF's.
int run_tech(const Arguments& arguments);

// gupi rc --tech FILE --layer L --width UM --length UM [--spacing UM]
//         [--cross LAYER --count N --cross-width UM]: print name = value lines with units.
int run_rc(const Arguments& arguments);

// gupi extract --def FILE --tech FILE --out DIR [--cells LEF] [--segments N]: write DIR/DESIGN.spef
// (the ladder of every routed net) and DIR/NET.sp with the five forms of each net.
int run_extract(const Arguments& arguments);

// gupi lookup --lib FILE --cell CELL --pin PIN (--receiver rise|fall --slew NS | --table cell_rise|cell_fall
//             --point I,J [--when COND]): print the library's units and, in ns and pF, either the input pin's
// receiver_capacitance1 of the edge at the slew and its whole-swing capacitance, or the output, sense, slew,
// load and delay of one grid point of the delay table of the arc from the pin with that when.
int run_lookup(const Arguments& arguments);
// gupi nets --spef FILE: print each net's pins and its total resistance, ground and coupling
// capacitance as name = value lines.
int run_nets(const Arguments& arguments);

// gupi stage --lib FILE --cell CELL --from PIN --edge rise|fall --slew NS --spef FILE --net NET
//            [--driver DIR] [--receiver DIR] [--corner NAME]
// The current-source figures come from DIR/CORNER/CELL.FROM.TO.EDGE.current (DIR build/driver,
// CORNER the library's default operating conditions) and are left out when it does not exist.
int run_stage(const Arguments& arguments);

// gupi report --lib FILE --spef FILE --slew NS [--corner NAME] [--leave-out FILE] [--driver DIR]
//             [--receiver DIR] [--csm-leave-out FILE]: print the net report of every net.
int run_report(const Arguments& arguments);

// gupi sdf --verilog FILE --spef FILE --lib FILE --corner CORNER --slew NS --out FILE
//          --driver-misses FILE [--report FILE] [--driver DIR] [--receiver DIR] [--jobs N]: time every
// stage of the netlist and write the SDF and the delay report, both or neither.
int run_sdf(const Arguments& arguments);

// gupi playback and its options, as verify::play_back describes them.
int run_playback(const Arguments& arguments);

// gupi driver-check and its options, as verify::check_driver describes them.
int run_driver_check(const Arguments& arguments);

}  // namespace gupi::cli
