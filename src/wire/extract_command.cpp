// The gupi extract command
#include "wire/command.h"

#include "util/error.h"

namespace gupi::wire {

int run_extract(const Arguments&) { throw Error("extract: not built yet"); }

}  // namespace gupi::wire
