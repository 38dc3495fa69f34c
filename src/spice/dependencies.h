// Files a deck makes ngspice open
#pragma once

#include <string>
#include <vector>

namespace gupi::spice {

// Where the kit lies and which simulator to run.
struct Environment {
    std::string pdk_root;
    std::string pdk;
    std::string spiceinit_path;
    std::string ngspice = "ngspice";
};

// Read PDK_ROOT from the process environment and locate the kit's .spiceinit.
Environment environment_from_process();

// Folders added by the `set sourcepath` lines, in search order, with $PDK_ROOT and $PDK expanded.
std::vector<std::string> source_path(const std::string& spiceinit_text, const Environment& environment);

// OSDI binaries loaded by the `osdi` lines, with $PDK_ROOT and $PDK expanded.
std::vector<std::string> osdi_files(const std::string& spiceinit_text, const Environment& environment);

// Absolute paths of every file ngspice opens for the deck, sorted and unique.
// Library files are scanned whole, across all sections, so the list may over-cover.
std::vector<std::string> deck_dependencies(const std::string& deck_text, const std::string& deck_folder,
                                           const Environment& environment);

}  // namespace gupi::spice
