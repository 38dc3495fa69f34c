// Extraction of routed nets
#pragma once

#include "layout/cell_lef.h"
#include "layout/def.h"
#include "tech/technology.h"
#include "wire/rc_net.h"

namespace gupi::wire {

// The RC tree of every net of the design, nets in DEF order: nodes at wire ends, bends, vias,
// crossings of the net's own wires and pin attachments; a resistor for every wire piece between
// nodes and for every via; the ground and crossover capacitance of each piece split equally to
// its two ends; coupling to another net's piece over their parallel run, split the same way.
// Coupling and crossings are found through a bin grid (thesis sections 4.1 and 4.2).
// A connection with no wire node on its pin, a wire that touches no other wire of its net and a
// via whose layers are not adjacent are gupi::Errors that name the net.
Parasitics extract_trees(const layout::Design& design, const layout::CellLibrary& cells,
                         const tech::Technology& technology);

// The ladder of each net: every branch of the tree (a path between pins and branch points)
// becomes n equal RC segments carrying the branch's resistance, ground and coupling capacitance.
Parasitics make_ladders(const Parasitics& trees, int segments);

}  // namespace gupi::wire
