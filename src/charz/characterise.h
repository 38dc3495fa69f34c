// Cell characterisation
#pragma once

#include "charz/arcs.h"
#include "charz/grid.h"
#include "charz/kit.h"
#include "charz/tables.h"
#include "charz/window.h"
#include "liberty/header.h"
#include "liberty/model.h"
#include "liberty/stage_library.h"
#include "spice/runner.h"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace gupi::charz {

// Everything one cell at one corner needs.
struct Setup {
    std::string project_root;   // decks/ lie here
    Corner corner;
    CellSpec cell;
    liberty::KitHeader header;
    KitPaths kit;
    std::vector<std::string> ports;   // subckt port order
    spice::Runner* runner = nullptr;
};

Setup make_setup(const std::string& project_root, const std::string& cell, const std::string& corner,
                 spice::Runner& runner);

// Prove the function by a DC run over every input vector; throws when the netlist disagrees.
void prove_function(const Setup& setup);
// Compare measured output levels with the function; throws naming the first vector that disagrees.
void check_function_levels(const CellSpec& cell, double vdd, const std::vector<PinState>& vectors,
                           const std::vector<double>& output_volts);

// Find the grid: probe the largest output slew at the maximum capacitance over every arc and side
// state, then space both axes.
Grid find_grid(const Setup& setup, int slew_points, int load_points);

// One arc with a when condition, of a pin whose sense depends on the side state.
struct WhenArc {
    PinState state;
    Sense sense = Sense::positive_unate;
    double delay_sum = 0;   // seconds, over every grid point and both edges
};

struct ArcReport {
    Arc arc;
    PinState state;   // the side state of the largest delay sum over the full grid
    std::vector<std::string> candidates;   // every sensitising state with its delay sum
    std::vector<WhenArc> when_arcs;        // one a side state where the sense depends on it
};

// The arc without when of a pin: at every grid point and output edge, the largest delay and,
// apart from it, the largest slew over the timings of the pin's side states, so that a timer that
// applies it in any of those states is not optimistic. It keeps the states' sense where they share
// one and is non_unate where they differ. Tables on other grids, and no timings, are gupi::Errors.
liberty::Timing worst_timing(const std::vector<liberty::Timing>& states);

// The when arcs of one pin from a characterisation report's 'when_arc' lines, which follow its
// arc line. A garbled line is a gupi::Error naming file and line.
std::vector<WhenArc> report_when_arcs(const std::string& text, const std::string& file_name, const std::string& pin);

struct CellResult {
    liberty::Cell model;
    std::vector<ArcReport> arcs;
};

CellResult characterise(const Setup& setup, const Grid& grid);

// The report that records the grid and the chosen side state of every arc.
std::string characterisation_report(const Setup& setup, const Grid& grid, const CellResult& result,
                                    const std::string& generated_by);

// One arc line of a characterisation report, 'arc PIN -> OUTPUT SENSE state STATE'.
struct ReportArc {
    std::string where;                // FILE:LINE
    std::string pin;
    std::string output;
    std::string sense;                // as written, such as negative_unate
    std::vector<std::string> state;   // the words after "state"
};

// Hand the arc lines of a characterisation report to visit in file order, until visit returns
// false. An arc line without its fixed words is a gupi::Error naming file and line.
void read_report_arcs(const std::string& text, const std::string& file_name,
                      const std::function<bool(const ReportArc&)>& visit);

// The side state of an arc line, empty for "none". A word other than PIN=0 or PIN=1 is a
// gupi::Error naming file and line.
PinState report_arc_state(const ReportArc& arc);

// The subcircuit's ports on deck nodes, in port order: VDD, VSS and the output on vdd, vss and out,
// the switching pin on in, and each other input on the prefix and its name. A port that is not in
// the cell table is a gupi::Error.
std::string deck_connections(const Setup& setup, const std::string& switching_pin, const std::string& input_prefix);

// One delay point of a sweep, rendered from decks/delay_point.sp. It prints delay_ID and slew_ID,
// the slew as measured between the thresholds and not yet divided by the derate.
struct DelayPoint {
    std::string id;
    double slew = 0, load = 0, stop = 0;
    bool input_rise = true, output_rise = true;
};
std::string render_delay_point(const std::string& project_root, const liberty::Thresholds& thresholds, double vdd,
                               const DelayPoint& point);

// The same point measuring the charge that the source delivers, printed as charge_ID.
std::string render_charge_point(const std::string& project_root, const liberty::Thresholds& thresholds, double vdd,
                                const DelayPoint& point);

// Full input ramp for a library slew, by the edge's slew thresholds and derate.
double ramp_time(const liberty::Thresholds& thresholds, bool rising, double slew);

}  // namespace gupi::charz

namespace gupi::charz {

// Interpolation error of one table at one point between its grid points.
struct MidpointError {
    std::string table;      // such as "A->X cell_rise"
    double slew = 0, load = 0;
    double table_value = 0, simulated = 0;
    double share_of_bound = 0;   // error over the larger of 5% and 2 ps
};

// The arc bound of a run: the larger of 5% of it and 2 ps.
double arc_bound(double simulated);

// The share of the arc bound that an interpolated value uses: error over the larger of 5% and 2 ps.
double share_of_arc_bound(double table_value, double simulated);

// Simulate the centre of every grid cell of every table and compare it with bilinear interpolation:
// a when arc in its own state, and an arc without when as the largest delay and slew of its states.
std::vector<MidpointError> midpoint_scan(const Setup& setup, const Grid& grid, const CellResult& result);

// The worst row of each table, by share of the bound.
std::vector<MidpointError> worst_by_table(const std::vector<MidpointError>& rows);

}  // namespace gupi::charz

namespace gupi::charz {

// One point of a pin's arc without when against a run in one side state that sensitises the pin.
struct BoundPoint {
    std::string table;      // such as "A0->X rise_transition"
    std::string state;      // such as "A1=1 S=0", or "none"
    double slew = 0, load = 0;
    double table_value = 0, simulated = 0;
    double share_of_bound = 0;   // run above the table, over the larger of 5% and 2 ps
};

// How far a run lies above the table, as a share of the arc bound: the excess over the larger of
// 5% of the run and 2 ps. Above 1 the table does not bound the run; at or below 0 it lies above it.
double share_over_table(double table_value, double simulated);

// Simulate every side state that sensitises each pin of the list, both input edges, at every grid
// point and at the centre of every grid cell, and compare each run with the arc without when in
// the library at the output edge that the state gives. The library's indices must be the grid's.
// A missing arc or table and a grid that differs are gupi::Errors.
std::vector<BoundPoint> bound_scan(const Setup& setup, const Grid& grid, const liberty::StageLibrary& library,
                                   const std::vector<std::string>& pins);

// The worst row of each table and state, by share of the bound, in the order first seen.
std::vector<BoundPoint> worst_by_state(const std::vector<BoundPoint>& rows);

}  // namespace gupi::charz
