// Routed DEF subset
#include "layout/def.h"
#include "layout/words.h"

#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <set>
#include <unordered_map>

namespace gupi::layout {

const Component& Design::component(const std::string& name) const {
    for (const auto& component : components)
        if (component.name == name) return component;
    throw Error(file + ": no COMPONENT " + name);
}

const ViaDefinition& Design::via(const std::string& name) const {
    for (const auto& via : vias)
        if (via.name == name) return via;
    throw Error(file + ": no VIA " + name);
}

const Net& Design::net(const std::string& name) const {
    for (const auto& net : nets)
        if (net.name == name) return net;
    throw Error(file + ": no NET " + name);
}

namespace {

// A point in database units, kept whole so that equal and straight are exact.
struct Location {
    long long x = 0;
    long long y = 0;
};


const std::set<std::string> orientations = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"};

// Statements that DEF allows at the top level, so that one inside an open section shows the section is unclosed.
const std::set<std::string> top_statements = {
    "VERSION", "NAMESCASESENSITIVE", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "TECHNOLOGY", "UNITS",
    "HISTORY", "PROPERTYDEFINITIONS", "DIEAREA", "ROWS", "ROW", "TRACKS", "GCELLGRID", "VIAS", "STYLES",
    "NONDEFAULTRULES", "REGIONS", "COMPONENTMASKSHIFT", "COMPONENTS", "PINS", "PINPROPERTIES", "BLOCKAGES",
    "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS", "BEGINEXT"};

class DefReader {
public:
    DefReader(const std::string& text, const std::string& file_name)
        : words_(words_of(text, file_name)), file_(file_name) {
        design_.file = file_name;
    }

    Design read() {
        bool ended = false;
        while (position_ < words_.size()) {
            Word key = next();
            if (key.text == "END") {
                Word what = next();
                if (what.text != "DESIGN") fail(what, "expected END DESIGN, found 'END " + what.text + "'");
                ended = true;
                break;
            }
            if (key.text == "VERSION") {
                number(next(), "VERSION");
                expect(";");
            } else if (key.text == "DIVIDERCHAR" || key.text == "BUSBITCHARS") {
                Word value = next();
                if (value.text.size() < 3 || value.text.front() != '"')
                    fail(value, key.text + " needs a quoted string, found '" + value.text + "'");
                expect(";");
            } else if (key.text == "DESIGN") {
                once(key, !design_.name.empty());
                design_.name = name_word("DESIGN").text;
                expect(";");
            } else if (key.text == "UNITS") {
                once(key, design_.database_units > 0);
                expect("DISTANCE");
                expect("MICRONS");
                Word value = next();
                long long units = integer(value, "UNITS DISTANCE MICRONS");
                if (units <= 0) fail(value, "UNITS DISTANCE MICRONS must be greater than zero");
                design_.database_units = static_cast<double>(units);
                expect(";");
            } else if (key.text == "DIEAREA") {
                once(key, have_die_);
                need_units(key);
                design_.die = box_of(point(), point());
                have_die_ = true;
                expect(";");
            } else if (key.text == "VIAS" || key.text == "COMPONENTS" || key.text == "PINS" || key.text == "NETS") {
                once(key, !sections_.insert(key.text).second);
                need_units(key);
                read_section(key);
            } else {
                fail(key, "'" + key.text + "' is outside the DEF subset gupi reads");
            }
        }
        if (!ended) {
            int last = words_.empty() ? 1 : words_.back().line;
            throw Error(place(last) + ": no END DESIGN before the end of the file");
        }
        if (position_ < words_.size()) fail(words_[position_], "text after END DESIGN");
        if (design_.name.empty()) throw Error(place(words_.back().line) + ": no DESIGN statement");
        if (design_.database_units <= 0) throw Error(place(words_.back().line) + ": no UNITS statement");
        return design_;
    }

private:
    std::vector<Word> words_;
    size_t position_ = 0;
    std::string file_;
    Design design_;
    bool have_die_ = false;
    std::set<std::string> sections_;
    Word section_;  // the open section's keyword, empty at the top level
    struct Entry {
        size_t position = 0;
        int line = 0;
    };
    std::unordered_map<std::string, Entry> via_index_, component_index_, port_index_, net_index_;

    std::string place(int line) const { return file_ + ":" + std::to_string(line); }
    [[noreturn]] void fail(const Word& word, const std::string& message) const {
        throw Error(place(word.line) + ": " + message);
    }
    [[noreturn]] void unclosed(const std::string& found) const {
        throw Error(place(section_.line) + ": " + section_.text + " has no END " + section_.text + " before " + found);
    }

    Word next() {
        if (position_ >= words_.size()) {
            if (!section_.text.empty()) unclosed("the end of the file");
            int last = words_.empty() ? 1 : words_.back().line;
            throw Error(place(last) + ": statement has no ';' before the end of the file");
        }
        return words_[position_++];
    }
    const Word* peek() const { return position_ < words_.size() ? &words_[position_] : nullptr; }
    bool peek_is(const std::string& text) const { return peek() && peek()->text == text; }

    Word expect(const std::string& text) {
        Word word = next();
        if (word.text != text) fail(word, "expected '" + text + "', found '" + word.text + "'");
        return word;
    }

    void once(const Word& key, bool seen) const {
        if (seen) fail(key, key.text + " appears twice");
    }
    void need_units(const Word& key) const {
        if (design_.database_units <= 0) fail(key, key.text + " comes before UNITS");
    }

    // A name, refusing the punctuation of the grammar.
    Word name_word(const std::string& what) {
        Word word = next();
        if (word.text == ";" || word.text == "+" || word.text == "-" || word.text == "(" || word.text == ")")
            fail(word, what + " needs a name, found '" + word.text + "'");
        return word;
    }

    double number(const Word& word, const std::string& what) const {
        try {
            return parse_number(word.text, what);
        } catch (const Error&) {
            fail(word, "garbled number '" + word.text + "' for " + what);
        }
    }

    long long integer(const Word& word, const std::string& what) const {
        const std::string& text = word.text;
        size_t start = !text.empty() && (text[0] == '-' || text[0] == '+') ? 1 : 0;
        bool digits = text.size() > start;
        for (size_t i = start; i < text.size(); ++i)
            digits = digits && std::isdigit(static_cast<unsigned char>(text[i]));
        errno = 0;
        long long value = digits ? std::strtoll(text.c_str(), nullptr, 10) : 0;
        if (!digits || errno == ERANGE) fail(word, "garbled " + what + " '" + text + "'");
        return value;
    }

    // A point ( x y ); in a routed path '*' repeats the previous point's coordinate.
    Location point(const Location* previous = nullptr) {
        Word open = next();
        if (open.text != "(") fail(open, "expected '(' of a point, found '" + open.text + "'");
        Location result;
        long long* coordinates[2] = {&result.x, &result.y};
        for (int axis = 0; axis < 2; ++axis) {
            Word word = next();
            if (word.text == "*" && previous) {
                *coordinates[axis] = axis == 0 ? previous->x : previous->y;
            } else {
                *coordinates[axis] = integer(word, "coordinate");
            }
        }
        Word close = next();
        if (close.text != ")") fail(close, "expected ')' after the point's two coordinates, found '" + close.text + "'");
        return result;
    }

    double micrometres(long long value) const { return static_cast<double>(value) / design_.database_units; }
    Point point_of(const Location& location) const { return {micrometres(location.x), micrometres(location.y)}; }
    Box box_of(const Location& a, const Location& b) const {
        return {micrometres(std::min(a.x, b.x)), micrometres(std::min(a.y, b.y)),
                micrometres(std::max(a.x, b.x)), micrometres(std::max(a.y, b.y))};
    }

    std::string orientation(const Word& word) const {
        if (!orientations.count(word.text)) fail(word, "unknown orientation '" + word.text + "'");
        return word.text;
    }

    void add_name(std::unordered_map<std::string, Entry>& index, const Word& name, size_t position,
                  const std::string& what) {
        auto [found, inserted] = index.emplace(name.text, Entry{position, name.line});
        if (!inserted)
            fail(name, what + " " + name.text + " repeated (first at line " + std::to_string(found->second.line) + ")");
    }

    // Read a section's items up to its END and compare their number with the count.
    void read_section(const Word& key) {
        Word count_word = next();
        long long count = integer(count_word, key.text + " count");
        expect(";");
        section_ = key;
        long long items = 0;
        while (true) {
            Word word = next();
            if (word.text == "-") {
                if (key.text == "VIAS") read_via();
                if (key.text == "COMPONENTS") read_component();
                if (key.text == "PINS") read_port();
                if (key.text == "NETS") read_net();
                ++items;
                continue;
            }
            if (word.text == "END") {
                Word what = next();
                if (what.text == "DESIGN") unclosed("END DESIGN at line " + std::to_string(word.line));
                if (what.text != key.text) fail(what, "expected END " + key.text + ", found 'END " + what.text + "'");
                break;
            }
            if (top_statements.count(word.text)) unclosed(word.text + " at line " + std::to_string(word.line));
            fail(word, "expected '-' or END " + key.text + " in " + key.text + ", found '" + word.text + "'");
        }
        if (items != count)
            fail(key, key.text + " declares " + std::to_string(count) + " items but holds " + std::to_string(items));
        section_ = Word();
    }

    // Read "+ KEY" or the item's closing ';'; returns the key, or an empty word at ';'.
    Word option(const std::string& item) {
        Word word = next();
        if (word.text == ";") return Word();
        if (word.text != "+") fail(word, "expected '+' or ';' in " + item + ", found '" + word.text + "'");
        return next();
    }

    void read_via() {
        Word name = name_word("via");
        ViaDefinition via;
        via.name = name.text;
        via.line = name.line;
        for (Word key = option("via " + via.name); !key.text.empty(); key = option("via " + via.name)) {
            if (key.text != "RECT") fail(key, "'+ " + key.text + "' in VIAS is outside the DEF subset gupi reads");
            Word layer = name_word("RECT");
            Location a = point();
            Location b = point();
            via.shapes.push_back({layer.text, box_of(a, b)});
        }
        // Check the lower metal, cut and upper metal order the routed paths rely on
        std::vector<std::string> layers;
        for (const auto& shape : via.shapes)
            if (std::find(layers.begin(), layers.end(), shape.layer) == layers.end()) layers.push_back(shape.layer);
        if (layers.size() != 3)
            fail(name, "via " + via.name + " has shapes on " + std::to_string(layers.size()) +
                           " layers, not on a lower metal, a cut and an upper metal");
        add_name(via_index_, name, design_.vias.size(), "via");
        design_.vias.push_back(via);
    }

    void read_component() {
        Word name = name_word("component");
        Word cell = name_word("component " + name.text);
        Component component;
        component.name = name.text;
        component.cell = cell.text;
        component.line = name.line;
        bool placed = false;
        for (Word key = option("component " + name.text); !key.text.empty(); key = option("component " + name.text)) {
            if (key.text != "PLACED" && key.text != "FIXED")
                fail(key, "'+ " + key.text + "' in COMPONENTS is outside the DEF subset gupi reads");
            if (placed) fail(key, "component " + name.text + " is placed twice");
            component.origin = point_of(point());
            component.orientation = orientation(next());
            component.fixed = key.text == "FIXED";
            placed = true;
        }
        if (!placed) fail(name, "component " + name.text + " has no PLACED or FIXED location");
        add_name(component_index_, name, design_.components.size(), "component");
        design_.components.push_back(component);
    }

    void read_port() {
        Word name = name_word("pin");
        Port port;
        port.name = name.text;
        port.line = name.line;
        std::set<std::string> seen;
        std::string item = "pin " + name.text;
        for (Word key = option(item); !key.text.empty(); key = option(item)) {
            if (!seen.insert(key.text == "FIXED" ? "PLACED" : key.text).second)
                fail(key, item + " has '+ " + key.text + "' twice or is placed twice");
            if (key.text == "NET") {
                port.net = name_word(item + " NET").text;
            } else if (key.text == "DIRECTION") {
                Word direction = next();
                if (direction.text != "INPUT" && direction.text != "OUTPUT" && direction.text != "INOUT")
                    fail(direction, "direction '" + direction.text + "' of " + item + " is outside the DEF subset gupi reads");
                port.direction = direction.text;
            } else if (key.text == "USE") {
                Word use = next();
                if (use.text != "SIGNAL") fail(use, "'+ USE " + use.text + "' is outside the DEF subset gupi reads");
            } else if (key.text == "LAYER") {
                port.layer = name_word(item + " LAYER").text;
                Location a = point();
                Location b = point();
                port.shape = box_of(a, b);
            } else if (key.text == "PLACED" || key.text == "FIXED") {
                port.location = point_of(point());
                port.orientation = orientation(next());
            } else {
                fail(key, "'+ " + key.text + "' in PINS is outside the DEF subset gupi reads");
            }
        }
        for (const char* needed : {"NET", "DIRECTION", "LAYER", "PLACED"})
            if (!seen.count(needed)) fail(name, item + " has no " + std::string(needed));
        add_name(port_index_, name, design_.ports.size(), "pin");
        design_.ports.push_back(port);
    }

    void read_net() {
        Word name = name_word("net");
        Net net;
        net.name = name.text;
        net.line = name.line;
        std::string item = "net " + name.text;

        // Read the connections
        while (peek_is("(")) {
            next();
            Word instance = name_word(item + " connection");
            Word pin = name_word(item + " connection");
            Word close = next();
            if (close.text != ")") fail(close, "expected ')' after the connection's pin, found '" + close.text + "'");
            if (instance.text == "PIN") {
                auto found = port_index_.find(pin.text);
                if (found == port_index_.end()) fail(pin, item + " connects to unknown pin '" + pin.text + "'");
                const Port& port = design_.ports[found->second.position];
                if (port.net != net.name)
                    fail(pin, item + " connects to pin " + port.name + " of net " + port.net);
            } else if (!component_index_.count(instance.text)) {
                fail(instance, item + " connects to unknown component '" + instance.text + "'");
            }
            net.connections.push_back({instance.text, pin.text, instance.line});
        }

        // Read the options and the routing
        bool used = false, routed = false;
        for (Word key = option(item); !key.text.empty(); key = option(item)) {
            if (key.text == "USE") {
                if (used) fail(key, item + " has '+ USE' twice");
                Word use = next();
                if (use.text != "SIGNAL") fail(use, "'+ USE " + use.text + "' is outside the DEF subset gupi reads");
                used = true;
            } else if (key.text == "ROUTED") {
                if (routed) fail(key, item + " has '+ ROUTED' twice");
                routed = true;
                read_path(net);
                while (peek_is("NEW")) {
                    next();
                    read_path(net);
                }
            } else {
                fail(key, "'+ " + key.text + "' in NETS is outside the DEF subset gupi reads");
            }
        }
        add_name(net_index_, name, design_.nets.size(), "net");
        design_.nets.push_back(net);
    }

    // The via's other metal: its shapes list the lower metal first and the upper metal last.
    std::string other_layer(const Word& via_word, const std::string& layer) const {
        const ViaDefinition& via = design_.vias[via_index_.at(via_word.text).position];
        const std::string& lower = via.shapes.front().layer;
        const std::string& upper = via.shapes.back().layer;
        if (layer == lower) return upper;
        if (layer == upper) return lower;
        fail(via_word, "via " + via.name + " joins " + lower + " and " + upper + ", not the path's layer " + layer);
    }

    // Read one path: a layer, a first point, then points and vias up to NEW, '+' or ';'.
    void read_path(Net& net) {
        Word layer_word = name_word("routed path of net " + net.name);
        std::string layer = layer_word.text;
        Location last = point();
        size_t pieces = 0;
        while (const Word* word = peek()) {
            if (word->text == "NEW" || word->text == "+" || word->text == ";") break;
            if (word->text == "(") {
                int line = word->line;
                Location here = point(&last);
                // Skip a repeated point, which adds no wire
                if (here.x == last.x && here.y == last.y) continue;
                if (here.x != last.x && here.y != last.y)
                    throw Error(place(line) + ": diagonal wire of net " + net.name +
                                " is outside the DEF subset gupi reads");
                net.segments.push_back({layer, point_of(last), point_of(here), line});
                last = here;
                ++pieces;
                continue;
            }
            Word via = next();
            if (!via_index_.count(via.text)) {
                if (orientations.count(via.text) || via.text == "MASK" || via.text == "RECT" || via.text == "VIRTUAL" ||
                    via.text == "TAPER" || via.text == "TAPERRULE" || via.text == "STYLE")
                    fail(via, "'" + via.text + "' in a routed path is outside the DEF subset gupi reads");
                fail(via, "via " + via.text + " of net " + net.name + " is not defined in VIAS");
            }
            layer = other_layer(via, layer);
            net.vias.push_back({via.text, point_of(last), via.line});
            ++pieces;
        }
        if (pieces == 0) fail(layer_word, "routed path of net " + net.name + " has one point and no via");
    }
};

}  // namespace

Design parse_def(const std::string& text, const std::string& file_name) {
    return DefReader(text, file_name).read();
}

Design read_def(const std::string& path) { return parse_def(read_file(path), path); }

}  // namespace gupi::layout
