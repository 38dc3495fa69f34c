// RC network of a net
#include "wire/rc_net.h"

#include "util/error.h"

namespace gupi::wire {

int RcNet::node(const std::string& node_name) const {
    for (size_t i = 0; i < nodes.size(); ++i)
        if (nodes[i] == node_name) return static_cast<int>(i);
    return -1;
}

int RcNet::add_node(const std::string& node_name) {
    int found = node(node_name);
    if (found >= 0) return found;
    nodes.push_back(node_name);
    ground.push_back(0);
    return static_cast<int>(nodes.size() - 1);
}

const RcPin& RcNet::driver() const {
    const RcPin* found = nullptr;
    for (const auto& pin : pins) {
        if (!pin.driver) continue;
        if (found) throw Error("net " + name + " has two drivers, " + found->name + " and " + pin.name);
        found = &pin;
    }
    if (!found) throw Error("net " + name + " has no driver");
    return *found;
}

std::vector<const RcPin*> RcNet::sinks() const {
    std::vector<const RcPin*> result;
    for (const auto& pin : pins)
        if (!pin.driver) result.push_back(&pin);
    return result;
}

double RcNet::total_resistance() const {
    double sum = 0;
    for (const auto& resistor : resistors) sum += resistor.ohms;
    return sum;
}

double RcNet::total_ground() const {
    double sum = 0;
    for (double farads : ground) sum += farads;
    return sum;
}

double RcNet::total_coupling() const {
    double sum = 0;
    for (const auto& coupling : couplings) sum += coupling.farads;
    return sum;
}

const RcNet& Parasitics::net(const std::string& name) const {
    for (const auto& net : nets)
        if (net.name == name) return net;
    throw Error("no net " + name + " in the parasitics of " + design);
}

}  // namespace gupi::wire
