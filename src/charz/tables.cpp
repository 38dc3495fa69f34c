// Corner and cell tables
#include "charz/tables.h"

#include "util/error.h"
#include "util/table_file.h"
#include "util/text.h"

#include <algorithm>

namespace gupi::charz {

std::vector<Corner> read_corners(const std::string& path) {
    std::vector<Corner> corners;
    for (const auto& row : read_table(path, {"corner", "model_section", "vdd_V", "temperature_C", "kit_liberty"})) {
        std::string where = path + ":" + std::to_string(row.line);
        Corner corner;
        corner.name = row.get("corner");
        corner.model_section = row.get("model_section");
        corner.vdd = parse_number(row.get("vdd_V"), where + " vdd_V");
        corner.temperature = parse_number(row.get("temperature_C"), where + " temperature_C");
        corner.kit_liberty = row.get("kit_liberty");
        if (corner.vdd <= 0) throw Error(where + ": vdd_V must be positive");
        corners.push_back(corner);
    }
    if (corners.empty()) throw Error(path + ": no corners");
    return corners;
}

const Corner& find_corner(const std::vector<Corner>& corners, const std::string& name) {
    for (const auto& corner : corners)
        if (corner.name == name) return corner;
    throw Error("unknown corner " + name);
}

std::vector<CellSpec> read_cells(const std::string& path) {
    std::vector<CellSpec> cells;
    for (const auto& row : read_table(path, {"cell", "inputs", "output", "function", "max_capacitance_pF"})) {
        std::string where = path + ":" + std::to_string(row.line);
        CellSpec cell;
        cell.name = row.get("cell");
        cell.inputs = split(row.get("inputs"), ',');
        cell.output = row.get("output");
        try {
            cell.function = Function::parse(row.get("function"));
        } catch (const Error& error) {
            throw Error(where + ": " + error.what());
        }
        cell.max_capacitance = parse_number(row.get("max_capacitance_pF"), where + " max_capacitance_pF") * 1e-12;
        if (cell.max_capacitance <= 0) throw Error(where + ": max_capacitance_pF must be positive");

        // Check pins against the function
        for (const auto& pin : cell.function.pins())
            if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
                throw Error(where + ": function uses " + pin + ", which is not an input");
        for (const auto& pin : cell.inputs)
            if (std::find(cell.function.pins().begin(), cell.function.pins().end(), pin) == cell.function.pins().end())
                throw Error(where + ": input " + pin + " is not in the function");
        cells.push_back(cell);
    }
    return cells;
}

const CellSpec& find_cell(const std::vector<CellSpec>& cells, const std::string& name) {
    for (const auto& cell : cells)
        if (cell.name == name) return cell;
    throw Error("unknown cell " + name);
}

}  // namespace gupi::charz
