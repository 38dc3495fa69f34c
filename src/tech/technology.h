// Technology file of the wire builder
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace gupi::tech {

// One routing level of CAPACITANCE ORDER. Lengths are in micrometres here and in
// nanometres in the file; capacitance is in fF/um2 and fF/um, resistance in ohm per square.
struct Layer {
    std::string name;
    int level = 0;                  // position in CAPACITANCE ORDER, 0 is the lowest
    double thickness_um = 0;        // CAPACITANCE CROSSTALK
    double height_um = 0;           // CAPACITANCE CROSSTALK: bottom of the layer above its ground plane
    double max_distance_um = 0;     // CAPACITANCE CROSSTALK: farthest neighbour that couples
    double area_capacitance = 0;    // CAPACITANCE INTRINSIC, fF/um2
    double fringe_capacitance = 0;  // CAPACITANCE INTRINSIC, fF/um
    bool has_crossover = false;     // false only for the highest level
    double crossover_area = 0;      // CAPACITANCE CROSSOVER, to the next level up, fF/um2
    double crossover_fringe = 0;    // CAPACITANCE CROSSOVER, fF/um
    double sheet_resistance = 0;    // RESISTANCE, ohm per square
    double permittivity = 0;        // PERMITTIVITY, relative, of the dielectric beside the layer
    double min_width_um = 0;        // WIDTH
    double min_spacing_um = 0;      // SPACING
    // CAPACITANCE CEILING: top of this layer to the bottom of level i+2, the second
    // ground plane of Chern's coupling formula. Absent where no level i+2 exists.
    std::optional<double> ceiling_um;
    int line = 0;                   // line of the layer's CROSSTALK directive
};

// A cut layer between two adjacent levels.
struct Via {
    std::string name;
    std::string lower;
    std::string upper;
    double cut_resistance = 0;  // RESISTANCE, ohm per cut
    int line = 0;               // line of the VIA directive
};

struct Technology {
    std::string file;
    std::vector<Layer> layers;  // in CAPACITANCE ORDER
    std::vector<Via> vias;

    // Lookups by name; an unknown name is a gupi::Error.
    const Layer& layer(const std::string& name) const;
    const Via& via(const std::string& name) const;
    bool has_layer(const std::string& name) const;
    // The level directly above, or nullptr for the highest.
    const Layer* above(const Layer& layer) const;
};

// Read a technology file. A missing directive for a layer of the order, an unknown layer,
// a garbled number, a layer out of order or a repeated directive is a gupi::Error with file and line.
Technology read_technology(const std::string& path);
Technology parse_technology(const std::string& text, const std::string& file_name);

// Vacuum permittivity in fF/um.
constexpr double vacuum_permittivity = 8.8541878128e-3;

}  // namespace gupi::tech
