// The gupi rc command
#pragma once

#include "util/arguments.h"

namespace gupi::wire {

// gupi rc --tech FILE --layer L --width UM --length UM [--spacing UM]
//         [--cross LAYER --count N --cross-width UM]: print name = value lines with units.
int run_rc(const Arguments& arguments);

}  // namespace gupi::wire
