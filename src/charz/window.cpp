// Simulation windows and reruns
#include "charz/window.h"

#include "util/error.h"
#include "util/text.h"

#include <cmath>
#include <iostream>

namespace gupi::charz {

bool is_settled(double end_volts, double rail_volts, double vdd) {
    return std::fabs(end_volts - rail_volts) <= settle_fraction * vdd;
}

std::map<std::string, double> run_with_reruns(std::vector<WindowedPoint> points, const Simulate& simulate) {
    std::map<std::string, double> values;
    for (int doublings = 0;; ++doublings) {
        std::map<std::string, double> results = simulate(points);

        // Keep complete points, collect the rest
        std::vector<WindowedPoint> missing;
        for (const auto& point : points) {
            bool complete = true;
            for (const auto& name : point.names)
                if (!results.count(name)) complete = false;
            if (!complete) {
                missing.push_back(point);
                continue;
            }
            for (const auto& name : point.names) values[name] = results.at(name);
        }
        if (missing.empty()) return values;
        if (doublings == maximum_doublings)
            throw Error("point " + missing.front().id + ": measurement failed after " +
                        std::to_string(maximum_doublings) + " doublings of the window (stop " +
                        format_number(missing.front().stop * 1e9) + " ns)");

        // Double the window and rerun
        for (auto& point : missing) point.stop *= 2;
        std::cerr << "rerun " << missing.size() << " point(s) with a doubled window, from " << missing.front().id
                  << "\n";
        points = missing;
    }
}

}  // namespace gupi::charz
