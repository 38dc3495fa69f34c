// Moments and the pi model of a net
#include "reduce/moments.h"

#include "util/error.h"
#include "util/text.h"

#include <Eigen/Sparse>
#include <Eigen/SparseLU>

#include <cmath>
#include <numeric>

namespace gupi::reduce {

namespace {

// Find the representative of a node among nodes joined by zero-ohm resistors.
int root_of(std::vector<int>& parent, int node) {
    while (parent[node] != node) {
        parent[node] = parent[parent[node]];
        node = parent[node];
    }
    return node;
}

}  // namespace

MergedNet merge_net(const wire::RcNet& net) {
    const int count = static_cast<int>(net.nodes.size());
    if (count == 0) throw Error("net " + net.name + " has no nodes");
    if (static_cast<int>(net.ground.size()) != count)
        throw Error("net " + net.name + " has " + std::to_string(net.ground.size()) + " ground values for " +
                    std::to_string(count) + " nodes");
    const int driver = net.driver().node;
    if (driver < 0 || driver >= count) throw Error("net " + net.name + ": the driver pin has no node");

    // Check every element and join nodes that a zero-ohm resistor shorts
    std::vector<int> parent(count);
    std::iota(parent.begin(), parent.end(), 0);
    for (const auto& resistor : net.resistors) {
        if (resistor.from < 0 || resistor.from >= count || resistor.to < 0 || resistor.to >= count)
            throw Error("net " + net.name + ": a resistor joins a node that the net does not have");
        if (!std::isfinite(resistor.ohms) || resistor.ohms < 0)
            throw Error("net " + net.name + ": resistor " + net.nodes[resistor.from] + " to " + net.nodes[resistor.to] +
                        " has " + format_number(resistor.ohms) + " ohm");
        if (resistor.ohms == 0) parent[root_of(parent, resistor.from)] = root_of(parent, resistor.to);
    }

    // Number the merged nodes, the driver's first
    MergedNet result;
    result.driver = driver;
    std::vector<int>& merged = result.merged;
    merged.assign(count, -1);
    int merged_count = 0;
    merged[root_of(parent, driver)] = merged_count++;
    for (int node = 0; node < count; ++node)
        if (merged[root_of(parent, node)] < 0) merged[root_of(parent, node)] = merged_count++;
    for (int node = 0; node < count; ++node) merged[node] = merged[root_of(parent, node)];

    // Sum ground and coupling capacitance at each merged node
    std::vector<double>& capacitance = result.capacitance;
    capacitance.assign(merged_count, 0.0);
    for (int node = 0; node < count; ++node) {
        if (!std::isfinite(net.ground[node]) || net.ground[node] < 0)
            throw Error("net " + net.name + ": node " + net.nodes[node] + " has " +
                        format_number(net.ground[node]) + " F to ground");
        capacitance[merged[node]] += net.ground[node];
    }
    for (const auto& coupling : net.couplings) {
        if (coupling.node < 0 || coupling.node >= count)
            throw Error("net " + net.name + ": a coupling capacitor sits on a node that the net does not have");
        if (!std::isfinite(coupling.farads) || coupling.farads < 0)
            throw Error("net " + net.name + ": coupling at " + net.nodes[coupling.node] + " has " +
                        format_number(coupling.farads) + " F");
        capacitance[merged[coupling.node]] += coupling.farads;
    }

    // Keep the resistors between different merged nodes
    for (int index = 0; index < static_cast<int>(net.resistors.size()); ++index) {
        const auto& resistor = net.resistors[index];
        int from = merged[resistor.from], to = merged[resistor.to];
        if (from == to) continue;
        result.conductances.push_back({from, to, 1.0 / resistor.ohms, index});
    }

    // Find the nodes that resistors connect to the driver
    std::vector<std::vector<int>> neighbours(merged_count);
    for (const auto& conductance : result.conductances) {
        neighbours[conductance.from].push_back(conductance.to);
        neighbours[conductance.to].push_back(conductance.from);
    }
    std::vector<bool> reached(merged_count, false);
    std::vector<int> stack{0};
    reached[0] = true;
    while (!stack.empty()) {
        int node = stack.back();
        stack.pop_back();
        for (int next : neighbours[node])
            if (!reached[next]) {
                reached[next] = true;
                stack.push_back(next);
            }
    }
    for (int node = 0; node < count; ++node)
        if (!reached[merged[node]])
            throw Error("net " + net.name + ": node " + net.nodes[node] + " has no resistive path to the driver " +
                        net.driver().name);
    return result;
}

NetMoments net_moments(const wire::RcNet& net) {
    const MergedNet merged_net = merge_net(net);
    const std::vector<int>& merged = merged_net.merged;
    const std::vector<double>& capacitance = merged_net.capacitance;
    const int count = static_cast<int>(net.nodes.size());
    const int merged_count = static_cast<int>(capacitance.size());

    // Stamp the conductance matrix of the nodes other than the driver
    const int unknowns = merged_count - 1;
    std::vector<double> first(merged_count, 0.0), second(merged_count, 0.0);
    if (unknowns > 0) {
        std::vector<Eigen::Triplet<double>> entries;
        for (const auto& branch : merged_net.conductances) {
            int from = branch.from - 1, to = branch.to - 1;
            double conductance = branch.siemens;
            if (from >= 0) entries.emplace_back(from, from, conductance);
            if (to >= 0) entries.emplace_back(to, to, conductance);
            if (from >= 0 && to >= 0) {
                entries.emplace_back(from, to, -conductance);
                entries.emplace_back(to, from, -conductance);
            }
        }
        Eigen::SparseMatrix<double> conductance(unknowns, unknowns);
        conductance.setFromTriplets(entries.begin(), entries.end());
        conductance.makeCompressed();
        Eigen::SparseLU<Eigen::SparseMatrix<double>> solver;
        solver.analyzePattern(conductance);
        solver.factorize(conductance);
        if (solver.info() != Eigen::Success)
            throw Error("net " + net.name + ": the conductance matrix cannot be factored");

        // Solve G' m_k = -C m_(k-1), with m0 = 1 and m_k = 0 at the driver
        Eigen::VectorXd right(unknowns);
        for (int node = 1; node < merged_count; ++node) right[node - 1] = -capacitance[node];
        Eigen::VectorXd m1 = solver.solve(right);
        for (int node = 1; node < merged_count; ++node) right[node - 1] = -capacitance[node] * m1[node - 1];
        Eigen::VectorXd m2 = solver.solve(right);
        for (int node = 1; node < merged_count; ++node) {
            first[node] = m1[node - 1];
            second[node] = m2[node - 1];
        }
    }

    // Sum the admittance moments
    NetMoments moments;
    moments.driver = merged_net.driver;
    for (int node = 0; node < merged_count; ++node) {
        moments.y1 += capacitance[node];
        moments.y2 += capacitance[node] * first[node];
        moments.y3 += capacitance[node] * second[node];
    }
    moments.first.resize(count);
    moments.second.resize(count);
    for (int node = 0; node < count; ++node) {
        moments.first[node] = first[merged[node]];
        moments.second[node] = second[merged[node]];
    }
    return moments;
}

PiModel pi_model(const NetMoments& moments) {
    PiModel pi;
    pi.c_near = moments.y1;
    pi.lumped = true;
    if (moments.y1 == 0 || moments.y2 == 0) {
        pi.note = moments.y1 == 0 ? "no capacitance" : "no resistance";
        return pi;
    }
    double scale = std::sqrt(std::fabs(moments.y3) / moments.y1);
    if (!(scale >= lumping_time)) {
        pi.note = "sqrt(|y3| / y1) is " + format_number(scale) + " s, below " + format_number(lumping_time) + " s";
        return pi;
    }
    if (!(moments.y2 < 0) || !(moments.y3 > 0))
        throw Error("moments y2 = " + format_number(moments.y2) + " and y3 = " + format_number(moments.y3) +
                    " are not those of an RC net (y2 < 0 < y3)");

    pi.lumped = false;
    pi.c_far = moments.y2 * moments.y2 / moments.y3;
    pi.resistance = -moments.y3 * moments.y3 / (moments.y2 * moments.y2 * moments.y2);
    pi.c_near = moments.y1 - pi.c_far;
    return pi;
}

double elmore_delay(const NetMoments& moments, int node) {
    if (node < 0 || node >= static_cast<int>(moments.first.size()))
        throw Error("Elmore delay of node " + std::to_string(node) + ", which the net does not have");
    return 0.0 - moments.first[node];
}

double step_slew(const NetMoments& moments, int node, double lower, double upper) {
    if (node < 0 || node >= static_cast<int>(moments.first.size()))
        throw Error("step slew of node " + std::to_string(node) + ", which the net does not have");
    if (!(lower > 0 && lower < upper && upper < 1))
        throw Error("step slew between " + format_number(lower) + " and " + format_number(upper) +
                    ": the fractions must satisfy 0 < lower < upper < 1");
    double m1 = moments.first[node], m2 = moments.second[node];
    double spread = std::sqrt(std::max(0.0, 2 * m2 - m1 * m1));
    return spread * std::log((1 - lower) / (1 - upper));
}

}  // namespace gupi::reduce
