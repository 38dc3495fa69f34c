// Wire resistance and capacitance
#include "wire/electrical.h"

#include "util/error.h"
#include "util/text.h"

#include <cmath>

namespace gupi::wire {

namespace {

// Slack on the maximum neighbour distance, so that a spacing taken as the difference of
// two coordinates in micrometres is not lost to rounding at the limit.
constexpr double distance_slack_um = 1e-6;

void require_positive(double value, const std::string& what, const std::string& owner) {
    if (!(value > 0) || !std::isfinite(value))
        throw Error(owner + ": " + what + " must be greater than zero, got " + format_number(value));
}

void require_wire(const tech::Layer& layer, double width_um, double length_um) {
    require_positive(width_um, "width", "layer " + layer.name);
    require_positive(length_um, "length", "layer " + layer.name);
}

bool within_reach(const tech::Layer& layer, double spacing_um) {
    return spacing_um <= layer.max_distance_um + distance_slack_um;
}

}  // namespace

double wire_resistance(const tech::Layer& layer, double width_um, double length_um) {
    require_wire(layer, width_um, length_um);
    return layer.sheet_resistance * length_um / width_um;
}

double via_resistance(const tech::Via& via, int cuts) {
    if (cuts < 1) throw Error("via " + via.name + ": needs at least one cut, got " + std::to_string(cuts));
    return via.cut_resistance / cuts;
}

double ground_area_capacitance(const tech::Layer& layer, double width_um, double length_um) {
    require_wire(layer, width_um, length_um);
    return layer.area_capacitance * width_um * length_um;
}

double ground_fringe_capacitance(const tech::Layer& layer, double width_um, double length_um) {
    require_wire(layer, width_um, length_um);
    return 2 * layer.fringe_capacitance * length_um;
}

double ground_capacitance(const tech::Layer& layer, double width_um, double length_um) {
    return ground_area_capacitance(layer, width_um, length_um) + ground_fringe_capacitance(layer, width_um, length_um);
}

double chern_one_plane(double width_um, double thickness_um, double height_um, double spacing_um) {
    // Use the thesis's symbols
    const double W = width_um, T = thickness_um, H = height_um, S = spacing_um;
    const double F1 = (T + 2 * H) / (T + 2 * H + 0.5 * S);
    const double F2 = W / (W + 0.8 * S);
    return 1.064 * (T / S) * std::pow(F1, 0.695) + std::pow(F2, 1.4148) * std::pow(F1, 0.804) +
           0.831 * std::pow(F2, 0.055) * std::pow(2 * H / (2 * H + 0.5 * S), 3.542);
}

double chern_two_planes(double width_um, double thickness_um, double height_um, double spacing_um) {
    // Use the thesis's symbols
    const double W = width_um, T = thickness_um, H = height_um, S = spacing_um;
    const double edge = (T / S) * (1 - 1.897 * std::exp(-H / (0.31 * S)) * std::exp(-T / (2.474 * S)) +
                                   1.302 * std::exp(-H / (0.082 * S)) - 0.1292 * std::exp(-T / (1.326 * S)));
    const double fringe = 1.722 * (1 - 0.6548 * std::exp(-W / (0.3477 * H))) * std::exp(-S / (0.651 * H));
    return edge + fringe;
}

double coupling_capacitance(const tech::Layer& layer, double width_um, double spacing_um, double run_um) {
    require_wire(layer, width_um, run_um);
    require_positive(spacing_um, "spacing", "layer " + layer.name);
    if (!within_reach(layer, spacing_um)) return 0;

    // Pick the ground planes
    double normalised = 0;
    if (layer.ceiling_um) {
        double mean_height_um = (layer.height_um + *layer.ceiling_um) / 2;
        normalised = chern_two_planes(width_um, layer.thickness_um, mean_height_um, spacing_um);
    } else {
        normalised = chern_one_plane(width_um, layer.thickness_um, layer.height_um, spacing_um);
    }
    return normalised * tech::vacuum_permittivity * layer.permittivity * run_um;
}

int nearest_neighbour(const tech::Layer& layer, const std::vector<Neighbour>& side) {
    int nearest = -1;
    for (size_t i = 0; i < side.size(); ++i) {
        double spacing_um = side[i].spacing_um;
        require_positive(spacing_um, "spacing of neighbour " + std::to_string(i), "layer " + layer.name);
        if (!within_reach(layer, spacing_um)) continue;
        if (nearest < 0 || spacing_um < side[static_cast<size_t>(nearest)].spacing_um) nearest = static_cast<int>(i);
    }
    return nearest;
}

double side_coupling(const tech::Layer& layer, double width_um, const std::vector<Neighbour>& left,
                     const std::vector<Neighbour>& right) {
    double total = 0;
    for (const auto* side : {&left, &right}) {
        int nearest = nearest_neighbour(layer, *side);
        if (nearest < 0) continue;
        const Neighbour& neighbour = (*side)[static_cast<size_t>(nearest)];
        total += coupling_capacitance(layer, width_um, neighbour.spacing_um, neighbour.run_um);
    }
    return total;
}

double crossover_capacitance(const tech::Layer& lower, double lower_width_um, double upper_width_um) {
    if (!lower.has_crossover) throw Error("layer " + lower.name + ": no CAPACITANCE CROSSOVER to a level above");
    require_positive(lower_width_um, "width", "layer " + lower.name);
    require_positive(upper_width_um, "width of the crossing wire", "crossover of layer " + lower.name);
    return lower.crossover_area * lower_width_um * upper_width_um +
           2 * lower.crossover_fringe * (lower_width_um + upper_width_um);
}

}  // namespace gupi::wire
