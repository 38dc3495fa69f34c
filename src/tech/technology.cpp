// Technology file of the wire builder
#include "tech/technology.h"

#include "util/error.h"
#include "util/text.h"

#include <map>
#include <set>
#include <sstream>

namespace gupi::tech {

const Layer& Technology::layer(const std::string& name) const {
    for (const auto& layer : layers)
        if (layer.name == name) return layer;
    throw Error(file + ": no layer " + name);
}

const Via& Technology::via(const std::string& name) const {
    for (const auto& via : vias)
        if (via.name == name) return via;
    throw Error(file + ": no via " + name);
}

bool Technology::has_layer(const std::string& name) const {
    for (const auto& layer : layers)
        if (layer.name == name) return true;
    return false;
}

const Layer* Technology::above(const Layer& layer) const {
    size_t next = static_cast<size_t>(layer.level) + 1;
    return next < layers.size() ? &layers[next] : nullptr;
}

namespace {

// Where a directive was read, for messages.
struct Place {
    std::string file;
    int line = 0;
    std::string text() const { return file + ":" + std::to_string(line); }
};

double number_at(const std::string& word, const Place& place) {
    try {
        return parse_number(word, "value");
    } catch (const Error&) {
        throw Error(place.text() + ": garbled number '" + word + "'");
    }
}

double positive_at(const std::string& word, const Place& place) {
    double value = number_at(word, place);
    if (!(value > 0)) throw Error(place.text() + ": '" + word + "' must be greater than zero");
    return value;
}

// The directives each layer must have, and which it has.
struct Seen {
    std::map<std::string, int> lines;  // directive name to line
};

}  // namespace

Technology parse_technology(const std::string& text, const std::string& file_name) {
    Technology technology;
    technology.file = file_name;
    std::map<std::string, Seen> seen;  // by layer or via name
    std::map<std::string, double> via_resistance;
    std::map<std::string, int> via_resistance_line;
    int order_line = 0;
    std::map<std::string, std::pair<int, std::string>> last_level;  // directive to the last level and layer it named

    std::istringstream stream(text);
    std::string raw;
    Place place{file_name, 0};
    while (std::getline(stream, raw)) {
        ++place.line;
        std::string line = trim(raw.substr(0, raw.find('#')));
        if (line.empty()) continue;
        auto words = split_whitespace(line);
        auto expect_count = [&](size_t count, const std::string& form) {
            if (words.size() != count) throw Error(place.text() + ": expected '" + form + "'");
        };

        // Find the layer a directive names, in the order
        auto layer_named = [&](const std::string& name) -> Layer& {
            if (!order_line) throw Error(place.text() + ": CAPACITANCE ORDER must come before layer " + name);
            for (auto& layer : technology.layers)
                if (layer.name == name) return layer;
            throw Error(place.text() + ": unknown layer " + name);
        };
        auto mark = [&](const std::string& name, const std::string& directive) {
            // Check that each directive lists the layers in the order's sequence
            const Layer& layer = layer_named(name);
            auto last = last_level.find(directive);
            if (last != last_level.end() && layer.level < last->second.first)
                throw Error(place.text() + ": layer " + name + " out of order: " + directive + " of " +
                            last->second.second + " came before it, but " + name + " lies below it in CAPACITANCE ORDER");
            last_level[directive] = {layer.level, name};
            auto& lines = seen[name].lines;
            if (lines.count(directive))
                throw Error(place.text() + ": " + directive + " repeated for " + name + " (first at line " +
                            std::to_string(lines[directive]) + ")");
            lines[directive] = place.line;
        };

        if (words[0] == "CAPACITANCE") {
            if (words.size() < 2) throw Error(place.text() + ": CAPACITANCE needs a kind");
            const std::string& kind = words[1];
            if (kind == "ORDER") {
                if (order_line) throw Error(place.text() + ": CAPACITANCE ORDER repeated");
                if (words.size() < 3) throw Error(place.text() + ": CAPACITANCE ORDER names no layer");
                order_line = place.line;
                for (size_t i = 2; i < words.size(); ++i) {
                    for (const auto& layer : technology.layers)
                        if (layer.name == words[i]) throw Error(place.text() + ": layer " + words[i] + " twice in the order");
                    Layer layer;
                    layer.name = words[i];
                    layer.level = static_cast<int>(i - 2);
                    technology.layers.push_back(layer);
                }
            } else if (kind == "CROSSTALK") {
                expect_count(6, "CAPACITANCE CROSSTALK layer thickness height maxdist");
                Layer& layer = layer_named(words[2]);
                mark(layer.name, "CAPACITANCE CROSSTALK");
                layer.thickness_um = positive_at(words[3], place) / 1000;
                layer.height_um = positive_at(words[4], place) / 1000;
                layer.max_distance_um = positive_at(words[5], place) / 1000;
                layer.line = place.line;
            } else if (kind == "INTRINSIC") {
                expect_count(5, "CAPACITANCE INTRINSIC layer C_area C_fringe");
                Layer& layer = layer_named(words[2]);
                mark(layer.name, "CAPACITANCE INTRINSIC");
                layer.area_capacitance = positive_at(words[3], place);
                layer.fringe_capacitance = positive_at(words[4], place);
            } else if (kind == "CROSSOVER") {
                expect_count(5, "CAPACITANCE CROSSOVER layer C_area C_fringe");
                Layer& layer = layer_named(words[2]);
                if (!technology.above(layer)) throw Error(place.text() + ": layer " + layer.name + " has no level above");
                mark(layer.name, "CAPACITANCE CROSSOVER");
                layer.has_crossover = true;
                layer.crossover_area = positive_at(words[3], place);
                layer.crossover_fringe = positive_at(words[4], place);
            } else if (kind == "CEILING") {
                expect_count(4, "CAPACITANCE CEILING layer distance");
                Layer& layer = layer_named(words[2]);
                if (static_cast<size_t>(layer.level) + 2 >= technology.layers.size())
                    throw Error(place.text() + ": layer " + layer.name + " has no level two above");
                mark(layer.name, "CAPACITANCE CEILING");
                layer.ceiling_um = positive_at(words[3], place) / 1000;
            } else {
                throw Error(place.text() + ": unknown directive CAPACITANCE " + kind);
            }
        } else if (words[0] == "RESISTANCE") {
            expect_count(3, "RESISTANCE layer value");
            if (!order_line) throw Error(place.text() + ": CAPACITANCE ORDER must come before RESISTANCE");
            bool is_layer = false;
            for (auto& layer : technology.layers)
                if (layer.name == words[1]) {
                    mark(layer.name, "RESISTANCE");
                    layer.sheet_resistance = positive_at(words[2], place);
                    is_layer = true;
                }
            if (!is_layer) {
                if (via_resistance.count(words[1])) throw Error(place.text() + ": RESISTANCE repeated for " + words[1]);
                via_resistance[words[1]] = positive_at(words[2], place);
                via_resistance_line[words[1]] = place.line;
            }
        } else if (words[0] == "PERMITTIVITY") {
            expect_count(3, "PERMITTIVITY layer relative_permittivity");
            Layer& layer = layer_named(words[1]);
            mark(layer.name, "PERMITTIVITY");
            layer.permittivity = positive_at(words[2], place);
        } else if (words[0] == "WIDTH") {
            expect_count(3, "WIDTH layer minimum_width");
            Layer& layer = layer_named(words[1]);
            mark(layer.name, "WIDTH");
            layer.min_width_um = positive_at(words[2], place) / 1000;
        } else if (words[0] == "SPACING") {
            expect_count(3, "SPACING layer minimum_spacing");
            Layer& layer = layer_named(words[1]);
            mark(layer.name, "SPACING");
            layer.min_spacing_um = positive_at(words[2], place) / 1000;
        } else if (words[0] == "VIA") {
            expect_count(4, "VIA name lower_layer upper_layer");
            if (technology.has_layer(words[1])) throw Error(place.text() + ": via " + words[1] + " has a layer's name");
            for (const auto& via : technology.vias)
                if (via.name == words[1]) throw Error(place.text() + ": via " + words[1] + " repeated");
            const Layer& lower = layer_named(words[2]);
            const Layer& upper = layer_named(words[3]);
            if (upper.level != lower.level + 1)
                throw Error(place.text() + ": via " + words[1] + " joins " + lower.name + " and " + upper.name +
                            ", which are not adjacent in the order");
            Via via;
            via.name = words[1];
            via.lower = lower.name;
            via.upper = upper.name;
            via.line = place.line;
            technology.vias.push_back(via);
        } else {
            throw Error(place.text() + ": unknown directive " + words[0]);
        }
    }

    // Check that every layer has all its directives
    if (!order_line) throw Error(file_name + ": no CAPACITANCE ORDER");
    for (const auto& layer : technology.layers) {
        std::vector<std::string> needed = {"CAPACITANCE CROSSTALK", "CAPACITANCE INTRINSIC", "RESISTANCE",
                                           "PERMITTIVITY", "WIDTH", "SPACING"};
        if (technology.above(layer)) needed.push_back("CAPACITANCE CROSSOVER");
        if (static_cast<size_t>(layer.level) + 2 < technology.layers.size()) needed.push_back("CAPACITANCE CEILING");
        for (const auto& directive : needed)
            if (!seen[layer.name].lines.count(directive))
                throw Error(file_name + ":" + std::to_string(order_line) + ": layer " + layer.name + " of the order has no " +
                            directive);
    }

    // Attach the cut resistance of every via
    for (auto& via : technology.vias) {
        auto found = via_resistance.find(via.name);
        if (found == via_resistance.end())
            throw Error(file_name + ":" + std::to_string(via.line) + ": via " + via.name + " has no RESISTANCE");
        via.cut_resistance = found->second;
        via_resistance.erase(found);
    }
    if (!via_resistance.empty()) {
        const std::string& name = via_resistance.begin()->first;
        throw Error(file_name + ":" + std::to_string(via_resistance_line[name]) + ": RESISTANCE of unknown layer or via " +
                    name);
    }

    return technology;
}

Technology read_technology(const std::string& path) { return parse_technology(read_file(path), path); }

}  // namespace gupi::tech
