// The gupi nets command
#include "spef/command.h"

#include "util/error.h"

namespace gupi::spef {

int run_nets(const Arguments&) { throw Error("nets: not built yet"); }

}  // namespace gupi::spef
