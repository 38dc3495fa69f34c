// Wire resistance and capacitance
#pragma once

#include "tech/technology.h"

#include <vector>

namespace gupi::wire {

// Resistance of a rectangle in ohm: sheet resistance times length over width (thesis section 6.1).
double wire_resistance(const tech::Layer& layer, double width_um, double length_um);

// Resistance of a via of the given number of cuts in ohm.
double via_resistance(const tech::Via& via, int cuts);

// Capacitance to the ground plane in fF: (C_area W + 2 C_fringe) L (thesis equation 5.1).
double ground_capacitance(const tech::Layer& layer, double width_um, double length_um);
// The two terms of equation 5.1: C_area W L and 2 C_fringe L.
double ground_area_capacitance(const tech::Layer& layer, double width_um, double length_um);
double ground_fringe_capacitance(const tech::Layer& layer, double width_um, double length_um);

// Chern's coupling per unit length, normalised to the permittivity (thesis section 5.2.2).
// One ground plane at height h_um, or two whose mean distance is h_um.
double chern_one_plane(double width_um, double thickness_um, double height_um, double spacing_um);
double chern_two_planes(double width_um, double thickness_um, double height_um, double spacing_um);

// Coupling in fF between two wires of a layer over a parallel run. The layer's ceiling
// selects two ground planes, with the mean of the two heights. Zero beyond the
// layer's maximum neighbour distance, which a spacing within 1e-6 um of it still meets.
double coupling_capacitance(const tech::Layer& layer, double width_um, double spacing_um, double run_um);

// One neighbour on one side of a wire.
struct Neighbour {
    double spacing_um = 0;
    double run_um = 0;
};

// Index of the nearest neighbour within the layer's maximum distance, or -1 when none is.
// Of two at the same spacing the first is taken.
int nearest_neighbour(const tech::Layer& layer, const std::vector<Neighbour>& side);

// Coupling in fF of the nearest neighbour on each side, each side on its own.
double side_coupling(const tech::Layer& layer, double width_um, const std::vector<Neighbour>& left,
                     const std::vector<Neighbour>& right);

// Crossover capacitance in fF of one crossing of two wires on adjacent levels, with the
// CROSSOVER constants of the lower layer: C_area W1 W2 + 2 C_fringe (W1 + W2) (thesis section 5.2.3).
double crossover_capacitance(const tech::Layer& lower, double lower_width_um, double upper_width_um);

}  // namespace gupi::wire
