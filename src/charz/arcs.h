// Timing arcs from the function
#pragma once

#include "charz/tables.h"

#include <map>
#include <string>
#include <vector>

namespace gupi::charz {

enum class Sense { positive_unate, negative_unate, non_unate };
std::string sense_name(Sense sense);

using PinState = std::map<std::string, bool>;

// One input pin's arc to the output, with every side state that sensitises it.
struct Arc {
    std::string pin;
    Sense sense = Sense::positive_unate;
    std::vector<PinState> states;   // side inputs only
    bool state_dependent = false;   // the sense differs between side states
};

std::vector<Arc> find_arcs(const CellSpec& cell);

// Index of the slowest candidate, by the sum of its delays; the first wins a tie.
std::size_t slowest(const std::vector<std::vector<double>>& delays);

// "A1=1 B1=0", for reports and job names
std::string state_text(const PinState& state);

}  // namespace gupi::charz
