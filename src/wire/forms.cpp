// Lumped and distributed forms of a net
#include "wire/forms.h"

#include "util/error.h"
#include "util/text.h"

#include <cctype>
#include <charconv>
#include <map>
#include <set>
#include <sstream>
#include <vector>

namespace gupi::wire {

// Coupling in the lumped forms
//
// The thesis "Parasitic Extraction in Deep-Submicron CMOS Circuits", section 6.3, splits the
// coupling between two nets over their lumped nodes as its figures 6.5 (L and pi) and 6.6 (T)
// draw them. The figures are not in the text we have, so the split below is our reading of
// the section's counts. In the L and pi forms each net has a near and a far node, and the
// coupling C becomes four capacitors of C/4, one for each pair of a node of this net and a
// node of the neighbour. In the T form each net has a near, a middle and a far node and is
// taken as two halves, near to middle and middle to far; the halves couple half by half, each
// pair of halves through four capacitors of C/8, and the two that join the middles merge into
// one of C/4, which makes seven. Each node of this net then carries C/2 and C/2 in the L and pi
// forms, and C/4, C/2 and C/4 in the T form. The C form has one node a net and one capacitor a
// pair.
//
// Table 6.1 of the thesis bears the counts out, though not which pairs the seven join. Its C
// form has 853 capacitors, 162 of them to ground, so 691 coupled pairs; the L and pi forms have
// 1847 coupling capacitors (2009 less 162, and 2089 less 242) and the T form 3003 (3165 less
// 162). Only 80 nets have resistance there. With one capacitor for a pair of nets without
// resistance, two for an L or pi net against such a net and three for a T net, four for two L
// or pi nets and seven for two T nets, the L and pi count gives p1 + 3 p2 = 1156 and the T
// count 2 p1 + 6 p2 = 2312, the same equation, where p1 pairs have one net with resistance and
// p2 pairs two.
//
// The neighbour is one port of the subcircuit, so all its nodes are that port: the four or
// seven capacitors are written as the section gives them, and those that join the same node
// of this net lie in parallel.

const char* form_name(Form form) {
    switch (form) {
    case Form::c: return "c";
    case Form::l: return "l";
    case Form::pi: return "pi";
    case Form::t: return "t";
    case Form::ladder: return "ladder";
    }
    return "?";
}

namespace {

// Give the shortest text that reads back as the same double, so halves and quarters add up
// to the written total.
std::string spice_number(double value) {
    char buffer[40];
    auto result = std::to_chars(buffer, buffer + sizeof buffer, value);
    return std::string(buffer, result.ptr);
}

// SPICE node names of letters, digits and '_', unique without regard to case.
class NodeNames {
public:
    std::string make(const std::string& name) {
        std::string base;
        for (char c : name) base += std::isalnum(static_cast<unsigned char>(c)) || c == '_' ? c : '_';
        if (base.empty()) base = "node";
        std::string candidate = base;
        for (int n = 2; !taken_.insert(to_lower(candidate)).second; ++n) candidate = base + "_" + std::to_string(n);
        return candidate;
    }

private:
    std::set<std::string> taken_{"0", "gnd"};
};

// The elements of a subcircuit, numbered by kind.
class Elements {
public:
    void resistor(const std::string& from, const std::string& to, double ohms) {
        if (ohms == 0) {
            short_circuit(from, to);
            return;
        }
        text_ << "R" << ++resistors_ << " " << from << " " << to << " " << spice_number(ohms) << "\n";
    }
    void ground(const std::string& node, double farads) {
        if (farads == 0) return;
        text_ << "Cg" << ++grounds_ << " " << node << " 0 " << spice_number(farads) << "\n";
    }
    void coupling(const std::string& node, const std::string& other, double farads) {
        if (farads == 0) return;
        text_ << "Cc" << ++couplings_ << " " << node << " " << other << " " << spice_number(farads) << "\n";
    }
    void short_circuit(const std::string& from, const std::string& to) {
        text_ << "Vshort" << ++shorts_ << " " << from << " " << to << " 0\n";
    }
    void comment(const std::string& text) { text_ << "* " << text << "\n"; }
    std::string text() const { return text_.str(); }

private:
    std::ostringstream text_;
    int resistors_ = 0;
    int grounds_ = 0;
    int couplings_ = 0;
    int shorts_ = 0;
};

// One capacitor of the split: the share of the coupling between a node of this net and a
// node of the neighbour.
struct Share {
    int own;    // 0 near, 1 middle, 2 far
    int other;  // the same for the neighbour
    double fraction;
};

const std::vector<Share>& split_two_nodes() {
    static const std::vector<Share> shares = {{0, 0, 0.25}, {0, 2, 0.25}, {2, 0, 0.25}, {2, 2, 0.25}};
    return shares;
}

const std::vector<Share>& split_three_nodes() {
    static const std::vector<Share> shares = {{0, 0, 0.125}, {0, 1, 0.125}, {1, 0, 0.125}, {1, 1, 0.25},
                                              {1, 2, 0.125}, {2, 1, 0.125}, {2, 2, 0.125}};
    return shares;
}

}  // namespace

std::string spice_subcircuit(const RcNet& net, Form form, const std::string& subcircuit_name) {
    const RcPin& driver = net.driver();
    std::vector<const RcPin*> sinks = net.sinks();
    if (net.ground.size() != net.nodes.size())
        throw Error("net " + net.name + " has " + std::to_string(net.nodes.size()) + " nodes but " +
                    std::to_string(net.ground.size()) + " ground capacitances");

    // Sum the coupling to each neighbour
    std::map<std::string, double> neighbours;
    for (const auto& coupling : net.couplings) {
        if (coupling.other_net.empty()) throw Error("a coupling capacitor of net " + net.name + " names no other net");
        neighbours[coupling.other_net] += coupling.farads;
    }

    // Name the ports: driver, sinks, then neighbours by name
    NodeNames names;
    std::string driver_port = names.make(driver.name);
    std::vector<std::string> sink_ports;
    for (const auto* sink : sinks) sink_ports.push_back(names.make(sink->name));
    std::map<std::string, std::string> neighbour_ports;
    for (const auto& neighbour : neighbours) neighbour_ports[neighbour.first] = names.make(neighbour.first);

    double resistance = net.total_resistance();
    double capacitance = net.total_ground();
    Elements elements;

    if (form == Form::ladder) {
        // Name pin nodes by their ports and the others by their SPEF names
        std::vector<std::string> node_names(net.nodes.size());
        std::vector<std::pair<const RcPin*, std::string>> pins = {{&driver, driver_port}};
        for (size_t i = 0; i < sinks.size(); ++i) pins.push_back({sinks[i], sink_ports[i]});
        std::vector<std::pair<std::string, std::string>> shorts;
        for (const auto& [pin, port] : pins) {
            if (pin->node < 0 || pin->node >= static_cast<int>(net.nodes.size()))
                throw Error("pin " + pin->name + " of net " + net.name + " has no node");
            std::string& name = node_names[pin->node];
            if (name.empty()) name = port;
            else shorts.push_back({name, port});
        }
        for (size_t i = 0; i < net.nodes.size(); ++i)
            if (node_names[i].empty()) node_names[i] = names.make(net.nodes[i]);

        // Write the network as it is
        auto node_name = [&](int node) -> const std::string& {
            if (node < 0 || node >= static_cast<int>(net.nodes.size()))
                throw Error("an element of net " + net.name + " names a node that does not exist");
            return node_names[node];
        };
        for (const auto& [from, to] : shorts) elements.short_circuit(from, to);
        for (const auto& resistor : net.resistors)
            elements.resistor(node_name(resistor.from), node_name(resistor.to), resistor.ohms);
        for (size_t i = 0; i < net.nodes.size(); ++i) elements.ground(node_names[i], net.ground[i]);
        for (const auto& coupling : net.couplings)
            elements.coupling(node_name(coupling.node), neighbour_ports[coupling.other_net], coupling.farads);
    } else if (form == Form::c) {
        // Gather everything at the driver
        elements.ground(driver_port, capacitance);
        for (const auto& sink : sink_ports) elements.short_circuit(driver_port, sink);
        for (const auto& [neighbour, farads] : neighbours)
            elements.coupling(driver_port, neighbour_ports[neighbour], farads);
    } else {
        // Put every sink on the far node
        std::string far = sink_ports.empty() ? names.make("far") : sink_ports[0];
        for (size_t i = 1; i < sink_ports.size(); ++i) elements.short_circuit(far, sink_ports[i]);
        std::string middle = far;
        if (form == Form::l) {
            elements.resistor(driver_port, far, resistance);
            elements.ground(far, capacitance);
        } else if (form == Form::pi) {
            elements.ground(driver_port, capacitance / 2);
            elements.resistor(driver_port, far, resistance);
            elements.ground(far, capacitance / 2);
        } else {
            middle = names.make("middle");
            elements.resistor(driver_port, middle, resistance / 2);
            elements.ground(middle, capacitance);
            elements.resistor(middle, far, resistance / 2);
        }

        // Split the coupling to each neighbour as section 6.3 does
        const std::string own[3] = {driver_port, middle, far};
        const auto& shares = form == Form::t ? split_three_nodes() : split_two_nodes();
        for (const auto& [neighbour, farads] : neighbours) {
            const std::string& port = neighbour_ports[neighbour];
            elements.comment("coupling to " + neighbour + ", " + std::to_string(shares.size()) +
                             " capacitors: every node of " + neighbour + " is port " + port);
            for (const auto& share : shares) elements.coupling(own[share.own], port, farads * share.fraction);
        }
    }

    // Assemble the subcircuit
    std::ostringstream out;
    double coupling_total = 0;
    for (const auto& neighbour : neighbours) coupling_total += neighbour.second;
    out << "* net " << net.name << " in the " << form_name(form) << " form, of a net with R = "
        << format_number(resistance) << " ohm, C = " << format_number(capacitance) << " F and coupling "
        << format_number(coupling_total) << " F to " << neighbours.size() << " neighbour"
        << (neighbours.size() == 1 ? "" : "s") << "\n";
    out << ".subckt " << subcircuit_name << " " << driver_port;
    for (const auto& port : sink_ports) out << " " << port;
    for (const auto& neighbour : neighbour_ports) out << " " << neighbour.second;
    out << "\n" << elements.text() << ".ends " << subcircuit_name << "\n";
    return out.str();
}

}  // namespace gupi::wire
