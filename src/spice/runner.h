// Parallel ngspice runs with a result cache
#pragma once

#include "spice/dependencies.h"

#include <map>
#include <string>
#include <vector>

namespace gupi::spice {

struct Job {
    std::string name;                   // also the run folder name
    std::string deck;
    std::vector<std::string> expected;  // result names the deck must print
};

struct Result {
    std::string name;
    bool ok = false;                  // ran, no error line, every expected name printed with a number
    bool cached = false;
    std::map<std::string, double> values;
    std::vector<std::string> failed;  // expected names missing or printed without a number
    std::string error;                // why the run failed, empty when ok or when only measurements failed
    std::string folder;               // the run folder
};

struct RunnerOptions {
    int workers = 1;
    std::vector<std::string> launcher;  // prefix for each job, for example {"srun", "-n1", "-c1"}
    std::string run_root = "build/runs";
    std::string cache_root = "build/cache";
    bool use_cache = true;  // reads `ngspice -v` on this machine, without the launcher
    Environment environment;
};

class Runner {
public:
    explicit Runner(RunnerOptions options);
    // Results come back in the order of the jobs.
    std::vector<Result> run(const std::vector<Job>& jobs);

private:
    RunnerOptions options_;
};

// Map each name to its raw value text, from `name = value` lines only.
// A value left empty means the line had nothing after the equals sign. A name printed
// twice keeps its last value, so an echo after a measure's own summary line wins.
std::map<std::string, std::string> parse_results(const std::string& output);

// The process environment with PDK, PDK_ROOT and OMP_NUM_THREADS=1 set for ngspice.
std::vector<std::string> simulator_environment(const Environment& environment);

// How a child process ended.
struct ProcessOutcome {
    bool started = false;
    std::string start_error;
    int exit_code = -1;  // set when it exited
    int signal = 0;      // set when a signal ended it
};

// Run a command with fork and exec, no shell, in the folder, with stdout and stderr to files.
ProcessOutcome run_process(const std::vector<std::string>& command, const std::string& folder,
                           const std::string& stdout_path, const std::string& stderr_path,
                           const Environment& environment);

// Run a command in the simulator environment and return its stdout. Failure is a gupi::Error.
std::string capture_output(const std::vector<std::string>& command, const Environment& environment);

}  // namespace gupi::spice
