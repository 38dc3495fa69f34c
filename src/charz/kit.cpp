// Kit cell views
#include "charz/kit.h"

#include "util/error.h"
#include "util/text.h"

#include <cstdlib>
#include <sstream>

namespace gupi::charz {

std::string KitPaths::cell_netlist() const { return root + "/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; }
std::string KitPaths::cell_lef() const { return root + "/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"; }
std::string KitPaths::liberty(const std::string& name) const {
    return root + "/libs.ref/sg13g2_stdcell/lib/" + name + ".lib";
}
std::string KitPaths::spiceinit() const { return root + "/libs.tech/ngspice/.spiceinit"; }

KitPaths kit_paths() {
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root) throw Error("PDK_ROOT is not set");
    return KitPaths{std::string(pdk_root) + "/ihp-sg13g2"};
}

std::vector<std::string> subckt_ports(const std::string& netlist_path, const std::string& cell) {
    std::istringstream stream(read_file(netlist_path));
    std::string line;
    while (std::getline(stream, line)) {
        auto words = split_whitespace(line);
        if (words.size() >= 2 && to_lower(words[0]) == ".subckt" && words[1] == cell)
            return std::vector<std::string>(words.begin() + 2, words.end());
    }
    throw Error(netlist_path + ": no .subckt " + cell);
}

LefMacro read_lef_macro(const std::string& lef_path, const std::string& cell) {
    std::istringstream stream(read_file(lef_path));
    std::string line;
    int number = 0;
    bool inside = false;
    bool have_size = false;
    LefMacro macro;
    macro.name = cell;
    while (std::getline(stream, line)) {
        ++number;
        auto words = split_whitespace(line);
        if (words.empty()) continue;
        if (!inside) {
            inside = words.size() >= 2 && words[0] == "MACRO" && words[1] == cell;
            continue;
        }
        if (words[0] == "END" && words.size() >= 2 && words[1] == cell) break;
        if (words[0] == "SIZE") {
            if (words.size() < 4 || words[2] != "BY")
                throw Error(lef_path + ":" + std::to_string(number) + ": garbled SIZE");
            std::string where = lef_path + ":" + std::to_string(number);
            macro.width = parse_number(words[1], where);
            macro.height = parse_number(words[3], where);
            have_size = true;
        } else if (words[0] == "PIN" && words.size() >= 2) {
            macro.pins.push_back(words[1]);
        }
    }
    if (!inside) throw Error(lef_path + ": no MACRO " + cell);
    if (!have_size) throw Error(lef_path + ": MACRO " + cell + " has no SIZE");
    return macro;
}

}  // namespace gupi::charz
