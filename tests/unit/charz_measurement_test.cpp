// Delay point deck against a closed-form RC response
#include "charz/characterise.h"
#include "charz/kit.h"
#include "liberty/header.h"
#include "spice/runner.h"
#include "spice/template.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <functional>

namespace {

using namespace gupi;

constexpr double resistance = 10e3;
constexpr double load = 10e-15;
constexpr double tau = resistance * load;
constexpr double vdd = 1.2;
constexpr double ramp_start = 10e-12;   // where decks/delay_point.sp starts the ramp
constexpr double slew = 100e-12;

// Output of a ramp from v0 to v1 over ramp seconds through an RC.
double rc_response(double time, double v0, double v1, double ramp) {
    double u = time - ramp_start;
    if (u <= 0) return v0;
    double slope = (v1 - v0) / ramp;
    if (u <= ramp) return v0 + slope * (u - tau * (1 - std::exp(-u / tau)));
    double at_end = v1 - slope * tau * (1 - std::exp(-ramp / tau));
    return v1 - (v1 - at_end) * std::exp(-(u - ramp) / tau);
}

// First time the response crosses a level, by bisection.
double crossing(const std::function<double(double)>& wave, double level, bool rising) {
    double low = 0, high = 5e-9;
    for (int i = 0; i < 200; ++i) {
        double middle = 0.5 * (low + high);
        bool past = rising ? wave(middle) >= level : wave(middle) <= level;
        (past ? high : low) = middle;
    }
    return 0.5 * (low + high);
}

class RcMeasurement : public ::testing::Test {
protected:
    void SetUp() override {
        auto kit = charz::kit_paths();
        header = liberty::read_kit_header(kit.liberty("sg13g2_stdcell_typ_1p20V_25C"));
        folder = std::filesystem::temp_directory_path() / ("gupi_rc_" + std::to_string(::getpid()));
        std::filesystem::remove_all(folder);
    }
    void TearDown() override { std::filesystem::remove_all(folder); }

    // Render a rising and a falling point with the given renderer.
    template <typename Render>
    std::string rise_and_fall_points(Render render) const {
        std::string points;
        for (bool rise : {true, false}) {
            charz::DelayPoint point;
            point.id = rise ? "rise" : "fall";
            point.slew = slew;
            point.load = load;
            point.stop = 3e-9;
            point.input_rise = rise;
            point.output_rise = rise;
            points += render(GUPI_SOURCE_DIR, header.thresholds, vdd, point);
        }
        return points;
    }

    // Run one job without the cache in the test's folder.
    spice::Result run(const spice::Job& job) const {
        spice::RunnerOptions options;
        options.run_root = (folder / "runs").string();
        options.cache_root = (folder / "cache").string();
        options.use_cache = false;
        options.environment = spice::environment_from_process();
        return spice::Runner(options).run({job}).at(0);
    }

    liberty::KitHeader header;
    std::filesystem::path folder;
};

TEST_F(RcMeasurement, DelayAndSlewMatchTheClosedForm) {
    const auto& thresholds = header.thresholds;
    std::string points = rise_and_fall_points(charz::render_delay_point);
    spice::Job job;
    job.name = "ramp_rc";
    job.deck = spice::render_file(std::string(GUPI_SOURCE_DIR) + "/tests/cases/charz/ramp_rc.sp",
                                  {{"resistance", "10k"}, {"points", points}});
    job.expected = {"delay_rise", "slew_rise", "delay_fall", "slew_fall"};

    spice::Result result = run(job);
    ASSERT_TRUE(result.ok) << result.error;

    for (bool rise : {true, false}) {
        std::string edge = rise ? "rise" : "fall";
        double v0 = rise ? 0 : vdd, v1 = rise ? vdd : 0;
        double ramp = charz::ramp_time(thresholds, rise, slew);
        auto wave = [&](double time) { return rc_response(time, v0, v1, ramp); };
        auto input = [&](double time) {
            double u = std::min(std::max(time - ramp_start, 0.0), ramp);
            return v0 + (v1 - v0) * u / ramp;
        };
        double input_level = (rise ? thresholds.input_rise : thresholds.input_fall) * vdd;
        double output_level = (rise ? thresholds.output_rise : thresholds.output_fall) * vdd;
        double lower = (rise ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) * vdd;
        double upper = (rise ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) * vdd;
        double delay = crossing(wave, output_level, rise) - crossing(input, input_level, rise);
        double slew_time = std::fabs(crossing(wave, upper, rise) - crossing(wave, lower, rise));

        double measured_delay = result.values.at("delay_" + edge);
        double measured_slew = result.values.at("slew_" + edge);
        std::printf("%s: delay %.3f ps (closed form %.3f), slew %.3f ps (closed form %.3f)\n", edge.c_str(),
                    measured_delay * 1e12, delay * 1e12, measured_slew * 1e12, slew_time * 1e12);
        EXPECT_NEAR(measured_delay, delay, 0.01 * delay) << edge;
        EXPECT_NEAR(measured_slew, slew_time, 0.01 * slew_time) << edge;
    }
}

// The source charges both capacitors, so the charge is (pin + load) times the swing.
TEST_F(RcMeasurement, ChargeMatchesBothCapacitors) {
    constexpr double pin_capacitance = 5e-15;
    std::string points = rise_and_fall_points(charz::render_charge_point);
    spice::Job job;
    job.name = "ramp_capacitor";
    job.deck = spice::render_file(std::string(GUPI_SOURCE_DIR) + "/tests/cases/charz/ramp_capacitor.sp",
                                  {{"pin_capacitance", "5f"}, {"points", points}});
    job.expected = {"charge_rise", "charge_fall"};

    spice::Result result = run(job);
    ASSERT_TRUE(result.ok) << result.error;

    double expected = (pin_capacitance + load) * vdd;
    double rise = result.values.at("charge_rise");
    double fall = result.values.at("charge_fall");
    std::printf("charge: rise %.4f fC, fall %.4f fC, (pin + load) times swing %.4f fC\n", rise * 1e15, fall * 1e15,
                expected * 1e15);
    // The source's current is negative while it charges the node.
    EXPECT_NEAR(-rise, expected, 0.005 * expected);
    EXPECT_NEAR(fall, expected, 0.005 * expected);
}

}  // namespace
