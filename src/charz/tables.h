// Corner and cell tables
#pragma once

#include "charz/function.h"

#include <string>
#include <vector>

namespace gupi::charz {

struct Corner {
    std::string name;
    std::string model_section;  // section of cornerMOSlv.lib
    double vdd = 0;             // volts
    double temperature = 0;     // Celsius
    std::string kit_liberty;    // kit Liberty whose header the corner reads, without .lib
};

struct CellSpec {
    std::string name;
    std::vector<std::string> inputs;
    std::string output;
    Function function;
    double max_capacitance = 0;  // farads
};

std::vector<Corner> read_corners(const std::string& path);
const Corner& find_corner(const std::vector<Corner>& corners, const std::string& name);

std::vector<CellSpec> read_cells(const std::string& path);
const CellSpec& find_cell(const std::vector<CellSpec>& cells, const std::string& name);

}  // namespace gupi::charz
