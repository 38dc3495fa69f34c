// SPEF writer and reader (IEEE 1481)
#pragma once

#include "wire/rc_net.h"

#include <string>

namespace gupi::spef {

// Write every net with *CONN, *CAP (ground and coupling) and *RES, in the nets' order, with
// fixed number formatting and no date, so the same network always gives the same bytes.
// Units: *T_UNIT 1 NS, *C_UNIT 1 FF, *R_UNIT 1 OHM. Each coupling is written in the *CAP of
// the net that holds it, so a capacitor that both nets hold appears in both, as OpenSTA needs.
std::string write_spef(const wire::Parasitics& parasitics, const std::string& program);

// Read a SPEF into networks in SI units, nets in file order, with *NAME_MAP, *PORTS, *D_NET,
// *CONN (*I with *D, *P), *CAP and *RES. Pin directions O, and I on a port, mark the driver.
// Pin attributes *C, *L and *S, and *INDUC entries, are skipped. A coupling's other net is the
// net of the file that holds its other node. A garbled number, an unknown keyword, a *D_NET
// without *END, a node that is not on its net and a coupling to a node that no net holds are
// gupi::Errors with file and line.
wire::Parasitics read_spef(const std::string& path);
wire::Parasitics parse_spef(const std::string& text, const std::string& file_name);

}  // namespace gupi::spef
