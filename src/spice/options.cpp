// Runner options from the command line
#include "spice/options.h"

#include "util/error.h"
#include "util/text.h"

namespace gupi::spice {

RunnerOptions runner_options(const Arguments& arguments, const std::string& root) {
    RunnerOptions options;
    options.workers = static_cast<int>(parse_number(arguments.get("jobs", "1"), "--jobs"));
    if (options.workers < 1) throw Error("--jobs must be at least 1");
    options.launcher = split_whitespace(arguments.get("launcher", " "));
    options.use_cache = !arguments.flag("no-cache");
    options.run_root = root + "/build/runs";
    options.cache_root = root + "/build/cache";
    options.environment = environment_from_process();
    return options;
}

}  // namespace gupi::spice
