// The table of subcommands and their usage
#include "cli/commands.h"

#include <algorithm>

namespace gupi::cli {

namespace {

// The usage text is a header, the lines of every command and the simulation options.
const char* usage_header = "usage: gupi COMMAND [options]\n\n";

const char* simulation_options =
    "Simulation options:\n"
    "  --jobs N          workers in the pool (default 1)\n"
    "  --launcher TEXT   prefix for every ngspice job, such as 'srun -n1 -c1'\n"
    "  --no-cache        simulate even where build/cache has the result\n"
    "  --root DIR        project root holding decks/, cells/, corners/ and grids/ (default .)\n";

}  // namespace

const std::vector<Command>& commands() {
    static const std::vector<Command> table = {
        {"grid",
         "  grid --cell CELL --corner CORNER [--points N]   find the grid and write grids/CORNER/CELL.grid\n",
         true, run_grid},
        {"characterise",
         "  characterise --cell CELL --corner CORNER --out DIR\n"
         "                                                  write DIR/CORNER/CELL.lib and its report\n",
         true, run_characterise},
        {"tie",
         "  tie --corner CORNER --out DIR                   prove the tie cells' constants and write "
         "DIR/CORNER/sg13g2_tie.lib\n",
         true, run_tie},
        {"midpoints",
         "  midpoints --cell CELL --corner CORNER            simulate every grid cell's centre against the tables\n",
         true, run_midpoints},
        {"bound-check",
         "  bound-check --cell CELL --corner CORNER [--lib FILE] [--pins P,Q]\n"
         "                                                  simulate every side state against the arcs without when\n",
         true, run_bound_check},
        {"driver",
         "  driver --cell CELL --corner CORNER [--out DIR]  write the held-output current tables under DIR "
         "(build/driver)\n",
         true, run_driver},
        {"receiver",
         "  receiver --cell CELL --corner CORNER [--out DIR]  write the receiver charge tables under DIR "
         "(build/receiver)\n",
         true, run_receiver},
        {"simulate",
         "  simulate TEMPLATE --name NAME --expect A,B [KEY=VALUE...]\n"
         "                                                  render a deck, run it and print the expected values\n",
         true, run_simulate},
        {"merge",
         "  merge --name NAME --out FILE [--leave-out CELLS] LIB...\n"
         "                                                  merge the libraries of one corner, less the cells listed\n",
         false, run_merge},
        {"derive",
         "  derive --lib FILE --out FILE [--name NAME]      write the derived inverter and NAND2 that Yosys maps onto\n",
         false, run_derive},
        {"header",
         "  header LIB                                      print the thresholds and units of a kit Liberty\n",
         false, run_header},
        {"pending",
         "  pending FILE                                    print the pending list; fail if an accuracy gate stands "
         "on it\n",
         false, run_pending},
        {"tech",
         "  tech [--itf FILE] [--lef FILE] --out FILE       generate the wire builder's technology file from the kit\n",
         false, run_tech},
        {"rc",
         "  rc --tech FILE --layer L --width UM --length UM [--spacing UM] [--cross LAYER --count N --cross-width UM]\n"
         "                                                  print the resistance and capacitances of one wire\n",
         false, run_rc},
        {"extract",
         "  extract --def FILE --tech FILE --out DIR [--cells LEF] [--tech-lef LEF] [--segments N]\n"
         "                                                  write the SPEF and the five forms of every routed net\n",
         false, run_extract},
        {"lookup",
         "  lookup --lib FILE --cell CELL --pin PIN (--receiver rise|fall --slew NS\n"
         "         | --table cell_rise|cell_fall --point I,J [--when COND])\n"
         "                                                  print the pin's receiver_capacitance1 and whole-swing\n"
         "                                                  capacitance at a slew, or one point of its arc's delay table\n",
         false, run_lookup},
        {"nets",
         "  nets --spef FILE                                print each net's pins and total R and C\n",
         false, run_nets},
        {"stage",
         "  stage --lib FILE --cell CELL --from PIN --edge rise|fall --slew NS --spef FILE --net NET\n"
         "                                                  print the pi model, Thevenin driver and sinks of one net\n",
         false, run_stage},
        {"report",
         "  report --lib FILE --spef FILE --slew NS [--corner NAME] [--leave-out FILE] [--driver DIR] "
         "[--csm-leave-out FILE]\n"
         "                                                  print the net report of every net\n",
         false, run_report},
        {"sdf",
         "  sdf --verilog FILE --spef FILE --lib FILE --corner CORNER --slew NS --out FILE --driver-misses FILE\n"
         "      [--report FILE] [--driver DIR] [--receiver DIR] [--jobs N]\n"
         "                                                  time every stage and write the SDF and the delay report\n",
         false, run_sdf},
        {"playback",
         "  playback [--nets L] [--cells L] [--corners L] [--figures L]\n"
         "                                                  hold the pi model, Ceff and Thevenin driver to ngspice\n",
         true, run_playback},
        {"driver-check",
         "  driver-check [--cells L] [--corners L] [--nets L] [--capacitors yes|no] [--when COND]  hold the "
         "current-source driver to ngspice, COND (such as '!B') keeping one when arc of each cell\n",
         true, run_driver_check},
    };
    return table;
}

const Command* find_command(const std::string& name) {
    for (const Command& command : commands())
        if (command.name == name) return &command;
    return nullptr;
}

std::string usage() {
    std::string text = usage_header;
    for (const Command& command : commands()) text += command.usage;
    return text + "\n" + simulation_options;
}

std::string command_usage(const Command& command) {
    std::string text = "usage: gupi " + command.name + " [options]\n\n" + command.usage;
    return command.simulates ? text + "\n" + simulation_options : text;
}

bool asks_for_help(const Arguments& arguments) {
    const std::vector<std::string>& words = arguments.positional;
    return arguments.flag("help") || std::find(words.begin(), words.end(), "-h") != words.end();
}

}  // namespace gupi::cli
