// The gupi nets command
#pragma once

#include "util/arguments.h"

namespace gupi::spef {

// gupi nets --spef FILE: print each net's pins and its total resistance, ground and coupling
// capacitance as name = value lines.
int run_nets(const Arguments& arguments);

}  // namespace gupi::spef
