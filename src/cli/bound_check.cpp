// The gupi bound-check command
#include "cli/commands.h"
#include "cli/options.h"

#include "charz/characterise.h"
#include "liberty/stage_library.h"
#include "spice/runner.h"
#include "util/text.h"

#include <iostream>
#include <string>
#include <vector>

namespace gupi::cli {

int run_bound_check(const Arguments& arguments) {
    std::string root = arguments.get("root", ".");
    std::string cell = arguments.get("cell");
    std::string corner = arguments.get("corner");
    std::string lib = arguments.get("lib", root + "/lib/" + corner + "/" + cell + ".lib");
    spice::Runner runner(runner_options(arguments, root));
    auto setup = charz::make_setup(root, cell, corner, runner);
    auto grid = charz::read_grid(root + "/grids/" + corner + "/" + cell + ".grid");
    auto library = liberty::read_stage_library(lib);

    // Take the listed pins, or every input
    std::vector<std::string> pins = list_option(arguments, "pins", setup.cell.inputs);

    std::string listed;
    for (const auto& pin : pins) listed += (listed.empty() ? "" : ",") + pin;
    std::cerr << "bound check of " << cell << " at " << corner << ": " << lib << ", pins " << listed << "\n";
    auto rows = charz::bound_scan(setup, grid, library, pins);
    int misses = 0;
    double worst = -1e300;
    for (const auto& row : rows) {
        if (row.share_of_bound > 1) ++misses;
        worst = std::max(worst, row.share_of_bound);
    }

    // Print the worst point of every table and state
    std::cout << "bound check of " << cell << " at " << corner << ": " << rows.size()
              << " points, every side state at every grid point and grid cell centre\n";
    std::cout << "table  state  slew_ps  load_fF  table_ps  ngspice_ps  share_of_bound\n";
    for (const auto& row : charz::worst_by_state(rows))
        std::cout << row.table << "  " << row.state << "  " << format_number(row.slew * 1e12, 4) << "  "
                  << format_number(row.load * 1e15, 4) << "  " << format_number(row.table_value * 1e12, 5) << "  "
                  << format_number(row.simulated * 1e12, 5) << "  " << format_number(row.share_of_bound, 3) << "\n";
    std::cout << "worst share of the bound: " << format_number(worst, 3) << "\n";
    std::cout << "misses: " << misses << " of " << rows.size() << " points\n";
    return misses > 0 ? 1 : 0;
}

}  // namespace gupi::cli
