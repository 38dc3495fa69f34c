// Lumped and distributed forms of a net
#pragma once

#include "wire/rc_net.h"

#include <string>

namespace gupi::wire {

// The forms of thesis section 3.1, each with the net's total resistance and capacitance.
enum class Form { c, l, pi, t, ladder };

const char* form_name(Form form);  // "c", "l", "pi", "t", "ladder"

// A SPICE subcircuit of one net in one form. Its ports are the driver pin, then every sink pin
// in the net's pin order, then one port for each neighbour net that couples to it. The lumped
// forms put every sink on the far node and split the coupling to each neighbour over their
// nodes as thesis section 6.3 describes (four capacitors in the L and pi forms, seven in the T
// form), conserving the total. The ladder form writes the given network as it is, each
// coupling to its neighbour's port. Node names keep letters, digits and '_' and map every other
// character to '_'; a name already taken, regardless of case, gets _2, _3 and so on. Sinks are
// joined to the far node, and resistors of 0 ohm are written, by 0 V sources.
std::string spice_subcircuit(const RcNet& net, Form form, const std::string& subcircuit_name);

}  // namespace gupi::wire
