// Current-source driver on the RC tree
#pragma once

#include "charz/driver_tables.h"
#include "wire/rc_net.h"

#include <functional>
#include <string>
#include <vector>

namespace gupi::reduce {

// One solve of a current table and its output network driving a net's whole RC tree, with the
// trapezoidal rule at a fixed step. The tree is factored once with leaf-first ordering, which
// leaves no fill, down to the pin's reduced conductance (the inverse of the pin's entry in the
// inverse matrix), so the driver node is a scalar Newton solve at each step, at most 20
// iterations, and a step that does not converge is a gupi::Error. Every other node follows by
// back substitution.
struct TreeSolveOptions {
    double step = 0;        // seconds; at most a fiftieth of the expected slew
    double stop = 0;        // seconds after the input's delay threshold crossing
    double start = 0;       // seconds, where the solve begins (the table's first time or earlier)
    int newton_limit = 20;
};

// A Newton iteration whose update is at most this fraction of VDD ends the pin's solve.
constexpr double newton_tolerance = 1e-9;

// Voltages at the driver pin and at every sink, sampled at every step from start, the last
// sample at or just past stop.
struct TreeWaveforms {
    std::vector<double> times;
    std::vector<double> pin;
    std::vector<std::vector<double>> sinks;   // in the net's sink order
    int most_iterations = 0;                  // Newton iterations of the hardest step
};

// The net must be a tree (or a single node) whose driver pin node drives it; ground and
// coupling capacitance (as ground) and receiver pin capacitance already at its nodes. Zero-ohm
// resistors join their nodes and parallel resistors combine, as neither adds fill. A loop of
// resistors, a node without a path to the driver and a step that is not positive are
// gupi::Errors naming the net. A rising output starts at 0 V and a falling one at VDD.
TreeWaveforms solve_tree(const wire::RcNet& net, const charz::CurrentTable& table, double vdd, bool rising,
                         const TreeSolveOptions& options);

// The driver's current into the pin at one time and pin voltage, with its slope in the voltage.
struct PinCurrent {
    double amperes = 0;
    double slope = 0;   // amperes per volt
};
using CurrentSource = std::function<PinCurrent(double time, double voltage)>;

// The same solve with any source in place of the table. The table's solve uses it with the
// table's bilinear form, and tests pass exact sources through it.
TreeWaveforms solve_tree(const wire::RcNet& net, const CurrentSource& source, const charz::OutputNetwork& network,
                         double vdd, bool rising, const TreeSolveOptions& options);

// The table's current and slope at one time and pin voltage, bilinear as CurrentTable::current
// describes it. A table without two rising voltage levels, rising times and one finite current
// for each pair is a gupi::Error.
PinCurrent table_current(const charz::CurrentTable& table, double time, double voltage);

// Delay from time 0 (the input's delay threshold crossing) to a waveform's crossing of
// threshold * VDD on the output edge, and slew between the slew thresholds divided by the
// derate. The thresholds are fractions of VDD for both edges, so a falling slew runs from the
// upper crossing to the lower. Each crossing is the first in the edge's direction, read linearly
// between samples, and a waveform that never crosses is a gupi::Error.
struct EdgeFigures {
    double delay = 0;
    double slew = 0;
};
EdgeFigures edge_figures(const std::vector<double>& times, const std::vector<double>& volts, double vdd, bool rising,
                         double delay_threshold, double slew_lower, double slew_upper, double slew_derate);

}  // namespace gupi::reduce
