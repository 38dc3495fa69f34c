// Result cache keyed by everything a run reads
#pragma once

#include "spice/dependencies.h"

#include <optional>
#include <string>

namespace gupi::spice {

// Lower-case hex SHA-256 of the bytes.
std::string sha256_hex(const std::string& bytes);

// Hash the deck, the .spiceinit, each dependency path with its content, PDK_ROOT, PDK
// and the ngspice version string. A missing dependency is a gupi::Error.
std::string cache_key(const std::string& deck_text, const std::string& deck_folder,
                      const Environment& environment, const std::string& ngspice_version);

// Run `ngspice -v` and return its line holding "ngspice-".
std::string ngspice_version(const Environment& environment);

// One text file per key under a root folder.
class Cache {
public:
    explicit Cache(std::string root = "build/cache");

    std::optional<std::string> load(const std::string& key) const;
    // Write to a temporary file and rename it, so a killed run never leaves half an entry.
    void store(const std::string& key, const std::string& text) const;

    std::string path_of(const std::string& key) const;
    const std::string& root() const { return root_; }

private:
    std::string root_;
};

}  // namespace gupi::spice
