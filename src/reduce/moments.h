// Moments and the pi model of a net
#pragma once

#include "wire/rc_net.h"

#include <string>
#include <vector>

namespace gupi::reduce {

// Moments of one net in SI units, from its conductance and capacitance matrices (Eigen sparse,
// sparse LU), with coupling capacitance to a quiet neighbour counted as capacitance to ground.
// The driving-point admittance is Y(s) = y1 s + y2 s^2 + y3 s^3 + ..., and the voltage at each
// node for a unit step at the driver is 1 + m1 s + m2 s^2 + ..., so m1 is minus the Elmore delay.
struct NetMoments {
    double y1 = 0;
    double y2 = 0;
    double y3 = 0;
    std::vector<double> first;   // m1 of every node of the net
    std::vector<double> second;  // m2 of every node
    int driver = -1;             // node of the driver pin
};

// A net's nodes joined over its zero-ohm resistors, the driver's joined node first. Ground and
// coupling capacitance sum at each joined node, and every resistor between two different joined
// nodes becomes a conductance. A node that no resistor path joins to the driver, a negative or
// non-finite element and a net without one driver are gupi::Errors naming the net.
struct MergedNet {
    struct Conductance {
        int from = -1;         // joined nodes
        int to = -1;
        double siemens = 0;
        int resistor = -1;     // index in the net's resistors
    };
    int driver = -1;                   // net node of the driver pin
    std::vector<int> merged;           // joined node of every net node
    std::vector<double> capacitance;   // farads at every joined node
    std::vector<Conductance> conductances;
};
MergedNet merge_net(const wire::RcNet& net);

// The net is joined as merge_net joins it, with the same errors.
NetMoments net_moments(const wire::RcNet& net);

// The pi model C_near, R, C_far of the driving point: C_far = y2^2 / y3, R = -y3^2 / y2^3,
// C_near = y1 - C_far. A net with no resistance, or with y3 too small to divide by, is lumped:
// C_near = y1, R = 0, C_far = 0, and the note says why. y3 is too small when sqrt(|y3| / y1),
// which is R C_far times the square root of C_far / y1, is below lumping_time (1 fs), that is
// when |y3| < 1e-30 s^2 times y1.
constexpr double lumping_time = 1e-15;

struct PiModel {
    double c_near = 0;
    double resistance = 0;
    double c_far = 0;
    bool lumped = false;
    std::string note;
};

PiModel pi_model(const NetMoments& moments);

// Elmore delay from the driver pin to a node, in seconds.
double elmore_delay(const NetMoments& moments, int node);

// Step-response slew at a node from its first two moments, between the fractions lower and upper
// of the swing, taking the spread sqrt(2 m2 - m1^2) as the time constant of one pole.
double step_slew(const NetMoments& moments, int node, double lower, double upper);

}  // namespace gupi::reduce
