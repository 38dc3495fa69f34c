// Runner options from the command line
#pragma once

#include "spice/runner.h"
#include "util/arguments.h"

#include <string>

namespace gupi::spice {

// The simulation options --jobs, --launcher and --no-cache, with runs and cache under ROOT/build
// and the simulator environment of this process. A --jobs below 1 is a gupi::Error.
RunnerOptions runner_options(const Arguments& arguments, const std::string& root);

}  // namespace gupi::spice
