// Simulation windows and reruns
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace gupi::charz {

// One point of a sweep with its transient stop time.
struct WindowedPoint {
    std::string id;
    double stop = 0;                  // seconds
    std::vector<std::string> names;   // results the point prints
};

// Runs the points and returns the values that came back; throws on a failed run.
using Simulate = std::function<std::map<std::string, double>(const std::vector<WindowedPoint>&)>;

constexpr int maximum_doublings = 3;

// An output has settled when it ends within this share of the swing from its final rail.
constexpr double settle_fraction = 0.02;
bool is_settled(double end_volts, double rail_volts, double vdd);

// Simulate, then double the window of every point with a missing result, at most three times.
// A point still failing after that is an error naming it.
std::map<std::string, double> run_with_reruns(std::vector<WindowedPoint> points, const Simulate& simulate);

}  // namespace gupi::charz
