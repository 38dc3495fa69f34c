// Lumped and distributed forms tests
#include "wire/forms.h"

#include "util/error.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <functional>
#include <limits>
#include <map>
#include <regex>
#include <string>
#include <vector>

namespace gupi::wire {
namespace {

using gupi::testing::error_of;

// Sums in long double hold every partial sum of a few halves, quarters and eighths of a
// double without rounding, so the totals below are compared exactly.
static_assert(std::numeric_limits<long double>::digits >= 60, "the exact sums need an extended long double");

struct Element {
    char kind;
    std::string name;
    std::string from;
    std::string to;
    double value;
};

struct Subcircuit {
    std::vector<std::string> ports;
    std::vector<Element> elements;

    std::vector<Element> of_kind(const std::string& prefix) const {
        std::vector<Element> found;
        for (const auto& element : elements)
            if (starts_with(element.name, prefix)) found.push_back(element);
        return found;
    }
};

// Read back the subcircuit that spice_subcircuit wrote.
Subcircuit parse(const std::string& text) {
    Subcircuit subcircuit;
    for (const auto& line : split(text, '\n')) {
        std::vector<std::string> words = split_whitespace(line);
        if (words.empty() || words[0][0] == '*' || words[0] == ".ends") continue;
        if (words[0] == ".subckt") {
            subcircuit.ports.assign(words.begin() + 2, words.end());
            continue;
        }
        EXPECT_EQ(words.size(), 4u) << line;
        if (words.size() != 4) continue;
        char* end = nullptr;
        double value = std::strtod(words[3].c_str(), &end);
        EXPECT_EQ(*end, '\0') << line;
        subcircuit.elements.push_back({words[0][0], words[0], words[1], words[2], value});
    }
    return subcircuit;
}

Subcircuit form_of(const RcNet& net, Form form) { return parse(spice_subcircuit(net, form, "net_" + net.name)); }

void add_node(RcNet& net, const std::string& name, double farads) { net.ground[net.add_node(name)] = farads; }

void add_pin(RcNet& net, const std::string& name, bool driver) {
    RcPin pin;
    pin.name = name;
    pin.instance = name.substr(0, name.find(':'));
    pin.pin = name.substr(name.find(':') + 1);
    pin.cell = "sg13g2_buf_8";
    pin.driver = driver;
    pin.node = net.node(name);
    net.pins.push_back(pin);
}

void add_resistor(RcNet& net, const std::string& from, const std::string& to, double ohms) {
    net.resistors.push_back({net.node(from), net.node(to), ohms});
}

void add_coupling(RcNet& net, const std::string& node, const std::string& other_net, const std::string& other_node,
                  double farads) {
    net.couplings.push_back({net.node(node), other_net, other_node, farads});
}

// Net a: u1:X drives u2:A and u3:A through a branch at a:2, which has no ground capacitance.
// It couples to net b at two nodes and to net c at one.
RcNet branched_net() {
    RcNet net;
    net.name = "a";
    add_node(net, "u1:X", 0.5e-15);
    add_node(net, "a:1", 1.5e-15);
    add_node(net, "a:2", 0);
    add_node(net, "u2:A", 0.25e-15);
    add_node(net, "a:3", 2e-15);
    add_node(net, "u3:A", 0.25e-15);
    add_pin(net, "u1:X", true);
    add_pin(net, "u2:A", false);
    add_pin(net, "u3:A", false);
    add_resistor(net, "u1:X", "a:1", 10.5);
    add_resistor(net, "a:1", "a:2", 20.25);
    add_resistor(net, "a:2", "u2:A", 5);
    add_resistor(net, "a:2", "a:3", 30.125);
    add_resistor(net, "a:3", "u3:A", 4);
    add_coupling(net, "a:1", "b", "b:1", 0.2e-15);
    add_coupling(net, "a:3", "b", "b:2", 0.4e-15);
    add_coupling(net, "a:3", "c", "c:7", 0.1e-15);
    return net;
}

// Net p: u1:X drives u2:A through 100 ohm and 1.8 fF, coupled by 0.8 fF to net q.
RcNet coupled_pair() {
    RcNet net;
    net.name = "p";
    add_node(net, "u1:X", 0.3e-15);
    add_node(net, "p:1", 1.2e-15);
    add_node(net, "u2:A", 0.3e-15);
    add_pin(net, "u1:X", true);
    add_pin(net, "u2:A", false);
    add_resistor(net, "u1:X", "p:1", 40);
    add_resistor(net, "p:1", "u2:A", 60);
    add_coupling(net, "p:1", "q", "q:1", 0.8e-15);
    return net;
}

long double sum(const std::vector<Element>& elements) {
    long double total = 0;
    for (const auto& element : elements) total += element.value;
    return total;
}

std::vector<Element> to_port(const std::vector<Element>& elements, const std::string& port) {
    std::vector<Element> found;
    for (const auto& element : elements)
        if (element.to == port) found.push_back(element);
    return found;
}

// The nodes joined to each node by the zero-volt sources.
std::string group_of(const Subcircuit& subcircuit, std::string node) {
    std::map<std::string, std::string> parent;
    std::function<std::string(const std::string&)> root = [&](const std::string& name) -> std::string {
        auto found = parent.find(name);
        return found == parent.end() || found->second == name ? name : root(found->second);
    };
    for (const auto& element : subcircuit.of_kind("Vshort")) {
        EXPECT_EQ(element.value, 0) << element.name;
        std::string a = root(element.from);
        std::string b = root(element.to);
        if (a != b) parent[std::max(a, b)] = std::min(a, b);
    }
    return root(node);
}

const std::vector<Form> lumped = {Form::c, Form::l, Form::pi, Form::t};

TEST(WireForms, PortsAreDriverSinksThenNeighboursByName) {
    for (Form form : {Form::c, Form::l, Form::pi, Form::t, Form::ladder}) {
        SCOPED_TRACE(form_name(form));
        EXPECT_EQ(form_of(branched_net(), form).ports, (std::vector<std::string>{"u1_X", "u2_A", "u3_A", "b", "c"}));
    }
}

TEST(WireForms, LumpedFormsConserveResistanceCapacitanceAndCoupling) {
    RcNet net = branched_net();
    double coupling_b = 0.2e-15;
    coupling_b += 0.4e-15;
    const std::map<Form, size_t> capacitors_per_neighbour = {{Form::c, 1}, {Form::l, 4}, {Form::pi, 4}, {Form::t, 7}};
    for (Form form : lumped) {
        SCOPED_TRACE(form_name(form));
        Subcircuit subcircuit = form_of(net, form);
        auto resistors = subcircuit.of_kind("R");
        if (form == Form::c) {
            EXPECT_TRUE(resistors.empty());
        } else {
            EXPECT_EQ(static_cast<double>(sum(resistors)), net.total_resistance());
        }
        EXPECT_EQ(static_cast<double>(sum(subcircuit.of_kind("Cg"))), net.total_ground());
        auto couplings = subcircuit.of_kind("Cc");
        EXPECT_EQ(couplings.size(), 2 * capacitors_per_neighbour.at(form));
        EXPECT_EQ(to_port(couplings, "b").size(), capacitors_per_neighbour.at(form));
        EXPECT_EQ(to_port(couplings, "c").size(), capacitors_per_neighbour.at(form));
        EXPECT_EQ(static_cast<double>(sum(to_port(couplings, "b"))), coupling_b);
        EXPECT_EQ(static_cast<double>(sum(to_port(couplings, "c"))), 0.1e-15);
    }
}

// The capacitance on each node for net p against its one neighbour q, 0.8 fF apart, and
// its 100 ohm and 1.8 fF.
TEST(WireForms, CouplingSplitOfOnePair) {
    RcNet net = coupled_pair();
    using Split = std::multimap<std::string, double>;
    auto coupling_split = [&](Form form) {
        Split split;
        for (const auto& element : form_of(net, form).of_kind("Cc")) {
            EXPECT_EQ(element.to, "q") << element.name;
            split.insert({element.from, element.value});
        }
        return split;
    };
    auto expect_split = [](const Split& got, const Split& expected) {
        ASSERT_EQ(got.size(), expected.size());
        for (auto a = got.begin(), b = expected.begin(); a != got.end(); ++a, ++b) {
            EXPECT_EQ(a->first, b->first);
            EXPECT_DOUBLE_EQ(a->second, b->second) << a->first;
        }
    };

    // C: one capacitor at the driver
    expect_split(coupling_split(Form::c), {{"u1_X", 0.8e-15}});
    // L and pi: four of 0.2 fF, from each end to each end of q, 0.4 fF on each node
    Split two_nodes = {{"u1_X", 0.2e-15}, {"u1_X", 0.2e-15}, {"u2_A", 0.2e-15}, {"u2_A", 0.2e-15}};
    expect_split(coupling_split(Form::l), two_nodes);
    expect_split(coupling_split(Form::pi), two_nodes);
    // T: seven, 0.2 fF on each end and 0.4 fF on the middle
    expect_split(coupling_split(Form::t), {{"middle", 0.1e-15},
                                           {"middle", 0.2e-15},
                                           {"middle", 0.1e-15},
                                           {"u1_X", 0.1e-15},
                                           {"u1_X", 0.1e-15},
                                           {"u2_A", 0.1e-15},
                                           {"u2_A", 0.1e-15}});

    // Check the resistance and ground capacitance of each form
    Subcircuit c = form_of(net, Form::c);
    EXPECT_TRUE(c.of_kind("R").empty());
    ASSERT_EQ(c.of_kind("Cg").size(), 1u);
    EXPECT_EQ(c.of_kind("Cg")[0].from, "u1_X");
    EXPECT_DOUBLE_EQ(c.of_kind("Cg")[0].value, 1.8e-15);

    Subcircuit l = form_of(net, Form::l);
    ASSERT_EQ(l.of_kind("R").size(), 1u);
    EXPECT_EQ(l.of_kind("R")[0].from, "u1_X");
    EXPECT_EQ(l.of_kind("R")[0].to, "u2_A");
    EXPECT_DOUBLE_EQ(l.of_kind("R")[0].value, 100);
    ASSERT_EQ(l.of_kind("Cg").size(), 1u);
    EXPECT_EQ(l.of_kind("Cg")[0].from, "u2_A");
    EXPECT_DOUBLE_EQ(l.of_kind("Cg")[0].value, 1.8e-15);

    Subcircuit pi = form_of(net, Form::pi);
    ASSERT_EQ(pi.of_kind("R").size(), 1u);
    EXPECT_DOUBLE_EQ(pi.of_kind("R")[0].value, 100);
    ASSERT_EQ(pi.of_kind("Cg").size(), 2u);
    EXPECT_EQ(pi.of_kind("Cg")[0].from, "u1_X");
    EXPECT_EQ(pi.of_kind("Cg")[1].from, "u2_A");
    EXPECT_DOUBLE_EQ(pi.of_kind("Cg")[0].value, 0.9e-15);
    EXPECT_DOUBLE_EQ(pi.of_kind("Cg")[1].value, 0.9e-15);

    Subcircuit t = form_of(net, Form::t);
    ASSERT_EQ(t.of_kind("R").size(), 2u);
    EXPECT_EQ(t.of_kind("R")[0].from, "u1_X");
    EXPECT_EQ(t.of_kind("R")[0].to, "middle");
    EXPECT_EQ(t.of_kind("R")[1].from, "middle");
    EXPECT_EQ(t.of_kind("R")[1].to, "u2_A");
    EXPECT_DOUBLE_EQ(t.of_kind("R")[0].value, 50);
    EXPECT_DOUBLE_EQ(t.of_kind("R")[1].value, 50);
    ASSERT_EQ(t.of_kind("Cg").size(), 1u);
    EXPECT_EQ(t.of_kind("Cg")[0].from, "middle");
    EXPECT_DOUBLE_EQ(t.of_kind("Cg")[0].value, 1.8e-15);
}

TEST(WireForms, SinksAreOnTheFarNode) {
    RcNet net = branched_net();
    for (Form form : {Form::l, Form::pi, Form::t}) {
        SCOPED_TRACE(form_name(form));
        Subcircuit subcircuit = form_of(net, form);
        std::string far = group_of(subcircuit, "u2_A");
        EXPECT_EQ(group_of(subcircuit, "u3_A"), far);
        EXPECT_NE(group_of(subcircuit, "u1_X"), far);
        // Check the last resistor ends on the far node and the driver starts the first
        auto resistors = subcircuit.of_kind("R");
        ASSERT_FALSE(resistors.empty());
        EXPECT_EQ(resistors.front().from, "u1_X");
        EXPECT_EQ(group_of(subcircuit, resistors.back().to), far);
    }
    // Check the C form shorts every sink to the driver
    Subcircuit c = form_of(net, Form::c);
    EXPECT_EQ(group_of(c, "u2_A"), group_of(c, "u1_X"));
    EXPECT_EQ(group_of(c, "u3_A"), group_of(c, "u1_X"));
}

TEST(WireForms, LadderKeepsEveryElement) {
    RcNet net = branched_net();
    Subcircuit ladder = form_of(net, Form::ladder);
    std::map<std::string, std::string> spice = {{"u1:X", "u1_X"}, {"a:1", "a_1"}, {"a:2", "a_2"},
                                                {"u2:A", "u2_A"}, {"a:3", "a_3"}, {"u3:A", "u3_A"}};

    auto resistors = ladder.of_kind("R");
    ASSERT_EQ(resistors.size(), net.resistors.size());
    for (size_t i = 0; i < resistors.size(); ++i) {
        EXPECT_EQ(resistors[i].from, spice[net.nodes[net.resistors[i].from]]);
        EXPECT_EQ(resistors[i].to, spice[net.nodes[net.resistors[i].to]]);
        EXPECT_EQ(resistors[i].value, net.resistors[i].ohms);
    }

    // Check every node with ground capacitance keeps it; a:2 has none and gets no capacitor
    auto grounds = ladder.of_kind("Cg");
    ASSERT_EQ(grounds.size(), 5u);
    size_t next = 0;
    for (size_t i = 0; i < net.nodes.size(); ++i) {
        if (net.ground[i] == 0) continue;
        EXPECT_EQ(grounds[next].from, spice[net.nodes[i]]);
        EXPECT_EQ(grounds[next].to, "0");
        EXPECT_EQ(grounds[next].value, net.ground[i]);
        ++next;
    }

    // Check each coupling goes to its neighbour's one port, whichever node of it was named
    auto couplings = ladder.of_kind("Cc");
    ASSERT_EQ(couplings.size(), 3u);
    EXPECT_EQ(couplings[0].from, "a_1");
    EXPECT_EQ(couplings[0].to, "b");
    EXPECT_EQ(couplings[0].value, 0.2e-15);
    EXPECT_EQ(couplings[1].from, "a_3");
    EXPECT_EQ(couplings[1].to, "b");
    EXPECT_EQ(couplings[1].value, 0.4e-15);
    EXPECT_EQ(couplings[2].from, "a_3");
    EXPECT_EQ(couplings[2].to, "c");
    EXPECT_EQ(couplings[2].value, 0.1e-15);
    EXPECT_TRUE(ladder.of_kind("Vshort").empty());
}

TEST(WireForms, NodeNamesAreValidAndDistinct) {
    // Give a node a name that differs from a port only in case, a node named 0, and a
    // neighbour name with characters SPICE does not take
    RcNet net = coupled_pair();
    net.nodes[1] = "U1:x";
    add_node(net, "0", 0.1e-15);
    add_resistor(net, "u2:A", "0", 5);
    add_coupling(net, "0", "q/r[3]", "q/r[3]:1", 0.05e-15);
    Subcircuit ladder = form_of(net, Form::ladder);
    EXPECT_EQ(ladder.ports, (std::vector<std::string>{"u1_X", "u2_A", "q", "q_r_3_"}));
    std::map<std::string, std::string> lower;
    const std::regex valid("[A-Za-z0-9_]+");
    for (const auto& element : ladder.elements) {
        for (const auto& node : {element.from, element.to}) {
            EXPECT_TRUE(std::regex_match(node, valid)) << node;
            if (node == "0") {
                EXPECT_TRUE(starts_with(element.name, "Cg")) << element.name << " touches ground";
            }
            auto [found, added] = lower.insert({to_lower(node), node});
            EXPECT_EQ(found->second, node) << "two nodes differ only in case";
        }
    }
    auto resistors = ladder.of_kind("R");
    ASSERT_EQ(resistors.size(), 3u);
    EXPECT_EQ(resistors[0].to, "U1_x_2");
    EXPECT_EQ(resistors[2].to, "0_2");
}

TEST(WireForms, ZeroResistanceIsAShort) {
    RcNet net = coupled_pair();
    for (auto& resistor : net.resistors) resistor.ohms = 0;
    for (Form form : {Form::l, Form::t, Form::ladder}) {
        SCOPED_TRACE(form_name(form));
        Subcircuit subcircuit = form_of(net, form);
        EXPECT_TRUE(subcircuit.of_kind("R").empty());
        EXPECT_EQ(group_of(subcircuit, "u2_A"), group_of(subcircuit, "u1_X"));
    }
}

TEST(WireForms, NetWithoutOneDriverThrows) {
    RcNet net = coupled_pair();
    net.pins[0].driver = false;
    EXPECT_NE(error_of([&] { spice_subcircuit(net, Form::pi, "x"); }).find("net p has no driver"), std::string::npos);
    net.pins[0].driver = true;
    net.pins[1].driver = true;
    EXPECT_NE(error_of([&] { spice_subcircuit(net, Form::pi, "x"); }).find("net p has two drivers"), std::string::npos);
}

TEST(WireForms, WritesTheSubcircuitText) {
    std::string text = spice_subcircuit(coupled_pair(), Form::pi, "net_p");
    EXPECT_EQ(text,
              "* net p in the pi form, of a net with R = 100 ohm, C = 1.8e-15 F and coupling 8e-16 F to 1 neighbour\n"
              ".subckt net_p u1_X u2_A q\n"
              "Cg1 u1_X 0 9e-16\n"
              "R1 u1_X u2_A 100\n"
              "Cg2 u2_A 0 9e-16\n"
              "* coupling to q, 4 capacitors: every node of q is port q\n"
              "Cc1 u1_X q 2e-16\n"
              "Cc2 u1_X q 2e-16\n"
              "Cc3 u2_A q 2e-16\n"
              "Cc4 u2_A q 2e-16\n"
              ".ends net_p\n");
}

}  // namespace
}  // namespace gupi::wire
