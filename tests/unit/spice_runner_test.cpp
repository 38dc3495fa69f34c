// Simulation runner tests
#include "spice/runner.h"

#include "spice/cache.h"
#include "spice/template.h"
#include "util/error.h"
#include "util/text.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>
#include <unistd.h>

namespace gupi::spice {
namespace {

namespace fs = std::filesystem;

const std::string cases = std::string(GUPI_SOURCE_DIR) + "/tests/cases/spice";

class SpiceRunner : public ::testing::Test {
protected:
    void SetUp() override {
        const ::testing::TestInfo* info = ::testing::UnitTest::GetInstance()->current_test_info();
        folder_ = fs::path(::testing::TempDir()) /
                  ("gupi_runner_" + std::string(info->name()) + "_" + std::to_string(::getpid()));
        fs::remove_all(folder_);
        fs::create_directories(folder_);
    }

    void TearDown() override { fs::remove_all(folder_); }

    RunnerOptions options() const {
        RunnerOptions options;
        options.run_root = (folder_ / "runs").string();
        options.cache_root = (folder_ / "cache").string();
        options.environment = environment_from_process();
        return options;
    }

    int cache_entries() const {
        int count = 0;
        if (!fs::exists(folder_ / "cache")) return 0;
        for (const auto& entry : fs::recursive_directory_iterator(folder_ / "cache"))
            if (entry.is_regular_file()) ++count;
        return count;
    }

    static Job job_from(const std::string& name, const std::string& file, std::vector<std::string> expected) {
        return Job{name, read_file(cases + "/" + file), std::move(expected)};
    }

    fs::path folder_;
};

TEST(SpiceResults, ParsesOnlyNameValueLines) {
    std::string output =
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "dr                  =  8.606147e-11 targ=  1.698151e-09 trig=  1.005000e-09\n"
        "Total analysis time (seconds) = 0.08\n"
        "No. of Data Rows : 8020\n"
        "delay = 6.93151E-10\n"
        "never = \n"
        "garbled = abc\n"
        "launcher=7\r\n"
        "  spaced_name   =   1.5  \n";
    std::map<std::string, std::string> expected{
        {"delay", "6.93151E-10"}, {"never", ""}, {"garbled", "abc"}, {"launcher", "7"}, {"spaced_name", "1.5"}};
    EXPECT_EQ(parse_results(output), expected);
}

TEST(SpiceResults, RepeatedNameKeepsTheLastValue) {
    // Check both orders, as a measure's summary line comes before the echo
    EXPECT_EQ(parse_results("final               =  9.972592e-01\nfinal = 0.997259\n"),
              (std::map<std::string, std::string>{{"final", "0.997259"}}));
    EXPECT_EQ(parse_results("b = 1\nb = 2\n"), (std::map<std::string, std::string>{{"b", "2"}}));
    EXPECT_EQ(parse_results("b = 2\nb = 1\n"), (std::map<std::string, std::string>{{"b", "1"}}));
    EXPECT_EQ(parse_results("b = 2\nb = \n"), (std::map<std::string, std::string>{{"b", ""}}));
    EXPECT_TRUE(parse_results("").empty());
}

TEST(SpiceResults, SimulatorEnvironmentSetsTheKit) {
    Environment environment;
    environment.pdk_root = "/kit/root";
    environment.pdk = "nokit";
    std::vector<std::string> entries = simulator_environment(environment);
    auto count = [&](const std::string& prefix) {
        return std::count_if(entries.begin(), entries.end(),
                             [&](const std::string& entry) { return starts_with(entry, prefix); });
    };
    EXPECT_EQ(count("PDK="), 1);
    EXPECT_EQ(count("PDK_ROOT="), 1);
    EXPECT_EQ(count("OMP_NUM_THREADS="), 1);
    EXPECT_NE(std::find(entries.begin(), entries.end(), "PDK=nokit"), entries.end());
    EXPECT_NE(std::find(entries.begin(), entries.end(), "PDK_ROOT=/kit/root"), entries.end());
    EXPECT_NE(std::find(entries.begin(), entries.end(), "OMP_NUM_THREADS=1"), entries.end());
}

TEST_F(SpiceRunner, RejectsBadOptionsAndNames) {
    RunnerOptions bad = options();
    bad.workers = 0;
    EXPECT_THROW(Runner{bad}, Error);
    bad = options();
    bad.environment.pdk_root.clear();
    EXPECT_THROW(Runner{bad}, Error);
    Runner runner(options());
    EXPECT_THROW(runner.run({Job{"../escape", "* x\n", {}}}), Error);
    EXPECT_THROW(runner.run({Job{"", "* x\n", {}}}), Error);
    EXPECT_THROW(runner.run({Job{"twice", "* x\n", {}}, Job{"twice", "* y\n", {}}}), Error);
}

TEST_F(SpiceRunner, InverterRunsThenComesFromTheCache) {
    Runner runner(options());
    Job job = job_from("inverter", "inverter_two_values.sp", {"fall_delay", "rise_delay"});
    std::vector<Result> first = runner.run({job});
    ASSERT_EQ(first.size(), 1u);
    EXPECT_TRUE(first[0].ok) << first[0].error;
    EXPECT_FALSE(first[0].cached);
    EXPECT_TRUE(first[0].error.empty()) << first[0].error;
    EXPECT_TRUE(first[0].failed.empty());
    ASSERT_EQ(first[0].values.size(), 2u);
    for (const auto& [name, delay] : first[0].values) {
        EXPECT_GT(delay, 1e-12) << name;
        EXPECT_LT(delay, 1e-9) << name;
    }
    EXPECT_TRUE(fs::is_regular_file(fs::path(first[0].folder) / "deck.sp"));
    EXPECT_TRUE(fs::is_regular_file(fs::path(first[0].folder) / ".spiceinit"));
    std::string spiceinit = gupi::read_file((fs::path(first[0].folder) / ".spiceinit").string());
    EXPECT_NE(spiceinit.find("\nset num_threads=1\n"), std::string::npos) << "one thread a run";
    EXPECT_EQ(cache_entries(), 1);

    std::vector<Result> second = runner.run({job});
    ASSERT_EQ(second.size(), 1u);
    EXPECT_TRUE(second[0].ok);
    EXPECT_TRUE(second[0].cached);
    EXPECT_EQ(second[0].values, first[0].values);
    EXPECT_FALSE(fs::exists(fs::path(second[0].folder) / "stdout.txt"));
}

TEST_F(SpiceRunner, WithoutCacheRunsAgainAndStoresNothing) {
    RunnerOptions settings = options();
    settings.use_cache = false;
    Runner runner(settings);
    Job job = job_from("inverter", "inverter_two_values.sp", {"fall_delay", "rise_delay"});
    for (int round = 0; round < 2; ++round) {
        std::vector<Result> results = runner.run({job});
        EXPECT_TRUE(results[0].ok) << results[0].error;
        EXPECT_FALSE(results[0].cached);
    }
    EXPECT_EQ(cache_entries(), 0);
}

TEST_F(SpiceRunner, UnreachedMeasureIsFailedAndNotCached) {
    Runner runner(options());
    std::vector<Result> results = runner.run({job_from("unreached", "unreached_measure.sp", {"delay", "unreached"})});
    const Result& result = results[0];
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(result.error.empty()) << result.error;
    EXPECT_EQ(result.failed, std::vector<std::string>{"unreached"});
    ASSERT_EQ(result.values.count("delay"), 1u);
    EXPECT_NEAR(result.values.at("delay"), std::log(2.0) * 1e-9, 0.02e-9);
    EXPECT_EQ(cache_entries(), 0);
}

TEST_F(SpiceRunner, ExpectedNameNeverPrintedIsFailed) {
    Runner runner(options());
    std::vector<Result> results =
        runner.run({job_from("missing", "garbled_value.sp", {"current", "never_printed"})});
    EXPECT_FALSE(results[0].ok);
    EXPECT_TRUE(results[0].error.empty()) << results[0].error;
    EXPECT_EQ(results[0].failed, std::vector<std::string>{"never_printed"});
    EXPECT_EQ(cache_entries(), 0);
}

TEST_F(SpiceRunner, AbortedTransientIsAnError) {
    Runner runner(options());
    std::vector<Result> results = runner.run({job_from("abort", "timestep_abort.sp", {"marker"})});
    const Result& result = results[0];
    EXPECT_FALSE(result.ok);
    EXPECT_FALSE(result.cached);
    EXPECT_NE(result.error.find("Timestep too small"), std::string::npos) << result.error;
    EXPECT_EQ(cache_entries(), 0);
}

TEST_F(SpiceRunner, ErrorLineAloneFailsTheRun) {
    // Echo an unset variable, which prints an error but exits with code zero
    Runner runner(options());
    std::string deck = "* unset variable\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"value = $&nothing\"\n"
                       "echo \"current = $&i(v1)\"\n.endc\n.end\n";
    std::vector<Result> results = runner.run({Job{"unset", deck, {"current"}}});
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("nothing"), std::string::npos) << results[0].error;
    EXPECT_EQ(cache_entries(), 0);
}

TEST_F(SpiceRunner, MissingIncludeFailsWithoutRunning) {
    Runner runner(options());
    std::string deck = "* missing include\n.include absent_model.lib\nR1 a 0 1k\n.end\n";
    std::vector<Result> results = runner.run({Job{"absent", deck, {}}});
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("absent_model.lib"), std::string::npos) << results[0].error;
    EXPECT_FALSE(fs::exists(fs::path(results[0].folder) / "stdout.txt"));
    EXPECT_EQ(cache_entries(), 0);
}

TEST_F(SpiceRunner, GarbledValueIsFailed) {
    Runner runner(options());
    std::vector<Result> results = runner.run({job_from("garbled", "garbled_value.sp", {"current", "garbled"})});
    const Result& result = results[0];
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(result.error.empty()) << result.error;
    EXPECT_EQ(result.failed, std::vector<std::string>{"garbled"});
    ASSERT_EQ(result.values.count("current"), 1u);
    EXPECT_NEAR(result.values.at("current"), -1e-3, 1e-9);
    EXPECT_EQ(result.values.count("garbled"), 0u);
    EXPECT_EQ(cache_entries(), 0);
}

TEST_F(SpiceRunner, LauncherPrefixIsUsed) {
    RunnerOptions settings = options();
    settings.launcher = {"env", "GUPI_LAUNCHER_TEST=7"};
    Runner runner(settings);
    std::vector<Result> results =
        runner.run({job_from("launcher", "launcher_environment.sp", {"launcher", "current"})});
    EXPECT_TRUE(results[0].ok) << results[0].error;
    ASSERT_EQ(results[0].values.count("launcher"), 1u);
    EXPECT_EQ(results[0].values.at("launcher"), 7.0);
}

TEST_F(SpiceRunner, WithoutLauncherTheVariableIsMissing) {
    RunnerOptions settings = options();
    settings.use_cache = false;
    Runner runner(settings);
    std::vector<Result> results =
        runner.run({job_from("launcher", "launcher_environment.sp", {"launcher", "current"})});
    EXPECT_FALSE(results[0].ok);
    EXPECT_EQ(results[0].values.count("launcher"), 0u);
}

TEST_F(SpiceRunner, MissingLauncherFailsTheRun) {
    RunnerOptions settings = options();
    settings.launcher = {"gupi-absent-launcher", "-n1"};
    Runner runner(settings);
    std::vector<Result> results = runner.run({job_from("inverter", "inverter_two_values.sp", {"fall_delay"})});
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("gupi-absent-launcher"), std::string::npos) << results[0].error;
    EXPECT_EQ(cache_entries(), 0);

    settings.launcher = {"/nonexistent/gupi-launcher"};
    results = Runner(settings).run({job_from("inverter", "inverter_two_values.sp", {"fall_delay"})});
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("cannot start"), std::string::npos) << results[0].error;
}

TEST_F(SpiceRunner, NonZeroExitFailsTheRun) {
    RunnerOptions settings = options();
    settings.launcher = {"false"};
    settings.use_cache = false;
    std::vector<Result> results =
        Runner(settings).run({job_from("inverter", "inverter_two_values.sp", {"fall_delay"})});
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("exited with code 1"), std::string::npos) << results[0].error;
}

TEST_F(SpiceRunner, SignalFailsTheRun) {
    RunnerOptions settings = options();
    settings.launcher = {"sh", "-c", "kill -TERM $$", "sh"};
    settings.use_cache = false;
    std::vector<Result> results =
        Runner(settings).run({job_from("inverter", "inverter_two_values.sp", {"fall_delay"})});
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("signal"), std::string::npos) << results[0].error;
}

TEST_F(SpiceRunner, MissingNgspiceFailsTheRun) {
    RunnerOptions settings = options();
    settings.use_cache = false;
    settings.environment.ngspice = "gupi-absent-simulator";
    std::vector<Result> results =
        Runner(settings).run({job_from("inverter", "inverter_two_values.sp", {"fall_delay"})});
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("gupi-absent-simulator"), std::string::npos) << results[0].error;
    settings.use_cache = true;
    EXPECT_THROW(Runner(settings).run({job_from("inverter", "inverter_two_values.sp", {})}), Error);
}

TEST_F(SpiceRunner, MissingKitFailsTheRun) {
    RunnerOptions settings = options();
    settings.environment.pdk_root = (folder_ / "nokit_root").string();
    settings.environment.pdk = "nokit";
    settings.environment.spiceinit_path = (folder_ / "nokit_root" / ".spiceinit").string();
    EXPECT_THROW(Runner(settings).run({job_from("inverter", "inverter_two_values.sp", {})}), Error);
}

TEST_F(SpiceRunner, TwoWorkersFinishFourJobsInTheirOwnFolders) {
    RunnerOptions settings = options();
    settings.workers = 2;
    Runner runner(settings);
    std::vector<Job> jobs;
    std::vector<double> resistances{1e3, 2e3, 3e3, 4e3};
    for (size_t i = 0; i < resistances.size(); ++i) {
        std::string deck = render_file(cases + "/rc_delay.sp", {{"resistance", format_number(resistances[i])}});
        jobs.push_back(Job{"rc_" + std::to_string(i), deck, {"delay", "final"}});
    }
    std::vector<Result> results = runner.run(jobs);
    ASSERT_EQ(results.size(), jobs.size());
    std::set<std::string> folders;
    for (size_t i = 0; i < results.size(); ++i) {
        const Result& result = results[i];
        EXPECT_EQ(result.name, jobs[i].name);
        EXPECT_TRUE(result.ok) << result.name << ": " << result.error;
        EXPECT_FALSE(result.cached);
        // Check the order through each job's own delay
        ASSERT_EQ(result.values.count("delay"), 1u);
        EXPECT_NEAR(result.values.at("delay"), std::log(2.0) * resistances[i] * 1e-12, 0.02 * resistances[i] * 1e-12);
        fs::path folder(result.folder);
        EXPECT_EQ(folder.filename().string(), jobs[i].name);
        std::string worker = folder.parent_path().filename().string();
        EXPECT_TRUE(worker == "w0" || worker == "w1") << worker;
        EXPECT_EQ(folder.parent_path().parent_path(), fs::path(settings.run_root));
        EXPECT_EQ(read_file((folder / "deck.sp").string()), jobs[i].deck);
        EXPECT_TRUE(fs::is_regular_file(folder / "stdout.txt"));
        folders.insert(result.folder);
    }
    EXPECT_EQ(folders.size(), jobs.size());
    EXPECT_EQ(cache_entries(), 4);
}

TEST_F(SpiceRunner, RunFolderIsEmptiedFirst) {
    RunnerOptions settings = options();
    settings.use_cache = false;
    write_file((fs::path(settings.run_root) / "w0" / "garbled" / "stale.txt").string(), "old\n");
    std::vector<Result> results =
        Runner(settings).run({job_from("garbled", "garbled_value.sp", {"current"})});
    EXPECT_TRUE(results[0].ok) << results[0].error;
    EXPECT_FALSE(fs::exists(fs::path(results[0].folder) / "stale.txt"));
}

TEST_F(SpiceRunner, IncompleteCacheEntryRunsAgain) {
    Runner runner(options());
    Job job = job_from("garbled", "garbled_value.sp", {"current"});
    std::vector<Result> first = runner.run({job});
    ASSERT_TRUE(first[0].ok) << first[0].error;
    ASSERT_EQ(cache_entries(), 1);
    // Replace the entry with one that lacks the expected value
    for (const auto& entry : fs::recursive_directory_iterator(folder_ / "cache"))
        if (entry.is_regular_file()) write_file(entry.path().string(), "other = 1\n");
    std::vector<Result> second = runner.run({job});
    EXPECT_TRUE(second[0].ok) << second[0].error;
    EXPECT_FALSE(second[0].cached);
    EXPECT_NEAR(second[0].values.at("current"), -1e-3, 1e-9);
}

}  // namespace
}  // namespace gupi::spice
