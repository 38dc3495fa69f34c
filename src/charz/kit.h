// Kit cell views
#pragma once

#include <string>
#include <vector>

namespace gupi::charz {

// Paths of the kit files gupi reads, under $PDK_ROOT/ihp-sg13g2.
struct KitPaths {
    std::string root;   // $PDK_ROOT/ihp-sg13g2
    std::string cell_netlist() const;
    std::string cell_lef() const;
    std::string liberty(const std::string& name) const;
    std::string spiceinit() const;
};
KitPaths kit_paths();   // from PDK_ROOT; an error when it is unset

// Port order of a .subckt in a SPICE file.
std::vector<std::string> subckt_ports(const std::string& netlist_path, const std::string& cell);

struct LefMacro {
    std::string name;
    double width = 0, height = 0;   // micrometres
    std::vector<std::string> pins;
};
LefMacro read_lef_macro(const std::string& lef_path, const std::string& cell);

}  // namespace gupi::charz
