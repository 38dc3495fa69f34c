// Routed DEF subset
#pragma once

#include <string>
#include <vector>

namespace gupi::layout {

// Coordinates are in micrometres, converted from the file's database units.
struct Point {
    double x = 0;
    double y = 0;
};

struct Box {
    double x0 = 0, y0 = 0, x1 = 0, y1 = 0;  // x0 <= x1 and y0 <= y1
};

struct LayerBox {
    std::string layer;
    Box box;
};

// A via of the VIAS section: its shapes on the lower metal, the cut layer and the upper metal.
// The shapes must name exactly three layers; a routed path through the via takes the first
// layer named as the lower metal and the last as the upper metal.
struct ViaDefinition {
    std::string name;
    std::vector<LayerBox> shapes;
    int line = 0;
};

struct Component {
    std::string name;
    std::string cell;
    Point origin;             // PLACED or FIXED location, the lower left of the placed cell
    std::string orientation;  // N S E W FN FS FE FW
    bool fixed = false;
    int line = 0;
};

// A port of the design: PINS.
struct Port {
    std::string name;
    std::string net;
    std::string direction;  // INPUT OUTPUT INOUT
    std::string layer;
    Box shape;              // relative to the placed location, before orientation
    Point location;
    std::string orientation;
    int line = 0;
};

// One connection of a net: an instance pin, or a port when instance is "PIN".
struct Connection {
    std::string instance;
    std::string pin;
    int line = 0;
};

// One straight piece of a routed wire between two points on one layer, at the layer's
// default width, with the ends extended by half the width as DEF's default wire does.
// A point that repeats the previous one adds no segment; a diagonal one is a gupi::Error.
struct WireSegment {
    std::string layer;
    Point from;
    Point to;
    int line = 0;
};

// A via placed at a point of a routed wire.
struct ViaPlacement {
    std::string via;
    Point at;
    int line = 0;
};

struct Net {
    std::string name;
    std::vector<Connection> connections;
    std::vector<WireSegment> segments;
    std::vector<ViaPlacement> vias;
    int line = 0;
};

struct Design {
    std::string file;
    std::string name;
    double database_units = 0;  // per micrometre
    Box die;
    std::vector<ViaDefinition> vias;
    std::vector<Component> components;
    std::vector<Port> ports;
    std::vector<Net> nets;

    const Component& component(const std::string& name) const;
    const ViaDefinition& via(const std::string& name) const;
    const Net& net(const std::string& name) const;
};

// Read a routed DEF of the subset: VERSION, DIVIDERCHAR, BUSBITCHARS, DESIGN, UNITS DISTANCE
// MICRONS, DIEAREA, VIAS (with + RECT shapes), COMPONENTS (PLACED or FIXED), PINS (with NET,
// DIRECTION, USE, LAYER and PLACED or FIXED), NETS (connections, + USE, + ROUTED with NEW wire
// segments and vias) and END DESIGN. Anything outside the subset, an unclosed section, a
// garbled number or a count that does not match its section is a gupi::Error with file and line.
Design read_def(const std::string& path);
Design parse_def(const std::string& text, const std::string& file_name);

}  // namespace gupi::layout
