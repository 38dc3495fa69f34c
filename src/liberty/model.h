// Cell timing model
#pragma once

#include "liberty/header.h"
#include "liberty/table.h"

#include <string>
#include <vector>

namespace gupi::liberty {

// Tables are held in SI units (seconds, farads); the writer converts to the library's units.
struct Timing {
    std::string related_pin;
    std::string timing_sense;   // positive_unate, negative_unate, non_unate
    std::string when;           // empty for the unconditional arc
    std::string sdf_cond;
    Table cell_rise, rise_transition, cell_fall, fall_transition;
};

struct Pin {
    std::string name;
    std::string direction;      // input or output
    std::string function;       // outputs only
    double rise_capacitance = 0, fall_capacitance = 0;   // inputs only
    double max_capacitance = 0;                          // outputs only
    double max_transition = 0;                           // inputs only
    std::vector<Timing> timings;
};

struct Cell {
    std::string name;
    double area = 0;   // square micrometres
    std::vector<Pin> pins;
};

struct Conditions {
    std::string name;
    double process = 1;
    double voltage = 0;
    double temperature = 0;
};

// A complete library holding one cell, with the kit's thresholds and units.
std::string write_cell_library(const std::string& library_name, const KitHeader& header,
                               const Conditions& conditions, const Cell& cell, const std::string& generated_by);

// One library from several single-cell libraries of the same corner.
std::string merge_libraries(const std::vector<std::string>& paths, const std::string& library_name,
                            const std::string& generated_by);

}  // namespace gupi::liberty
