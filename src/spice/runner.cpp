// Parallel ngspice runs with a result cache
#include "spice/runner.h"

#include "spice/cache.h"
#include "util/error.h"
#include "util/text.h"

#include <atomic>
#include <cctype>
#include <cerrno>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <iostream>
#include <mutex>
#include <set>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

extern char** environ;

namespace gupi::spice {

namespace fs = std::filesystem;

namespace {

const char* const deck_file = "deck.sp";
const char* const one_thread_line = "set num_threads=1";
const char* const stdout_file = "stdout.txt";
const char* const stderr_file = "stderr.txt";

bool is_name_character(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '[' ||
           c == ']' || c == ':';
}

// Split a `name = value` line, returning false for any other line.
bool split_result_line(const std::string& line, std::string& name, std::string& value) {
    size_t equals = line.find('=');
    if (equals == std::string::npos) return false;
    name = trim(line.substr(0, equals));
    value = trim(line.substr(equals + 1));
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_')) return false;
    for (char c : name)
        if (!is_name_character(c)) return false;
    for (char c : value)
        if (std::isspace(static_cast<unsigned char>(c)) || c == '=') return false;
    return true;
}

bool is_number(const std::string& text, double& value) {
    if (text.empty()) return false;
    try {
        value = parse_number(text, "result");
        return true;
    } catch (const Error&) {
        return false;
    }
}

// Find a program the way execvp would, but before fork so the child only calls execve.
std::string resolve_program(const std::string& program, std::string& problem) {
    if (program.empty()) {
        problem = "empty program name";
        return "";
    }
    if (program.find('/') != std::string::npos) return fs::absolute(program).string();
    const char* path = std::getenv("PATH");
    for (const std::string& folder : split(path ? path : "/usr/bin:/bin", ':')) {
        fs::path candidate = fs::path(folder.empty() ? "." : folder) / program;
        if (::access(candidate.c_str(), X_OK) == 0 && fs::is_regular_file(candidate))
            return fs::absolute(candidate).string();
    }
    problem = "cannot start '" + program + "': not found in PATH";
    return "";
}

// Fork and exec with the given descriptors. Returns the child id, or -1 with the reason.
pid_t start_process(const std::vector<std::string>& command, const std::string& folder, int output,
                    int errors, const Environment& environment, std::string& problem) {
    if (command.empty()) {
        problem = "empty command";
        return -1;
    }
    std::string program = resolve_program(command[0], problem);
    if (program.empty()) return -1;

    // Build every argument before fork
    std::vector<std::string> environment_strings = simulator_environment(environment);
    std::vector<char*> arguments;
    for (const std::string& word : command) arguments.push_back(const_cast<char*>(word.c_str()));
    arguments.push_back(nullptr);
    std::vector<char*> variables;
    for (const std::string& entry : environment_strings) variables.push_back(const_cast<char*>(entry.c_str()));
    variables.push_back(nullptr);

    int input = ::open("/dev/null", O_RDONLY | O_CLOEXEC);
    if (input < 0) {
        problem = std::string("cannot open /dev/null: ") + std::strerror(errno);
        return -1;
    }
    // Report a failed chdir or exec through a pipe that exec closes on success
    int status_pipe[2];
    if (::pipe2(status_pipe, O_CLOEXEC) != 0) {
        problem = std::string("cannot create a pipe: ") + std::strerror(errno);
        ::close(input);
        return -1;
    }
    pid_t child = ::fork();
    if (child < 0) {
        problem = std::string("cannot fork: ") + std::strerror(errno);
        ::close(input);
        ::close(status_pipe[0]);
        ::close(status_pipe[1]);
        return -1;
    }
    if (child == 0) {
        int report[2] = {0, 0};
        ::dup2(input, 0);
        ::dup2(output, 1);
        ::dup2(errors, 2);
        if (!folder.empty() && ::chdir(folder.c_str()) != 0) {
            report[0] = 1;
            report[1] = errno;
        } else {
            ::execve(program.c_str(), arguments.data(), variables.data());
            report[0] = 2;
            report[1] = errno;
        }
        ssize_t written = ::write(status_pipe[1], report, sizeof report);
        (void)written;
        ::_exit(127);
    }
    ::close(input);
    ::close(status_pipe[1]);
    int report[2] = {0, 0};
    ssize_t count;
    do {
        count = ::read(status_pipe[0], report, sizeof report);
    } while (count < 0 && errno == EINTR);
    ::close(status_pipe[0]);
    if (count == static_cast<ssize_t>(sizeof report)) {
        int status;
        while (::waitpid(child, &status, 0) < 0 && errno == EINTR) {
        }
        problem = "cannot start '" + command[0] + "': " +
                  (report[0] == 1 ? "cannot enter " + folder + ": " : std::string()) +
                  std::strerror(report[1]);
        return -1;
    }
    return child;
}

ProcessOutcome wait_for(pid_t child) {
    ProcessOutcome outcome;
    outcome.started = true;
    int status = 0;
    while (::waitpid(child, &status, 0) < 0) {
        if (errno != EINTR) {
            outcome.start_error = std::string("cannot wait for the child: ") + std::strerror(errno);
            return outcome;
        }
    }
    if (WIFEXITED(status)) outcome.exit_code = WEXITSTATUS(status);
    if (WIFSIGNALED(status)) outcome.signal = WTERMSIG(status);
    return outcome;
}

int open_output(const std::string& path) {
    return ::open(path.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
}

// What the output says beyond the printed values
struct Diagnosis {
    std::string error_line;
    std::set<std::string> failed_measures;
};

Diagnosis diagnose(const std::string& output) {
    Diagnosis diagnosis;
    std::set<std::string> unset_variables;
    for (const std::string& raw : split(output, '\n')) {
        std::string line = trim(raw);
        std::string name;
        std::string value;
        if (line.empty() || split_result_line(line, name, value)) continue;
        std::string lower = to_lower(line);
        bool fatal = lower.find("timestep too small") != std::string::npos ||
                     lower.find("simulation(s) aborted") != std::string::npos ||
                     lower.find("no convergence") != std::string::npos;
        if (!fatal && lower.find("error") == std::string::npos) continue;
        if (!fatal) {
            std::vector<std::string> words = split_whitespace(lower);
            // Note a failed measure, which is not a run error
            if (words.size() >= 3 && words[0] == "error:" && words[1] == "measure") {
                diagnosis.failed_measures.insert(words[2]);
                continue;
            }
            // Hold back the unset variable a failed measure leaves behind
            if (words.size() >= 2 && words[0] == "error:" && starts_with(words[1], "&") &&
                ends_with(words[1], ":") && lower.find("no such variable") != std::string::npos) {
                unset_variables.insert(words[1].substr(1, words[1].size() - 2));
                continue;
            }
        }
        if (diagnosis.error_line.empty()) diagnosis.error_line = line;
    }
    for (const std::string& variable : unset_variables) {
        if (!diagnosis.failed_measures.count(variable) && diagnosis.error_line.empty())
            diagnosis.error_line = "Error: &" + variable + ": no such variable.";
    }
    return diagnosis;
}

// Fill values and failed from printed results. Returns the `name = value` lines of the good values.
std::string collect_values(const std::map<std::string, std::string>& printed,
                           const std::vector<std::string>& expected, Result& result) {
    std::string lines;
    result.values.clear();
    result.failed.clear();
    for (const auto& [name, raw] : printed) {
        double value = 0;
        if (!is_number(raw, value)) continue;
        result.values[name] = value;
        lines += name + " = " + raw + "\n";
    }
    for (const std::string& name : expected)
        if (!result.values.count(name)) result.failed.push_back(name);
    return lines;
}

void check_job_names(const std::vector<Job>& jobs) {
    std::set<std::string> names;
    for (const Job& job : jobs) {
        bool good = !job.name.empty() && job.name[0] != '.';
        for (char c : job.name)
            good = good && (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '-' ||
                            c == '.' || c == '+');
        if (!good) throw Error("job name '" + job.name + "' is not usable as a folder name");
        if (!names.insert(job.name).second) throw Error("job name '" + job.name + "' appears twice");
    }
}

std::string progress_line(const Result& result) {
    std::string line = "ngspice " + result.name + ": ";
    if (!result.error.empty()) return line + "error " + result.error;
    std::string count = std::to_string(result.values.size()) + " values";
    if (result.ok) return line + "ok " + count + (result.cached ? " (cached)" : "");
    std::string names;
    for (const std::string& name : result.failed) names += (names.empty() ? "" : " ") + name;
    return line + "failed " + names + " (" + count + ")";
}

}  // namespace

std::map<std::string, std::string> parse_results(const std::string& output) {
    std::map<std::string, std::string> results;
    for (const std::string& raw : split(output, '\n')) {
        std::string name;
        std::string value;
        if (!split_result_line(trim(raw), name, value)) continue;
        results[name] = value;
    }
    return results;
}

std::vector<std::string> simulator_environment(const Environment& environment) {
    std::vector<std::string> entries;
    for (char** entry = environ; entry != nullptr && *entry != nullptr; ++entry) {
        std::string text(*entry);
        if (starts_with(text, "PDK=") || starts_with(text, "PDK_ROOT=") ||
            starts_with(text, "OMP_NUM_THREADS="))
            continue;
        entries.push_back(text);
    }
    entries.push_back("PDK=" + environment.pdk);
    entries.push_back("PDK_ROOT=" + environment.pdk_root);
    entries.push_back("OMP_NUM_THREADS=1");
    return entries;
}

ProcessOutcome run_process(const std::vector<std::string>& command, const std::string& folder,
                           const std::string& stdout_path, const std::string& stderr_path,
                           const Environment& environment) {
    ProcessOutcome outcome;
    int output = open_output(stdout_path);
    if (output < 0) {
        outcome.start_error = "cannot write " + stdout_path + ": " + std::strerror(errno);
        return outcome;
    }
    int errors = open_output(stderr_path);
    if (errors < 0) {
        outcome.start_error = "cannot write " + stderr_path + ": " + std::strerror(errno);
        ::close(output);
        return outcome;
    }
    std::string problem;
    pid_t child = start_process(command, folder, output, errors, environment, problem);
    ::close(output);
    ::close(errors);
    if (child < 0) {
        outcome.start_error = problem;
        return outcome;
    }
    return wait_for(child);
}

std::string capture_output(const std::vector<std::string>& command, const Environment& environment) {
    std::string text = command.empty() ? std::string() : command[0];
    for (size_t i = 1; i < command.size(); ++i) text += " " + command[i];
    int output_pipe[2];
    if (::pipe2(output_pipe, O_CLOEXEC) != 0) throw Error("cannot create a pipe for '" + text + "'");
    int errors = ::open("/dev/null", O_WRONLY | O_CLOEXEC);
    std::string problem;
    pid_t child = errors < 0 ? -1 : start_process(command, "", output_pipe[1], errors, environment, problem);
    ::close(output_pipe[1]);
    if (errors >= 0) ::close(errors);
    if (child < 0) {
        ::close(output_pipe[0]);
        throw Error(problem.empty() ? "cannot open /dev/null" : problem);
    }
    // Read until the child closes its end
    std::string output;
    char buffer[4096];
    while (true) {
        ssize_t count = ::read(output_pipe[0], buffer, sizeof buffer);
        if (count > 0) {
            output.append(buffer, static_cast<size_t>(count));
        } else if (count == 0 || errno != EINTR) {
            break;
        }
    }
    ::close(output_pipe[0]);
    ProcessOutcome outcome = wait_for(child);
    if (!outcome.start_error.empty()) throw Error("'" + text + "': " + outcome.start_error);
    if (outcome.signal != 0) throw Error("'" + text + "' ended by signal " + std::to_string(outcome.signal));
    if (outcome.exit_code != 0)
        throw Error("'" + text + "' exited with code " + std::to_string(outcome.exit_code));
    return output;
}

Runner::Runner(RunnerOptions options) : options_(std::move(options)) {
    if (options_.workers < 1) throw Error("the runner needs at least one worker");
    if (options_.environment.pdk_root.empty()) throw Error("the runner environment has no PDK_ROOT");
    if (options_.environment.spiceinit_path.empty()) throw Error("the runner environment has no .spiceinit");
}

std::vector<Result> Runner::run(const std::vector<Job>& jobs) {
    check_job_names(jobs);
    const Environment& environment = options_.environment;
    // Copy the kit's .spiceinit and hold ngspice to one thread before any circuit loads.
    // Without this, OSDI models start one thread a core, and runs side by side spin on each other.
    std::string spiceinit_text = read_file(environment.spiceinit_path) + "\n" + one_thread_line + "\n";
    std::string version = options_.use_cache ? ngspice_version(environment) : std::string();
    Cache cache(options_.cache_root);

    std::vector<Result> results(jobs.size());
    std::atomic<size_t> next{0};
    std::mutex print_mutex;

    auto run_one = [&](const Job& job, const fs::path& worker_folder, Result& result) {
        result.name = job.name;
        fs::path folder = worker_folder / job.name;
        result.folder = folder.string();

        // Prepare an empty run folder
        fs::remove_all(folder);
        fs::create_directories(folder);
        write_file((folder / deck_file).string(), job.deck);
        write_file((folder / ".spiceinit").string(), spiceinit_text);

        // Reuse a stored result that still holds every expected value
        std::string key;
        if (options_.use_cache) {
            // Key on the .spiceinit that ngspice reads here, with the runner's own line
            Environment copied = environment;
            copied.spiceinit_path = (folder / ".spiceinit").string();
            key = cache_key(job.deck, folder.string(), copied, version);
            if (std::optional<std::string> entry = cache.load(key)) {
                collect_values(parse_results(*entry), job.expected, result);
                if (result.failed.empty()) {
                    result.ok = true;
                    result.cached = true;
                    return;
                }
            }
        }

        // Run ngspice
        std::vector<std::string> command = options_.launcher;
        command.insert(command.end(), {environment.ngspice, "-b", deck_file});
        ProcessOutcome outcome = run_process(command, folder.string(), (folder / stdout_file).string(),
                                             (folder / stderr_file).string(), environment);
        if (!outcome.started) {
            result.error = outcome.start_error;
            return;
        }
        std::string output = read_file((folder / stdout_file).string());
        std::string errors = read_file((folder / stderr_file).string());
        std::string lines = collect_values(parse_results(output), job.expected, result);

        // Judge the run
        Diagnosis diagnosis = diagnose(output + "\n" + errors);
        std::string command_text = command[0];
        if (!outcome.start_error.empty()) {
            result.error = outcome.start_error;
        } else if (outcome.signal != 0) {
            result.error = command_text + " ended by signal " + std::to_string(outcome.signal);
        } else if (outcome.exit_code != 0) {
            result.error = command_text + " exited with code " + std::to_string(outcome.exit_code);
        }
        if (!diagnosis.error_line.empty())
            result.error += (result.error.empty() ? "" : ": ") + diagnosis.error_line;
        result.ok = result.error.empty() && result.failed.empty();
        if (result.ok && options_.use_cache) cache.store(key, lines);
    };

    auto work = [&](int worker) {
        fs::path worker_folder = fs::path(options_.run_root) / ("w" + std::to_string(worker));
        while (true) {
            size_t index = next++;
            if (index >= jobs.size()) return;
            Result& result = results[index];
            try {
                run_one(jobs[index], worker_folder, result);
            } catch (const std::exception& problem) {
                result.ok = false;
                result.cached = false;
                result.error = problem.what();
            }
            std::lock_guard<std::mutex> lock(print_mutex);
            std::cerr << progress_line(result) << std::endl;
        }
    };

    // Start a fixed pool, no larger than the job list
    int count = std::max(1, std::min<int>(options_.workers, static_cast<int>(jobs.size())));
    std::vector<std::thread> threads;
    for (int worker = 0; worker < count; ++worker) threads.emplace_back(work, worker);
    for (std::thread& thread : threads) thread.join();
    return results;
}

}  // namespace gupi::spice
