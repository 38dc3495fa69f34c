// Generator of the technology file
#pragma once

#include "tech/technology.h"

#include <optional>
#include <string>
#include <vector>

namespace gupi::tech {

// A dielectric, whole or cut to an interval. Lengths are in micrometres.
struct DielectricSlice {
    double thickness_um = 0;
    double permittivity = 0;
};

// Relative permittivity of slices stacked as series plates: total thickness over sum(t_k / eps_k).
double series_permittivity(const std::vector<DielectricSlice>& slices);
// Relative permittivity of slices side by side as parallel plates: sum(t_k eps_k) over the total thickness.
// The field between the side walls of two wires crosses the slices beside them in parallel.
double parallel_permittivity(const std::vector<DielectricSlice>& slices);
// Parallel-plate capacitance eps0 eps_r / H in fF/um2.
double area_capacitance(double height_um, double permittivity);
// Fringe of one edge in fF/um: half of what Sakurai and Tamaru's line over a plane,
// eps0 eps_r (1.15 W/H + 2.80 (T/H)^0.222), gives beyond C_area W.
double sakurai_fringe(double width_um, double thickness_um, double height_um, double permittivity);

// ITF stack. The ITF lists its layers top to bottom. Each DIELECTRIC stacks on the one
// listed below it, with z = 0 at the bottom of the lowest. A CONDUCTOR's bottom is the top
// of the dielectric listed directly below it. The substrate's surface is the bottom of the
// DIFFUSION conductor where the ITF has one, since the dielectrics below it (a trench
// isolation) lie in the silicon, and z = 0 where it has none.
struct ItfDielectric {
    std::string name;
    double thickness_um = 0;
    double permittivity = 0;
    double bottom_um = 0;
    double top_um = 0;
    int line = 0;
};

struct ItfConductor {
    std::string name;
    double thickness_um = 0;
    std::optional<double> min_width_um;      // WMIN
    std::optional<double> min_spacing_um;    // SMIN
    std::optional<double> sheet_resistance;  // RPSQ, ohm per square
    double bottom_um = 0;
    double top_um = 0;
    std::string embedding;                   // the dielectric listed directly above
    bool diffusion = false;                  // LAYER_TYPE=DIFFUSION
    int line = 0;
};

struct ItfVia {
    std::string name;
    std::string from;
    std::string to;
    std::optional<double> resistance;  // RPV, ohm per cut
    int line = 0;
};

struct ItfStack {
    std::string file;
    int last_line = 0;
    std::vector<ItfDielectric> dielectrics;  // in file order, top to bottom
    std::vector<ItfConductor> conductors;    // in file order
    std::vector<ItfVia> vias;
    double substrate_um = 0;                 // the substrate's surface

    // Lookups by name; a missing name is a gupi::Error at the end of the file.
    const ItfConductor& conductor(const std::string& name) const;
    const ItfVia& via(const std::string& name) const;
    // The dielectrics between two heights, each cut to the interval, lowest first.
    // An interval outside the stack is a gupi::Error.
    std::vector<DielectricSlice> slices_between(double bottom_um, double top_um) const;
    double permittivity_between(double bottom_um, double top_um) const;
    // Permittivity beside a conductor: its own height, the slices in parallel.
    double permittivity_beside(const ItfConductor& conductor) const;
};

// Read an ITF. An unparsed line, a garbled number or a missing key is a gupi::Error with file and line.
ItfStack parse_itf(const std::string& text, const std::string& file_name);
ItfStack read_itf(const std::string& path);

// The LAYER entries of a tech LEF, with capacitance converted from pF to fF.
struct LefLayer {
    std::string name;
    std::string type;                        // ROUTING, CUT, MASTERSLICE and so on
    std::optional<double> width_um;          // WIDTH
    std::optional<double> spacing_um;        // first value of SPACINGTABLE, else SPACING
    std::optional<double> height_um;         // HEIGHT
    std::optional<double> thickness_um;      // THICKNESS
    std::optional<double> sheet_resistance;  // RESISTANCE RPERSQ, ohm per square
    std::optional<double> cut_resistance;    // RESISTANCE of a cut layer, ohm
    std::optional<double> area_capacitance;  // CAPACITANCE CPERSQDIST, fF/um2
    std::optional<double> edge_capacitance;  // EDGECAPACITANCE, fF/um
    int line = 0;                            // line of the LAYER statement
};

struct LefTechnology {
    std::string file;
    int last_line = 0;
    std::vector<LefLayer> layers;

    // Lookup by name; a missing name is a gupi::Error at the end of the file.
    const LefLayer& layer(const std::string& name) const;
};

// Read the LAYER entries of a tech LEF. A garbled number is a gupi::Error with file and line.
LefTechnology parse_lef(const std::string& text, const std::string& file_name);
LefTechnology read_lef(const std::string& path);

// The levels, lowest first, and the vias to generate.
struct Plan {
    std::vector<std::string> layers;
    std::vector<Via> vias;  // name, lower and upper; the resistance comes from the ITF
};

// GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, with Cont, Via1 to Via4, TopVia1 and TopVia2.
Plan sg13g2_plan();

// Build the plan's levels and vias from the ITF stack and the tech LEF (see the method in
// generator.cpp). A missing layer or value is a gupi::Error with file and line.
Technology build_technology(const ItfStack& itf, const LefTechnology& lef, const Plan& plan);

// The technology file, with comments that state the stack convention and the ground planes.
std::string technology_text(const ItfStack& itf, const LefTechnology& lef, const Plan& plan);

}  // namespace gupi::tech
