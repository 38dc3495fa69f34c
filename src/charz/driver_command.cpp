// The gupi driver command
#include "charz/driver_command.h"

#include "charz/driver_characterise.h"
#include "charz/grid.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/text.h"

#include <chrono>
#include <filesystem>
#include <iostream>

namespace gupi::charz {

namespace {

spice::RunnerOptions runner_options(const Arguments& arguments, const std::string& root) {
    spice::RunnerOptions options;
    options.workers = static_cast<int>(parse_number(arguments.get("jobs", "1"), "--jobs"));
    if (options.workers < 1) throw Error("--jobs must be at least 1");
    options.launcher = split_whitespace(arguments.get("launcher", " "));
    options.use_cache = !arguments.flag("no-cache");
    options.run_root = root + "/build/runs";
    options.cache_root = root + "/build/cache";
    options.environment = spice::environment_from_process();
    return options;
}

}  // namespace

int run_driver(const Arguments& arguments) {
    auto began = std::chrono::steady_clock::now();
    std::string root = arguments.get("root", ".");
    std::string cell = arguments.get("cell");
    std::string corner = arguments.get("corner");
    std::string out = arguments.get("out", root + "/build/driver");
    spice::Runner runner(runner_options(arguments, root));
    Setup setup = make_setup(root, cell, corner, runner);
    Grid grid = read_grid(root + "/grids/" + corner + "/" + cell + ".grid");
    std::string report = root + "/lib/" + corner + "/" + cell + ".report";
    std::map<std::string, PinState> states = read_side_states(read_file(report), report);
    std::string generated_by = "gupi driver --cell " + cell + " --corner " + corner;

    // Measure every arc, both output edges from one job a slew
    for (const Arc& arc : find_arcs(setup.cell)) {
        auto found = states.find(arc.pin);
        if (found == states.end()) throw Error(report + ": no arc from pin " + arc.pin);
        std::cerr << "driver tables of " << cell << " " << arc.pin << " -> " << setup.cell.output << " at " << corner
                  << ": " << grid.slews.size() << " slews, " << held_output_levels << " levels each\n";
        for (const DriverTables& tables : characterise_driver(setup, grid, arc, found->second)) {
            std::string path = driver_table_path(out, tables);
            write_file(path, write_driver_tables(tables, generated_by));
            std::cerr << "wrote " << path << " (" << std::filesystem::file_size(path) << " bytes)\n";
        }
    }
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - began).count();
    std::cerr << "driver tables of " << cell << " at " << corner << " took " << format_number(seconds, 3) << " s\n";
    return 0;
}

}  // namespace gupi::charz
