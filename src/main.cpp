// The gupi command
#include "charz/characterise.h"
#include "charz/driver_command.h"
#include "charz/receiver_characterise.h"
#include "liberty/header.h"
#include "liberty/model.h"
#include "reduce/command.h"
#include "spice/options.h"
#include "spice/runner.h"
#include "spef/command.h"
#include "spice/template.h"
#include "tech/command.h"
#include "util/arguments.h"
#include "util/error.h"
#include "util/text.h"
#include "verify/driver_check.h"
#include "verify/pending.h"
#include "verify/playback.h"
#include "wire/command.h"

#include <iostream>
#include <map>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage: gupi COMMAND [options]\n"
    "\n"
    "  grid --cell CELL --corner CORNER [--points N]   find the grid and write grids/CORNER/CELL.grid\n"
    "  characterise --cell CELL --corner CORNER --out DIR\n"
    "                                                  write DIR/CORNER/CELL.lib and its report\n"
    "  midpoints --cell CELL --corner CORNER            simulate every grid cell's centre against the tables\n"
    "  driver --cell CELL --corner CORNER [--out DIR]  write the held-output current tables under DIR (build/driver)\n"
    "  receiver --cell CELL --corner CORNER [--out DIR]  write the receiver charge tables under DIR (build/receiver)\n"
    "  simulate TEMPLATE --name NAME --expect A,B [KEY=VALUE...]\n"
    "                                                  render a deck, run it and print the expected values\n"
    "  merge --name NAME --out FILE LIB...             merge single-cell libraries of one corner\n"
    "  header LIB                                      print the thresholds and units of a kit Liberty\n"
    "  pending FILE                                    print the pending list; fail if an accuracy gate stands on it\n"
    "  tech [--itf FILE] [--lef FILE] --out FILE       generate the wire builder's technology file from the kit\n"
    "  rc --tech FILE --layer L --width UM --length UM [--spacing UM] [--cross LAYER --count N --cross-width UM]\n"
    "                                                  print the resistance and capacitances of one wire\n"
    "  extract --def FILE --tech FILE --out DIR [--cells LEF] [--segments N]\n"
    "                                                  write the SPEF and the five forms of every routed net\n"
    "  nets --spef FILE                                print each net's pins and total R and C\n"
    "  stage --lib FILE --cell CELL --from PIN --edge rise|fall --slew NS --spef FILE --net NET\n"
    "                                                  print the pi model, Thevenin driver and sinks of one net\n"
    "  report --lib FILE --spef FILE --slew NS [--corner NAME] [--leave-out FILE] [--driver DIR] [--csm-leave-out FILE]\n"
    "                                                  print the net report of every net\n"
    "  playback [--nets L] [--cells L] [--corners L] [--figures L]  play the pi model and Ceff back in ngspice\n"
    "  driver-check [--cells L] [--corners L] [--nets L] [--capacitors yes|no]  hold the current-source driver to ngspice\n"
    "\n"
    "Simulation options:\n"
    "  --jobs N          workers in the pool (default 1)\n"
    "  --launcher TEXT   prefix for every ngspice job, such as 'srun -n1 -c1'\n"
    "  --no-cache        simulate even where build/cache has the result\n"
    "  --root DIR        project root holding decks/, cells/, corners/ and grids/ (default .)\n";

using gupi::Arguments;

int run_grid(const Arguments& arguments) {
    std::string root = arguments.get("root", ".");
    std::string cell = arguments.get("cell");
    std::string corner = arguments.get("corner");
    int points = static_cast<int>(gupi::parse_number(arguments.get("points", "10"), "--points"));
    gupi::spice::Runner runner(gupi::spice::runner_options(arguments, root));
    auto setup = gupi::charz::make_setup(root, cell, corner, runner);
    gupi::charz::prove_function(setup);
    auto grid = gupi::charz::find_grid(setup, points, points);
    std::string generated_by = "gupi grid --cell " + cell + " --corner " + corner + " --points " + std::to_string(points);
    std::string path = root + "/grids/" + corner + "/" + cell + ".grid";
    gupi::write_file(path, gupi::charz::grid_text(grid, cell, corner, generated_by));
    std::cerr << "wrote " << path << "\n";
    return 0;
}

int run_characterise(const Arguments& arguments) {
    std::string root = arguments.get("root", ".");
    std::string cell = arguments.get("cell");
    std::string corner = arguments.get("corner");
    std::string out = arguments.get("out");
    gupi::spice::Runner runner(gupi::spice::runner_options(arguments, root));
    auto setup = gupi::charz::make_setup(root, cell, corner, runner);
    auto grid = gupi::charz::read_grid(root + "/grids/" + corner + "/" + cell + ".grid");

    gupi::charz::prove_function(setup);
    auto result = gupi::charz::characterise(setup, grid);

    std::string generated_by = "gupi characterise --cell " + cell + " --corner " + corner + " (make lib)";
    gupi::liberty::Conditions conditions;
    conditions.name = corner;
    conditions.voltage = setup.corner.vdd;
    conditions.temperature = setup.corner.temperature;
    std::string library = gupi::liberty::write_cell_library("gupi_" + corner + "_" + cell, setup.header, conditions,
                                                            result.model, generated_by);
    std::string base = out + "/" + corner + "/" + cell;
    gupi::write_file(base + ".lib", library);
    gupi::write_file(base + ".report", gupi::charz::characterisation_report(setup, grid, result, generated_by));
    std::cerr << "wrote " << base << ".lib\n";
    return 0;
}

int run_midpoints(const Arguments& arguments) {
    std::string root = arguments.get("root", ".");
    std::string cell = arguments.get("cell");
    std::string corner = arguments.get("corner");
    gupi::spice::Runner runner(gupi::spice::runner_options(arguments, root));
    auto setup = gupi::charz::make_setup(root, cell, corner, runner);
    auto grid = gupi::charz::read_grid(root + "/grids/" + corner + "/" + cell + ".grid");
    auto result = gupi::charz::characterise(setup, grid);
    auto rows = gupi::charz::midpoint_scan(setup, grid, result);
    double worst = 0;
    std::cout << "midpoint scan of " << cell << " at " << corner << ": " << rows.size() << " points\n";
    std::cout << "table  slew_ps  load_fF  table_ps  ngspice_ps  share_of_bound\n";
    for (const auto& row : gupi::charz::worst_by_table(rows)) {
        std::cout << row.table << "  " << gupi::format_number(row.slew * 1e12, 4) << "  "
                  << gupi::format_number(row.load * 1e15, 4) << "  " << gupi::format_number(row.table_value * 1e12, 5)
                  << "  " << gupi::format_number(row.simulated * 1e12, 5) << "  "
                  << gupi::format_number(row.share_of_bound, 3) << "\n";
        worst = std::max(worst, row.share_of_bound);
    }
    std::cout << "worst share of the bound: " << gupi::format_number(worst, 3) << "\n";
    return worst > 1 ? 1 : 0;
}

int run_simulate(const Arguments& arguments) {
    if (arguments.positional.empty()) throw gupi::Error("simulate: give a deck template");
    std::map<std::string, std::string> values;
    for (size_t i = 1; i < arguments.positional.size(); ++i) {
        const std::string& pair = arguments.positional[i];
        size_t equals = pair.find('=');
        if (equals == std::string::npos) throw gupi::Error("simulate: '" + pair + "' is not KEY=VALUE");
        values[pair.substr(0, equals)] = pair.substr(equals + 1);
    }
    gupi::spice::Job job;
    job.name = arguments.get("name");
    job.deck = gupi::spice::render_file(arguments.positional[0], values);
    job.expected = gupi::split(arguments.get("expect"), ',');
    std::string root = arguments.get("root", ".");
    gupi::spice::Runner runner(gupi::spice::runner_options(arguments, root));
    auto result = runner.run({job}).at(0);
    if (!result.ok) {
        std::string missing;
        for (const auto& name : result.failed) missing += " " + name;
        throw gupi::Error("simulate " + job.name + ": " + (result.error.empty() ? "no value for" + missing : result.error));
    }
    for (const auto& name : job.expected) std::cout << name << " = " << result.values.at(name) << "\n";
    return 0;
}

int run_merge(const Arguments& arguments) {
    std::string name = arguments.get("name");
    std::string out = arguments.get("out");
    if (arguments.positional.empty()) throw gupi::Error("merge: no libraries given");
    gupi::write_file(out, gupi::liberty::merge_libraries(arguments.positional, name, "gupi merge (make merge)"));
    std::cerr << "wrote " << out << " from " << arguments.positional.size() << " libraries\n";
    return 0;
}

int run_header(const Arguments& arguments) {
    if (arguments.positional.size() != 1) throw gupi::Error("header: give one Liberty file");
    auto header = gupi::liberty::read_kit_header(arguments.positional[0]);
    const auto& t = header.thresholds;
    std::cout << "input_threshold_pct_rise = " << t.input_rise * 100 << "\n"
              << "input_threshold_pct_fall = " << t.input_fall * 100 << "\n"
              << "output_threshold_pct_rise = " << t.output_rise * 100 << "\n"
              << "output_threshold_pct_fall = " << t.output_fall * 100 << "\n"
              << "slew_lower_threshold_pct_rise = " << t.slew_lower_rise * 100 << "\n"
              << "slew_upper_threshold_pct_rise = " << t.slew_upper_rise * 100 << "\n"
              << "slew_lower_threshold_pct_fall = " << t.slew_lower_fall * 100 << "\n"
              << "slew_upper_threshold_pct_fall = " << t.slew_upper_fall * 100 << "\n"
              << "slew_derate_from_library = " << t.slew_derate << "\n"
              << "time_unit = " << header.units.time.text << "\n"
              << "capacitive_load_unit = " << header.units.capacitance.text << "\n"
              << "voltage_unit = " << header.units.voltage.text << "\n"
              << "current_unit = " << header.units.current.text << "\n"
              << "pulling_resistance_unit = " << header.units.resistance.text << "\n"
              << "leakage_power_unit = " << header.units.leakage_power.text << "\n";
    return 0;
}

int run_pending(const Arguments& arguments) {
    if (arguments.positional.size() != 1) throw gupi::Error("pending: give the pending file");
    const std::string& path = arguments.positional[0];
    auto rows = gupi::verify::read_pending(gupi::read_file(path), path);
    int accuracy = 0;
    std::cout << "pending: " << rows.size() << " rows in " << path << "\n";
    for (const auto& row : rows) {
        bool gate = gupi::verify::is_accuracy_row(row);
        accuracy += gate;
        std::cout << (gate ? "  ACCURACY GATE " : "  ") << row.key << "  " << row.reason << "\n";
    }
    if (accuracy) {
        std::cerr << "gupi: error: " << accuracy << " accuracy gate(s) stand on the pending list\n";
        return 1;
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2 || std::string(argv[1]) == "--help" || std::string(argv[1]) == "help") {
        std::cout << usage;
        return argc < 2 ? 2 : 0;
    }
    std::string command = argv[1];
    try {
        Arguments arguments = gupi::parse_arguments(argc, argv, 2);
        if (command == "grid") return run_grid(arguments);
        if (command == "characterise") return run_characterise(arguments);
        if (command == "merge") return run_merge(arguments);
        if (command == "simulate") return run_simulate(arguments);
        if (command == "midpoints") return run_midpoints(arguments);
        if (command == "driver") return gupi::charz::run_driver(arguments);
        if (command == "receiver") return gupi::charz::run_receiver(arguments);
        if (command == "header") return run_header(arguments);
        if (command == "pending") return run_pending(arguments);
        if (command == "tech") return gupi::tech::run_tech(arguments);
        if (command == "rc") return gupi::wire::run_rc(arguments);
        if (command == "extract") return gupi::wire::run_extract(arguments);
        if (command == "nets") return gupi::spef::run_nets(arguments);
        if (command == "stage") return gupi::reduce::run_stage(arguments);
        if (command == "report") return gupi::reduce::run_report(arguments);
        if (command == "playback") return gupi::verify::run_playback(arguments);
        if (command == "driver-check") return gupi::verify::run_driver_check(arguments);
        std::cerr << "gupi: unknown command " << command << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "gupi: error: " << error.what() << "\n";
        return 1;
    }
}
