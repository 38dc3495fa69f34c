// Current-source stage figures
#pragma once

#include "charz/driver_tables.h"
#include "reduce/current_source.h"
#include "reduce/network_fit.h"
#include "reduce/thevenin.h"
#include "wire/rc_net.h"

#include <optional>
#include <string>
#include <vector>

namespace gupi::reduce {

// The NLDM delay and slew of one arc and output edge at every load of the table, on the row of
// the given grid slew. The slew must be one of the table's slews (to 1e-6 of its value), as the
// driver tables share the library's grid. Both tables must share their axes. Otherwise a
// gupi::Error beginning with the context.
NldmFigures nldm_row(const ArcTables& tables, double input_slew, const std::string& context);

// The figures of one arc and output edge driving a net's RC tree with the current tables.
struct CurrentSourceStage {
    double pin_delay = 0;          // seconds from the input's delay threshold crossing
    double pin_slew = 0;           // the library's slew (divided by the derate)
    std::vector<SinkFigures> sinks;  // in the net's sink order, elmore left at 0
    int slews_outside = 0;         // 1 when the input slew lies beyond the tables' grid
    int stop_doublings = 0;        // times the stop was doubled before every sink crossed
    double step = 0;               // seconds
    double stop = 0;               // seconds, the last solve's
};

// The most times the stop is doubled before a sink that has not crossed is an error.
constexpr int stop_doubling_limit = 3;

// Solve the net with the two tables around the input slew (DriverTables::bracket), each with its
// own output network, and interpolate delays and slews linearly in the slew (extrapolate beyond
// the grid and count it). The step is a fiftieth of the expected slew's swing between the slew
// thresholds, or of the expected slew where the derate exceeds 1. The solve runs from the earlier
// table start to the first stop, and while the pin or a sink has not crossed its last slew
// threshold in either solve the stop is doubled from the start and both are solved again, at most
// stop_doubling_limit times, then it is a gupi::Error naming the net. The net must already hold
// the receivers' pin capacitance.
CurrentSourceStage current_source_stage(const wire::RcNet& net, const charz::DriverTables& tables,
                                        const Measure& measure, double input_slew, double expected_slew,
                                        double first_stop);

// The table file DIR/CORNER/CELL.FROM.TO.EDGE.current of one arc and output edge, read when it
// exists. A missing file gives no tables. A garbled file, or one whose header names another
// corner, cell, arc or edge, is a gupi::Error naming the file and line.
std::optional<charz::DriverTables> find_driver_tables(const std::string& directory, const std::string& corner,
                                                      const std::string& cell, const std::string& from,
                                                      const std::string& to, const std::string& edge);

}  // namespace gupi::reduce
