// The gupi rc command
#pragma once

#include "util/arguments.h"

namespace gupi::wire {

// gupi rc --tech FILE --layer L --width UM --length UM [--spacing UM]
//         [--cross LAYER --count N --cross-width UM]: print name = value lines with units.
int run_rc(const Arguments& arguments);

}  // namespace gupi::wire

namespace gupi::wire {

// gupi extract --def FILE --tech FILE --out DIR [--cells LEF] [--segments N]: write DIR/DESIGN.spef
// (the ladder of every routed net) and DIR/NET.sp with the five forms of each net.
int run_extract(const Arguments& arguments);

}  // namespace gupi::wire
