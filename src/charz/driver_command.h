// The gupi driver command
#pragma once

#include "util/arguments.h"

namespace gupi::charz {

// gupi driver --cell CELL --corner CORNER [--out DIR]: write the held-output current tables of
// every arc and output edge of the cell as DIR/CORNER/CELL.FROM.TO.EDGE.current.
int run_driver(const Arguments& arguments);

}  // namespace gupi::charz
