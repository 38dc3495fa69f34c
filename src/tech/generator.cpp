// Generator of the technology file
//
// For each level of the plan, thickness, bottom and sheet resistance come from the ITF stack.
// The ground plane is the substrate for the two lowest levels and the top of level i-2 for the
// others (thesis "Parasitic Extraction in Deep-Submicron CMOS Circuits", section 5.2.1), and the
// dielectrics between combine as series plates. CROSSOVER takes the gap up to level i+1 as the
// height, and CEILING is the gap up to level i+2.
#include "tech/generator.h"

#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>
#include <utility>

namespace gupi::tech {

double series_permittivity(const std::vector<DielectricSlice>& slices) {
    double thickness = 0;
    double resistance = 0;  // sum of t_k / eps_k
    for (const auto& slice : slices) {
        if (!(slice.thickness_um > 0) || !(slice.permittivity > 0))
            throw Error("series permittivity: a slice needs a thickness and a permittivity greater than zero");
        thickness += slice.thickness_um;
        resistance += slice.thickness_um / slice.permittivity;
    }
    if (slices.empty()) throw Error("series permittivity: no dielectric slice");
    return thickness / resistance;
}

double parallel_permittivity(const std::vector<DielectricSlice>& slices) {
    double thickness = 0;
    double weighted = 0;
    for (const auto& slice : slices) {
        if (!(slice.thickness_um > 0) || !(slice.permittivity > 0))
            throw Error("parallel permittivity: a slice needs a thickness and a permittivity greater than zero");
        thickness += slice.thickness_um;
        weighted += slice.thickness_um * slice.permittivity;
    }
    if (slices.empty()) throw Error("parallel permittivity: no dielectric slice");
    return weighted / thickness;
}

double area_capacitance(double height_um, double permittivity) {
    if (!(height_um > 0) || !(permittivity > 0))
        throw Error("area capacitance: height and permittivity must be greater than zero");
    return vacuum_permittivity * permittivity / height_um;
}

double sakurai_fringe(double width_um, double thickness_um, double height_um, double permittivity) {
    if (!(width_um > 0) || !(thickness_um > 0))
        throw Error("Sakurai fringe: width and thickness must be greater than zero");
    double area = area_capacitance(height_um, permittivity);
    double total = vacuum_permittivity * permittivity *
                   (1.15 * width_um / height_um + 2.80 * std::pow(thickness_um / height_um, 0.222));
    return (total - area * width_um) / 2;
}

namespace {

std::string place(const std::string& file, int line) { return file + ":" + std::to_string(line); }

// Put spaces around every '=' so that KEY=VALUE and KEY = VALUE split alike.
std::string spaced_equals(const std::string& text) {
    std::string spaced;
    for (char c : text) {
        if (c == '=')
            spaced += " = ";
        else
            spaced += c;
    }
    return spaced;
}

// The KEY=VALUE pairs of one ITF brace.
struct Pairs {
    std::vector<std::pair<std::string, std::string>> items;
    const std::string* find(const std::string& key) const {
        for (const auto& item : items)
            if (item.first == key) return &item.second;
        return nullptr;
    }
};

// A positive number under a key, or nothing where the key is absent.
std::optional<double> optional_number(const Pairs& pairs, const std::string& key, const std::string& where) {
    const std::string* word = pairs.find(key);
    if (!word) return std::nullopt;
    double value = 0;
    try {
        value = parse_number(*word, key);
    } catch (const Error&) {
        throw Error(where + ": garbled number '" + *word + "' for " + key);
    }
    if (!(value > 0)) throw Error(where + ": " + key + " must be greater than zero, got " + *word);
    return value;
}

double required_number(const Pairs& pairs, const std::string& key, const std::string& where,
                       const std::string& entry) {
    auto value = optional_number(pairs, key, where);
    if (!value) throw Error(where + ": " + entry + " has no " + key);
    return *value;
}

std::string required_word(const Pairs& pairs, const std::string& key, const std::string& where,
                          const std::string& entry) {
    const std::string* word = pairs.find(key);
    if (!word) throw Error(where + ": " + entry + " has no " + key);
    return *word;
}

constexpr double length_tolerance_um = 1e-9;

}  // namespace

const ItfConductor& ItfStack::conductor(const std::string& name) const {
    for (const auto& conductor : conductors)
        if (conductor.name == name) return conductor;
    throw Error(place(file, last_line) + ": no CONDUCTOR " + name + " up to the end of the file");
}

const ItfVia& ItfStack::via(const std::string& name) const {
    for (const auto& via : vias)
        if (via.name == name) return via;
    throw Error(place(file, last_line) + ": no VIA " + name + " up to the end of the file");
}

std::vector<DielectricSlice> ItfStack::slices_between(double bottom_um, double top_um) const {
    double stack_top_um = 0;
    for (const auto& dielectric : dielectrics) stack_top_um = std::max(stack_top_um, dielectric.top_um);
    if (!(top_um > bottom_um) || bottom_um < -length_tolerance_um || top_um > stack_top_um + length_tolerance_um)
        throw Error(file + ": no dielectric interval from z = " + format_number(bottom_um) + " to " +
                    format_number(top_um) + " um in a stack of " + format_number(stack_top_um) + " um");
    // Cut each dielectric to the interval, lowest first
    std::vector<DielectricSlice> slices;
    for (auto dielectric = dielectrics.rbegin(); dielectric != dielectrics.rend(); ++dielectric) {
        double thickness = std::min(dielectric->top_um, top_um) - std::max(dielectric->bottom_um, bottom_um);
        if (thickness > length_tolerance_um) slices.push_back({thickness, dielectric->permittivity});
    }
    return slices;
}

double ItfStack::permittivity_between(double bottom_um, double top_um) const {
    return series_permittivity(slices_between(bottom_um, top_um));
}

double ItfStack::permittivity_beside(const ItfConductor& conductor) const {
    return parallel_permittivity(slices_between(conductor.bottom_um, conductor.top_um));
}

ItfStack parse_itf(const std::string& text, const std::string& file_name) {
    ItfStack stack;
    stack.file = file_name;
    // Dielectrics and conductors in file order, for the stack
    struct Entry {
        bool is_dielectric = false;
        size_t index = 0;
    };
    std::vector<Entry> entries;

    auto read_statement = [&](const std::string& statement, int line) {
        std::string where = place(file_name, line);
        Error unparsed(where + ": unparsed ITF line '" + statement + "'");
        size_t open = statement.find('{');
        if (open == std::string::npos) {
            auto words = split_whitespace(spaced_equals(statement));
            if (words.size() == 3 && words[0] == "TECHNOLOGY" && words[1] == "=" && words[2] != "=") return;
            throw unparsed;
        }
        size_t close = statement.find('}');
        if (close == std::string::npos || close < open || statement.find('{', open + 1) != std::string::npos ||
            statement.find('}', close + 1) != std::string::npos || !trim(statement.substr(close + 1)).empty())
            throw unparsed;
        auto head = split_whitespace(statement.substr(0, open));
        auto body = split_whitespace(spaced_equals(statement.substr(open + 1, close - open - 1)));
        if (head.size() != 2 || body.size() % 3 != 0) throw unparsed;
        Pairs pairs;
        for (size_t i = 0; i < body.size(); i += 3) {
            if (body[i] == "=" || body[i + 1] != "=" || body[i + 2] == "=") throw unparsed;
            if (pairs.find(body[i])) throw Error(where + ": " + body[i] + " repeated");
            pairs.items.emplace_back(body[i], body[i + 2]);
        }

        const std::string& kind = head[0];
        const std::string& name = head[1];
        std::string entry = kind + " " + name;
        if (kind == "DIELECTRIC") {
            ItfDielectric dielectric;
            dielectric.name = name;
            dielectric.thickness_um = required_number(pairs, "THICKNESS", where, entry);
            dielectric.permittivity = required_number(pairs, "ER", where, entry);
            dielectric.line = line;
            entries.push_back({true, stack.dielectrics.size()});
            stack.dielectrics.push_back(dielectric);
        } else if (kind == "CONDUCTOR") {
            for (const auto& other : stack.conductors)
                if (other.name == name)
                    throw Error(where + ": CONDUCTOR " + name + " repeated (first at line " + std::to_string(other.line) + ")");
            ItfConductor conductor;
            conductor.name = name;
            conductor.thickness_um = required_number(pairs, "THICKNESS", where, entry);
            conductor.min_width_um = optional_number(pairs, "WMIN", where);
            conductor.min_spacing_um = optional_number(pairs, "SMIN", where);
            conductor.sheet_resistance = optional_number(pairs, "RPSQ", where);
            if (const std::string* type = pairs.find("LAYER_TYPE")) conductor.diffusion = *type == "DIFFUSION";
            conductor.line = line;
            entries.push_back({false, stack.conductors.size()});
            stack.conductors.push_back(conductor);
        } else if (kind == "VIA") {
            for (const auto& other : stack.vias)
                if (other.name == name)
                    throw Error(where + ": VIA " + name + " repeated (first at line " + std::to_string(other.line) + ")");
            ItfVia via;
            via.name = name;
            via.from = required_word(pairs, "FROM", where, entry);
            via.to = required_word(pairs, "TO", where, entry);
            via.resistance = optional_number(pairs, "RPV", where);
            via.line = line;
            stack.vias.push_back(via);
        } else {
            throw unparsed;
        }
    };

    // Join lines until each brace closes
    std::istringstream stream(text);
    std::string raw;
    std::string statement;
    int line = 0;
    int start = 0;
    while (std::getline(stream, raw)) {
        ++line;
        std::string code = trim(raw.substr(0, raw.find('$')));
        if (code.empty()) continue;
        if (statement.empty())
            start = line;
        else
            statement += ' ';
        statement += code;
        if (std::count(statement.begin(), statement.end(), '{') > std::count(statement.begin(), statement.end(), '}'))
            continue;
        read_statement(statement, start);
        statement.clear();
    }
    stack.last_line = line;
    if (!statement.empty()) throw Error(place(file_name, start) + ": no closing '}'");
    if (stack.dielectrics.empty()) throw Error(place(file_name, line) + ": no DIELECTRIC in the file");

    // Stack the dielectrics from the bottom
    double z = 0;
    for (size_t k = entries.size(); k-- > 0;) {
        if (!entries[k].is_dielectric) continue;
        ItfDielectric& dielectric = stack.dielectrics[entries[k].index];
        dielectric.bottom_um = z;
        dielectric.top_um = z + dielectric.thickness_um;
        z = dielectric.top_um;
    }

    // Seat each conductor on the dielectric below it
    for (size_t k = 0; k < entries.size(); ++k) {
        if (entries[k].is_dielectric) continue;
        ItfConductor& conductor = stack.conductors[entries[k].index];
        std::string where = place(file_name, conductor.line);
        if (k + 1 >= entries.size() || !entries[k + 1].is_dielectric)
            throw Error(where + ": CONDUCTOR " + conductor.name + " has no DIELECTRIC listed directly below it");
        if (k == 0 || !entries[k - 1].is_dielectric)
            throw Error(where + ": CONDUCTOR " + conductor.name + " has no DIELECTRIC listed directly above it");
        const ItfDielectric& below = stack.dielectrics[entries[k + 1].index];
        const ItfDielectric& above = stack.dielectrics[entries[k - 1].index];
        conductor.bottom_um = below.top_um;
        conductor.top_um = below.top_um + conductor.thickness_um;
        conductor.embedding = above.name;
    }

    // Place the substrate's surface under the diffusion
    int diffusions = 0;
    for (const auto& conductor : stack.conductors) {
        if (!conductor.diffusion) continue;
        if (++diffusions > 1)
            throw Error(place(file_name, conductor.line) + ": a second DIFFUSION conductor, " + conductor.name);
        stack.substrate_um = conductor.bottom_um;
    }
    return stack;
}

ItfStack read_itf(const std::string& path) { return parse_itf(read_file(path), path); }

const LefLayer& LefTechnology::layer(const std::string& name) const {
    for (const auto& layer : layers)
        if (layer.name == name) return layer;
    throw Error(place(file, last_line) + ": no LAYER " + name + " up to the end of the file");
}

LefTechnology parse_lef(const std::string& text, const std::string& file_name) {
    LefTechnology lef;
    lef.file = file_name;

    // One word of a LAYER statement, with its line
    struct Word {
        std::string text;
        int line = 0;
    };
    auto number = [&](const Word& word) {
        try {
            return parse_number(word.text, "value");
        } catch (const Error&) {
            throw Error(place(file_name, word.line) + ": garbled number '" + word.text + "'");
        }
    };

    LefLayer layer;
    std::optional<double> table_spacing;
    std::optional<double> rule_spacing;
    auto read_layer_statement = [&](const std::vector<Word>& words) {
        const std::string& key = words[0].text;
        size_t count = words.size();
        if (key == "TYPE" && count == 2) {
            layer.type = words[1].text;
        } else if (key == "WIDTH" && count == 2 && !layer.width_um) {
            layer.width_um = number(words[1]);
        } else if (key == "SPACING" && count == 2 && !rule_spacing) {
            rule_spacing = number(words[1]);
        } else if (key == "SPACINGTABLE") {
            // Take the first spacing of the first WIDTH row
            if (count < 2 || words[1].text != "PARALLELRUNLENGTH")
                throw Error(place(file_name, words[0].line) + ": unparsed SPACINGTABLE of LAYER " + layer.name);
            size_t row = 2;
            while (row < count && words[row].text != "WIDTH") ++row;
            if (row + 2 >= count)
                throw Error(place(file_name, words[0].line) + ": SPACINGTABLE of LAYER " + layer.name + " has no WIDTH row");
            table_spacing = number(words[row + 2]);
        } else if (key == "HEIGHT" && count == 2) {
            layer.height_um = number(words[1]);
        } else if (key == "THICKNESS" && count == 2) {
            layer.thickness_um = number(words[1]);
        } else if (key == "RESISTANCE" && count == 3 && words[1].text == "RPERSQ") {
            layer.sheet_resistance = number(words[2]);
        } else if (key == "RESISTANCE" && count == 2) {
            layer.cut_resistance = number(words[1]);
        } else if (key == "CAPACITANCE" && count == 3 && words[1].text == "CPERSQDIST") {
            layer.area_capacitance = number(words[2]) * 1000;
        } else if (key == "EDGECAPACITANCE" && count == 2) {
            layer.edge_capacitance = number(words[1]) * 1000;
        }
    };

    std::istringstream stream(text);
    std::string raw;
    int line = 0;
    bool in_layer = false;
    std::string skip_until;  // the END name of a block other than LAYER
    int skip_line = 0;
    std::vector<Word> statement;
    while (std::getline(stream, raw)) {
        ++line;
        std::string code = trim(raw.substr(0, raw.find('#')));
        if (code.empty()) continue;
        auto words = split_whitespace(code);
        bool is_end = words.size() == 2 && words[0] == "END";

        // Skip blocks other than LAYER
        if (!skip_until.empty()) {
            if (is_end && words[1] == skip_until) skip_until.clear();
            continue;
        }

        // Read a LAYER block statement by statement
        if (in_layer) {
            if (is_end && words[1] == layer.name) {
                if (!statement.empty())
                    throw Error(place(file_name, statement[0].line) + ": statement of LAYER " + layer.name + " has no ';'");
                layer.spacing_um = table_spacing ? table_spacing : rule_spacing;
                lef.layers.push_back(layer);
                in_layer = false;
                continue;
            }
            std::string spaced;
            for (char c : code) spaced += c == ';' ? std::string(" ; ") : std::string(1, c);
            for (const auto& word : split_whitespace(spaced)) {
                if (word != ";") {
                    statement.push_back({word, line});
                    continue;
                }
                if (!statement.empty()) read_layer_statement(statement);
                statement.clear();
            }
            continue;
        }

        // Open a block at the top level
        if (words[0] == "END") {
            if (is_end && words[1] == "LIBRARY") break;
            throw Error(place(file_name, line) + ": unexpected '" + code + "'");
        }
        if (code.find(';') != std::string::npos) continue;
        if (words[0] == "LAYER") {
            if (words.size() != 2) throw Error(place(file_name, line) + ": expected 'LAYER name'");
            for (const auto& other : lef.layers)
                if (other.name == words[1])
                    throw Error(place(file_name, line) + ": LAYER " + words[1] + " repeated (first at line " +
                                std::to_string(other.line) + ")");
            layer = LefLayer();
            layer.name = words[1];
            layer.line = line;
            table_spacing.reset();
            rule_spacing.reset();
            in_layer = true;
            continue;
        }
        skip_until = words.size() > 1 ? words[1] : words[0];
        skip_line = line;
    }
    lef.last_line = line;
    if (in_layer) throw Error(place(file_name, layer.line) + ": LAYER " + layer.name + " has no END");
    if (!skip_until.empty()) throw Error(place(file_name, skip_line) + ": block " + skip_until + " has no END");
    return lef;
}

LefTechnology read_lef(const std::string& path) { return parse_lef(read_file(path), path); }

Plan sg13g2_plan() {
    Plan plan;
    plan.layers = {"GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"};
    for (size_t i = 0; i + 1 < plan.layers.size(); ++i) {
        Via via;
        via.name = i == 0 ? "Cont" : i < 5 ? "Via" + std::to_string(i) : "TopVia" + std::to_string(i - 4);
        via.lower = plan.layers[i];
        via.upper = plan.layers[i + 1];
        plan.vias.push_back(via);
    }
    return plan;
}

namespace {

// The plan's conductors, lowest first, checked to rise through the stack.
std::vector<const ItfConductor*> plan_conductors(const ItfStack& itf, const Plan& plan) {
    if (plan.layers.empty()) throw Error("technology plan: no layer");
    std::vector<const ItfConductor*> conductors;
    for (const auto& name : plan.layers) {
        const ItfConductor& conductor = itf.conductor(name);
        if (!conductors.empty() && conductor.bottom_um < conductors.back()->top_um - length_tolerance_um)
            throw Error(place(itf.file, conductor.line) + ": CONDUCTOR " + name + " does not lie above " +
                        conductors.back()->name + ", the level below it in the order");
        conductors.push_back(&conductor);
    }
    return conductors;
}

// Whether a layer's width and spacing come from the tech LEF: only for its routing layers.
bool width_from_lef(const LefLayer& layer) { return layer.type == "ROUTING"; }

// Bottom of the ground plane of a level (section 5.2.1).
double ground_plane_um(const ItfStack& itf, const std::vector<const ItfConductor*>& conductors, size_t level) {
    return level < 2 ? itf.substrate_um : conductors[level - 2]->top_um;
}

std::string nanometres(double length_um) { return std::to_string(std::lround(length_um * 1000)); }

std::string padded(const std::string& text, size_t width) {
    return text.size() >= width ? text : text + std::string(width - text.size(), ' ');
}

std::string right(const std::string& text, size_t width) {
    return text.size() >= width ? text : std::string(width - text.size(), ' ') + text;
}

}  // namespace

Technology build_technology(const ItfStack& itf, const LefTechnology& lef, const Plan& plan) {
    Technology technology;
    technology.file = "generated from " + itf.file + " and " + lef.file;
    auto conductors = plan_conductors(itf, plan);
    size_t count = conductors.size();

    for (size_t level = 0; level < count; ++level) {
        const ItfConductor& conductor = *conductors[level];
        std::string where = place(itf.file, conductor.line);
        Layer layer;
        layer.name = conductor.name;
        layer.level = static_cast<int>(level);
        layer.thickness_um = conductor.thickness_um;
        layer.permittivity = itf.permittivity_beside(conductor);
        if (!conductor.sheet_resistance) throw Error(where + ": CONDUCTOR " + conductor.name + " has no RPSQ");
        layer.sheet_resistance = *conductor.sheet_resistance;

        // Take the minimum width and spacing
        const LefLayer& lef_layer = lef.layer(conductor.name);
        if (width_from_lef(lef_layer)) {
            std::string lef_where = place(lef.file, lef_layer.line);
            if (!lef_layer.width_um) throw Error(lef_where + ": LAYER " + lef_layer.name + " has no WIDTH");
            if (!lef_layer.spacing_um)
                throw Error(lef_where + ": LAYER " + lef_layer.name + " has neither SPACINGTABLE nor SPACING");
            layer.min_width_um = *lef_layer.width_um;
            layer.min_spacing_um = *lef_layer.spacing_um;
        } else {
            if (!conductor.min_width_um) throw Error(where + ": CONDUCTOR " + conductor.name + " has no WMIN");
            if (!conductor.min_spacing_um) throw Error(where + ": CONDUCTOR " + conductor.name + " has no SMIN");
            layer.min_width_um = *conductor.min_width_um;
            layer.min_spacing_um = *conductor.min_spacing_um;
        }
        if (!(layer.min_width_um > 0) || !(layer.min_spacing_um > 0))
            throw Error(place(lef.file, lef_layer.line) + ": LAYER " + lef_layer.name +
                        " needs a width and a spacing greater than zero");
        layer.max_distance_um = 2.5 * layer.min_spacing_um;

        // Compute the capacitance to the ground plane
        double plane_um = ground_plane_um(itf, conductors, level);
        layer.height_um = conductor.bottom_um - plane_um;
        if (!(layer.height_um > length_tolerance_um))
            throw Error(where + ": CONDUCTOR " + conductor.name + " has its bottom at z = " +
                        format_number(conductor.bottom_um) + " um, not above its ground plane at z = " +
                        format_number(plane_um) + " um");
        double permittivity = itf.permittivity_between(plane_um, conductor.bottom_um);
        layer.area_capacitance = area_capacitance(layer.height_um, permittivity);
        layer.fringe_capacitance =
            sakurai_fringe(layer.min_width_um, layer.thickness_um, layer.height_um, permittivity);

        // Compute the crossover to the level above
        if (level + 1 < count) {
            double gap_um = conductors[level + 1]->bottom_um - conductor.top_um;
            if (!(gap_um > length_tolerance_um))
                throw Error(place(itf.file, conductors[level + 1]->line) + ": CONDUCTOR " + conductors[level + 1]->name +
                            " does not clear the top of " + conductor.name);
            double gap_permittivity = itf.permittivity_between(conductor.top_um, conductors[level + 1]->bottom_um);
            layer.has_crossover = true;
            layer.crossover_area = area_capacitance(gap_um, gap_permittivity);
            layer.crossover_fringe = sakurai_fringe(layer.min_width_um, layer.thickness_um, gap_um, gap_permittivity);
        }
        if (level + 2 < count) layer.ceiling_um = conductors[level + 2]->bottom_um - conductor.top_um;
        technology.layers.push_back(layer);
    }

    // Take each via's cut resistance from the ITF
    for (const auto& planned : plan.vias) {
        const ItfVia& itf_via = itf.via(planned.name);
        std::string where = place(itf.file, itf_via.line);
        if (itf_via.from != planned.lower || itf_via.to != planned.upper)
            throw Error(where + ": VIA " + itf_via.name + " joins " + itf_via.from + " and " + itf_via.to + ", expected " +
                        planned.lower + " and " + planned.upper);
        if (!itf_via.resistance) throw Error(where + ": VIA " + itf_via.name + " has no RPV");
        Via via = planned;
        via.cut_resistance = *itf_via.resistance;
        technology.vias.push_back(via);
    }
    return technology;
}

std::string technology_text(const ItfStack& itf, const LefTechnology& lef, const Plan& plan) {
    Technology technology = build_technology(itf, lef, plan);
    auto conductors = plan_conductors(itf, plan);
    std::string itf_name = std::filesystem::path(itf.file).filename().string();
    std::string lef_name = std::filesystem::path(lef.file).filename().string();
    size_t name_width = 0;
    for (const auto& layer : technology.layers) name_width = std::max(name_width, layer.name.size());
    for (const auto& via : technology.vias) name_width = std::max(name_width, via.name.size());
    auto name = [&](const std::string& text) { return padded(text, name_width); };

    std::ostringstream out;
    out << "# Generated by gupi tech (make tech) from " << itf_name << " and " << lef_name << "; do not edit.\n"
        << "# Method of the thesis \"Parasitic Extraction in Deep-Submicron CMOS Circuits\", sections 5.2.1 to 5.2.3.\n"
        << "# Units: nm, fF/um2, fF/um, ohm per square, ohm per cut.\n"
        << "#\n"
        << "# Stack. The ITF lists its layers top to bottom. Each DIELECTRIC's THICKNESS stacks on the one\n"
        << "# below it, with z measured up from the bottom of the lowest dielectric. A CONDUCTOR's bottom\n"
        << "# sits at the top of the dielectric listed directly below it. The substrate's surface is the\n"
        << "# bottom of the DIFFUSION conductor, because the dielectrics below it are a trench isolation in\n"
        << "# the silicon. PERMITTIVITY is the mean ER of the dielectrics beside the conductor, weighted by\n"
        << "# the share of its thickness that each covers, since the field between two side walls crosses\n"
        << "# them in parallel.\n";

    // State the dielectrics that the ITF lists more than once
    std::map<std::string, int> listings;
    for (const auto& dielectric : itf.dielectrics) ++listings[dielectric.name];
    for (const auto& dielectric : itf.dielectrics) {
        int times = listings[dielectric.name];
        if (times < 2) continue;
        out << "# The ITF lists DIELECTRIC " << dielectric.name << " "
            << (times == 2 ? std::string("twice") : std::to_string(times) + " times") << ", and each listing counts.\n";
        listings[dielectric.name] = 0;
    }

    out << "#\n"
        << "# Ground plane (section 5.2.1). The substrate for the two lowest levels of the order, and the top\n"
        << "# of level i-2 for the others. The CROSSTALK height is the bottom of the layer minus the top of its\n"
        << "# plane. C_area is eps0 eps_eff / H, with the dielectrics between taken as series plates, and\n"
        << "# C_fringe is half of what Sakurai and Tamaru's line over a plane gives beyond C_area W at the\n"
        << "# minimum width. CROSSOVER uses the same formulas across the gap up to level i+1. CEILING is the\n"
        << "# gap up to level i+2. CROSSTALK maxdist is 2.5 times the minimum spacing (section 5.2.2).\n"
        << "#\n";

    // State where each width came from
    for (const auto& layer : technology.layers) {
        const LefLayer& lef_layer = lef.layer(layer.name);
        if (width_from_lef(lef_layer)) continue;
        out << "# " << layer.name << " is " << (lef_layer.type.empty() ? std::string("untyped") : lef_layer.type)
            << " in the tech LEF, with no WIDTH, so its WIDTH and SPACING are the ITF's WMIN and SMIN.\n";
    }
    out << "# The other layers take the tech LEF's WIDTH and the first value of its SPACINGTABLE, or its\n"
        << "# SPACING where it has no table. Sheet and via resistance are the ITF's RPSQ and RPV, and each\n"
        << "# via line gives the tech LEF's RESISTANCE beside it.\n"
        << "#\n";

    // List the stack of the order
    out << "# Substrate surface at z = " << nanometres(itf.substrate_um) << " nm.\n"
        << "# " << name("Layer") << "  bottom     top  embedded in   ground plane       height\n";
    for (size_t level = 0; level < technology.layers.size(); ++level) {
        const ItfConductor& conductor = *conductors[level];
        std::string plane = level < 2 ? "substrate" : "top of " + conductors[level - 2]->name;
        out << "# " << name(conductor.name) << right(nanometres(conductor.bottom_um), 8)
            << right(nanometres(conductor.top_um), 8) << "  " << padded(conductor.embedding, 12) << "  "
            << padded(plane, 17) << right(nanometres(technology.layers[level].height_um), 6) << "\n";
    }

    out << "\nCAPACITANCE ORDER";
    for (const auto& layer : technology.layers) out << " " << layer.name;
    out << "\n\n# layer thickness height maxdist\n";
    for (const auto& layer : technology.layers)
        out << "CAPACITANCE CROSSTALK " << name(layer.name) << right(nanometres(layer.thickness_um), 6)
            << right(nanometres(layer.height_um), 6) << right(nanometres(layer.max_distance_um), 6) << "\n";
    out << "\n# layer C_area C_fringe\n";
    for (const auto& layer : technology.layers)
        out << "CAPACITANCE INTRINSIC " << name(layer.name) << " " << format_number(layer.area_capacitance, 5) << " "
            << format_number(layer.fringe_capacitance, 5) << "\n";
    out << "\n# To the next level up\n";
    for (const auto& layer : technology.layers)
        if (layer.has_crossover)
            out << "CAPACITANCE CROSSOVER " << name(layer.name) << " " << format_number(layer.crossover_area, 5) << " "
                << format_number(layer.crossover_fringe, 5) << "\n";
    out << "\n# Distance from the top of a layer to the bottom of level i+2\n";
    for (const auto& layer : technology.layers)
        if (layer.ceiling_um) out << "CAPACITANCE CEILING " << name(layer.name) << right(nanometres(*layer.ceiling_um), 6) << "\n";
    out << "\n";
    for (const auto& layer : technology.layers)
        out << "PERMITTIVITY " << name(layer.name) << " " << format_number(layer.permittivity) << "\n";
    out << "\n";
    for (const auto& layer : technology.layers)
        out << "WIDTH " << name(layer.name) << right(nanometres(layer.min_width_um), 6) << "\n";
    out << "\n";
    for (const auto& layer : technology.layers)
        out << "SPACING " << name(layer.name) << right(nanometres(layer.min_spacing_um), 6) << "\n";
    out << "\n";
    for (const auto& layer : technology.layers)
        out << "RESISTANCE " << name(layer.name) << " " << format_number(layer.sheet_resistance) << "\n";
    out << "\n";
    for (const auto& via : technology.vias)
        out << "VIA " << name(via.name) << " " << padded(via.lower, name_width) << " " << via.upper << "\n";
    for (const auto& via : technology.vias) {
        const LefLayer& lef_layer = lef.layer(via.name);
        std::string lef_resistance =
            lef_layer.cut_resistance ? format_number(*lef_layer.cut_resistance) : std::string("none");
        out << "RESISTANCE " << name(via.name) << " " << padded(format_number(via.cut_resistance), 5)
            << "  # tech LEF RESISTANCE " << lef_resistance << "\n";
    }
    return out.str();
}

}  // namespace gupi::tech
