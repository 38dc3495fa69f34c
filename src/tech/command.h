// The gupi tech command
#pragma once

#include "util/arguments.h"

namespace gupi::tech {

// gupi tech [--itf FILE] [--lef FILE] --out FILE: write the technology file and print
// each generated value beside the tech LEF's.
int run_tech(const Arguments& arguments);

}  // namespace gupi::tech
