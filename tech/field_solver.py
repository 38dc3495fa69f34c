# Field-solver study of the wire capacitance formulas
"""Compare the capacitance of `gupi rc` with the FastCap2 field solver.

The structures are those of the thesis "Parasitic Extraction in Deep-Submicron CMOS
Circuits", section 5.2 (figures 5.9, 5.10 and 5.12), drawn for SG13G2: a wire of
length 20 Wmin over a ground plane of 40 Wmin x 40 Wmin, two parallel wires between the
planes of the coupling formula, and a crossing of two minimum-width wires between two
planes. The conductors come from the technology file, the dielectric stack from the
kit's ITF file. Each case prints FastCap's value beside gupi's, in the form of the
thesis's tables 5.2 to 5.4, and the tables go to an .rst fragment.

Run it with `make field-solver`. It needs the `fastcap2` package.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time

import fastcap2

# Ratio of fF to F, and of the solver's metres to the micrometres drawn here.
FEMTOFARAD_PER_FARAD = 1e15
METRE_PER_MICROMETRE = 1e-6

# Structure sizes in minimum widths, as in the thesis's figures
WIRE_LENGTH_WIDTHS = 20
PLANE_SIDE_WIDTHS = 40
SPACING_FACTORS = (1, 1.5, 2, 3, 4)
# The thesis's crossing, and one long enough that its coupling no longer grows much
CROSSING_LENGTH_WIDTHS = (20, 40)

# Panel settings in minimum widths of the layer under study
WIRE_EDGE_PANEL = 1 / 16
WIRE_LARGEST_PANEL = 1 / 2
PLANE_EDGE_PANEL = 1 / 4
PLANE_LARGEST_PANEL = 1
INTERFACE_EDGE_PANEL = 1 / 2
INTERFACE_LARGEST_PANEL = 2
PANEL_GROWTH = 1.5
# Margin of the dielectric blocks beyond the planes, laterally and below the lowest plane
DIELECTRIC_MARGIN_WIDTHS = 5

# Solver settings. The automatic partitioning depth varies from case to case and is
# sometimes slow, so it is fixed.
ITERATION_TOLERANCE = 1e-4
EXPANSION_ORDER = 2
PARTITIONING_DEPTH = 6


class StudyError(Exception):
    """A failure that stops the study."""


def progress(message):
    print("field solver: " + message, flush=True)


# ----------------------------------------------------------------------------
# Technology file


class Layer:
    def __init__(self, name, level):
        self.name = name
        self.level = level
        self.thickness = None
        self.height = None
        self.ceiling = None
        self.permittivity = None
        self.width = None
        self.spacing = None
        self.bottom = None  # from the substrate, derived below


def read_technology(path):
    """Read the geometry directives of a technology file (src/tech/technology.h). Each
    layer's bottom is placed above the substrate's surface, at zero."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: cannot read: {error.strerror}")
    layers = {}
    order = []

    def number(word, place):
        try:
            return float(word)
        except ValueError:
            raise StudyError(f"{place}: garbled number '{word}'")

    def layer_named(name, place):
        if name not in layers:
            raise StudyError(f"{place}: unknown layer {name}")
        return layers[name]

    # Words of each directive read here; the others are not needed
    counts = {"CAPACITANCE CROSSTALK": 6, "CAPACITANCE CEILING": 4, "PERMITTIVITY": 3, "WIDTH": 3, "SPACING": 3}
    for index, raw in enumerate(lines, start=1):
        place = f"{path}:{index}"
        words = raw.split("#")[0].split()
        if not words:
            continue
        for directive, count in counts.items():
            if words[:len(directive.split())] == directive.split() and len(words) != count:
                raise StudyError(f"{place}: {directive} needs {count} words")
        if words[:2] == ["CAPACITANCE", "ORDER"]:
            for level, name in enumerate(words[2:]):
                layers[name] = Layer(name, level)
                order.append(name)
        elif words[:2] == ["CAPACITANCE", "CROSSTALK"] and len(words) == 6:
            layer = layer_named(words[2], place)
            layer.thickness = number(words[3], place) / 1000
            layer.height = number(words[4], place) / 1000
        elif words[:2] == ["CAPACITANCE", "CEILING"] and len(words) == 4:
            layer_named(words[2], place).ceiling = number(words[3], place) / 1000
        elif words[0] == "PERMITTIVITY" and len(words) == 3:
            layer_named(words[1], place).permittivity = number(words[2], place)
        elif words[0] == "WIDTH" and len(words) == 3:
            layer_named(words[1], place).width = number(words[2], place) / 1000
        elif words[0] == "SPACING" and len(words) == 3:
            layer_named(words[1], place).spacing = number(words[2], place) / 1000
    if not order:
        raise StudyError(f"{path}: no CAPACITANCE ORDER")
    for name in order:
        layer = layers[name]
        for field in ("thickness", "height", "permittivity", "width", "spacing"):
            if getattr(layer, field) is None:
                raise StudyError(f"{path}: layer {name} has no {field}")

    # Place each layer above the substrate: levels 0 and 1 stand on it, the others on level i-2
    for name in order:
        layer = layers[name]
        if layer.level < 2:
            layer.bottom = layer.height
        else:
            below = layers[order[layer.level - 2]]
            layer.bottom = below.bottom + below.thickness + layer.height
    return layers, order


def plane_below(layers, order, layer, substrate):
    """Height of the ground plane of a layer: the substrate or the top of level i-2."""
    if layer.level < 2:
        return substrate
    below = layers[order[layer.level - 2]]
    return below.bottom + below.thickness


def plane_above(layer):
    """Height of the second plane, the bottom of level i+2, or None."""
    if layer.ceiling is None:
        return None
    return layer.bottom + layer.thickness + layer.ceiling


# ----------------------------------------------------------------------------
# Kit's ITF stack


def read_itf(path):
    """Return the dielectrics as (bottom, top, permittivity, name), the conductors as
    name to (bottom, top), and the height of the substrate's surface, with zero at the
    bottom of the lowest dielectric. The file lists the layers from top to bottom. A
    dielectric stands on the one listed below it, a conductor on the top of the dielectric
    listed below it. The substrate's surface is the bottom of the DIFFUSION conductor, as
    in `gupi tech`, since the dielectrics below it are a trench isolation in the silicon."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: cannot read: {error.strerror}")
    entries = []
    pattern = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}")
    for index, raw in enumerate(lines, start=1):
        match = pattern.match(raw)
        if not match:
            continue
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(3)))
        try:
            thickness = float(fields["THICKNESS"])
            permittivity = float(fields["ER"]) if match.group(1) == "DIELECTRIC" else None
        except (KeyError, ValueError):
            raise StudyError(f"{path}:{index}: {match.group(1)} {match.group(2)} lacks a readable THICKNESS or ER")
        diffusion = fields.get("LAYER_TYPE") == "DIFFUSION"
        entries.append((match.group(1), match.group(2), thickness, permittivity, diffusion))
    if not entries:
        raise StudyError(f"{path}: no DIELECTRIC or CONDUCTOR")

    # Stack from the bottom
    dielectrics = []
    conductors = {}
    dielectric_top = 0.0
    substrate = None
    for kind, name, thickness, permittivity, diffusion in reversed(entries):
        if kind == "DIELECTRIC":
            dielectrics.append((dielectric_top, dielectric_top + thickness, permittivity, name))
            dielectric_top += thickness
        else:
            conductors[name] = (dielectric_top, dielectric_top + thickness)
            if diffusion:
                substrate = dielectric_top
    if substrate is None:
        raise StudyError(f"{path}: no CONDUCTOR of LAYER_TYPE=DIFFUSION marks the substrate's surface")
    return dielectrics, conductors, substrate


def place_on_substrate(layers, substrate):
    """Move the technology file's layers to the ITF's heights."""
    for layer in layers.values():
        layer.bottom += substrate


def check_stack(layers, order, itf_conductors, itf_path):
    """Require that the technology file and the ITF place every layer alike."""
    for name in order:
        layer = layers[name]
        if name not in itf_conductors:
            raise StudyError(f"{itf_path}: no CONDUCTOR {name} of the technology file")
        bottom, top = itf_conductors[name]
        if abs(bottom - layer.bottom) > 1e-3 or abs(top - bottom - layer.thickness) > 1e-3:
            raise StudyError(
                f"layer {name}: the technology file places it at {layer.bottom:.3f} um with thickness "
                f"{layer.thickness:.3f} um, the ITF at {bottom:.3f} um with {top - bottom:.3f} um")


# ----------------------------------------------------------------------------
# Panels


def divide(length, edge, largest, growth=PANEL_GROWTH):
    """Cut a length into cells that start at `edge` at both ends and grow to `largest`."""
    ends = []
    position = 0.0
    size = edge
    # Keep a middle at least as wide as the next cell, so that no cell is of zero width
    while size < largest and length - 2 * (position + size) >= size * (1 - 1e-9):
        ends.append(size)
        position += size
        size *= growth
    middle = length - 2 * position
    count = max(1, math.ceil(middle / largest - 1e-9))
    cells = ends + [middle / count] * count + ends[::-1]
    points = [0.0]
    for cell in cells:
        points.append(points[-1] + cell)
    points[-1] = length
    return points


def add_rectangle(surface, origin, first, second, edge, largest):
    """Panel the rectangle spanned from `origin` by the vectors `first` and `second`."""
    first_length = math.sqrt(sum(value * value for value in first))
    second_length = math.sqrt(sum(value * value for value in second))
    first_points = divide(first_length, edge, largest)
    second_points = divide(second_length, edge, largest)
    first_unit = [value / first_length for value in first]
    second_unit = [value / second_length for value in second]

    def corner(along_first, along_second):
        return tuple(origin[axis] + first_unit[axis] * along_first + second_unit[axis] * along_second for axis in range(3))

    count = 0
    for i in range(len(first_points) - 1):
        for j in range(len(second_points) - 1):
            surface.add_quad(corner(first_points[i], second_points[j]), corner(first_points[i + 1], second_points[j]),
                             corner(first_points[i + 1], second_points[j + 1]), corner(first_points[i], second_points[j + 1]))
            count += 1
    return count


def box_faces(low, high):
    """The six faces of an axis-aligned box as (origin, first, second)."""
    (x0, y0, z0), (x1, y1, z1) = low, high
    dx, dy, dz = x1 - x0, y1 - y0, z1 - z0
    return [
        ((x0, y0, z0), (dx, 0, 0), (0, dy, 0)),
        ((x0, y0, z1), (dx, 0, 0), (0, dy, 0)),
        ((x0, y0, z0), (dx, 0, 0), (0, 0, dz)),
        ((x0, y1, z0), (dx, 0, 0), (0, 0, dz)),
        ((x0, y0, z0), (0, dy, 0), (0, 0, dz)),
        ((x1, y0, z0), (0, dy, 0), (0, 0, dz)),
    ]


class Structure:
    """Conductors and dielectric blocks of one solver run, in micrometres."""

    def __init__(self, title, unit, panel_scale):
        self.title = title
        self.unit = unit  # minimum width that sets the panel sizes
        self.scale = panel_scale
        self.wires = []  # (name, low, high)
        self.planes = []  # (z, half side)
        self.layers = []  # every ITF layer kept, background ones too
        self.blocks = []
        self.background = None
        self.half_side = 0.0

    def add_wire(self, name, low, high):
        self.wires.append((name, low, high))

    def add_plane(self, z, half_side):
        self.planes.append((z, half_side))
        self.half_side = max(self.half_side, half_side)

    def set_dielectrics(self, dielectrics, background):
        """Keep the ITF layers between the lowest and highest plane that differ from the
        background, each extended over the planes and beyond the plane edges."""
        self.background = background
        heights = [z for z, _ in self.planes]
        low = min(heights)
        high = max(heights) if len(heights) > 1 else low + 2 * self.half_side
        margin = DIELECTRIC_MARGIN_WIDTHS * self.unit
        layers = []
        for bottom, top, permittivity, _ in dielectrics:
            bottom, top = max(bottom, low), min(top, high)
            if top <= bottom:
                continue
            if layers and layers[-1][2] == permittivity and abs(layers[-1][1] - bottom) < 1e-9:
                layers[-1] = (layers[-1][0], top, permittivity)
            else:
                layers.append((bottom, top, permittivity))
        if not layers:
            return
        # Immerse the lowest plane in the layer above it, and the highest in the layer below it
        layers[0] = (layers[0][0] - margin, layers[0][1], layers[0][2])
        if len(heights) > 1:
            layers[-1] = (layers[-1][0], layers[-1][1] + margin, layers[-1][2])
        self.blocks = [layer for layer in layers if layer[2] != background]
        self.layers = layers

    def permittivity_at(self, z):
        for bottom, top, permittivity in self.blocks:
            if bottom < z < top:
                return permittivity
        return self.background

    def build(self):
        """Return the fastcap2 problem and the panel count."""
        problem = fastcap2.Problem(title=self.title)
        problem.iter_tol = ITERATION_TOLERANCE
        problem.expansion_order = EXPANSION_ORDER
        problem.partitioning_depth = PARTITIONING_DEPTH
        unit = self.unit * self.scale
        count = 0

        # Panel the wires
        for name, low, high in self.wires:
            permittivity = self.permittivity_at((low[2] + high[2]) / 2)
            for bottom, top, _ in self.blocks:
                if low[2] < bottom < high[2] or low[2] < top < high[2]:
                    raise StudyError(f"{self.title}: wire {name} crosses a dielectric interface")
            surface = fastcap2.Surface(name=name)
            for origin, first, second in box_faces(low, high):
                count += add_rectangle(surface, origin, first, second, WIRE_EDGE_PANEL * unit, WIRE_LARGEST_PANEL * unit)
            problem.add(surface, group=name, outside_perm=permittivity)

        # Panel the ground planes, all one conductor
        for z, half_side in self.planes:
            surface = fastcap2.Surface(name="ground")
            count += add_rectangle(surface, (-half_side, -half_side, z), (2 * half_side, 0, 0), (0, 2 * half_side, 0),
                                   PLANE_EDGE_PANEL * unit, PLANE_LARGEST_PANEL * unit)
            problem.add(surface, group="ground", outside_perm=self.permittivity_at(z))

        # Panel the dielectric interfaces
        half = self.half_side + DIELECTRIC_MARGIN_WIDTHS * self.unit
        edge, largest = INTERFACE_EDGE_PANEL * unit, INTERFACE_LARGEST_PANEL * unit
        for index, (bottom, top, permittivity) in enumerate(self.layers):
            below = self.layers[index - 1][2] if index > 0 and abs(self.layers[index - 1][1] - bottom) < 1e-9 else self.background
            if below != permittivity:
                surface = fastcap2.Surface()
                count += add_rectangle(surface, (-half, -half, bottom), (2 * half, 0, 0), (0, 2 * half, 0), edge, largest)
                problem.add(surface, kind=fastcap2.Problem.DIELEC, inside_perm=below, outside_perm=permittivity,
                            r=(0.0, 0.0, bottom - 1.0), ref_point_inside=True)
            last = index == len(self.layers) - 1
            if last and permittivity != self.background:
                surface = fastcap2.Surface()
                count += add_rectangle(surface, (-half, -half, top), (2 * half, 0, 0), (0, 2 * half, 0), edge, largest)
                problem.add(surface, kind=fastcap2.Problem.DIELEC, inside_perm=permittivity, outside_perm=self.background,
                            r=(0.0, 0.0, top - 1.0), ref_point_inside=True)
            if permittivity != self.background:
                surface = fastcap2.Surface()
                for origin, first, second in box_faces((-half, -half, bottom), (half, half, top))[2:]:
                    count += add_rectangle(surface, origin, first, second, edge, largest)
                problem.add(surface, kind=fastcap2.Problem.DIELEC, inside_perm=permittivity, outside_perm=self.background,
                            r=(0.0, 0.0, (bottom + top) / 2), ref_point_inside=True)
        return problem, count

    def solve(self):
        """Return the capacitance matrix in fF as a dict of dicts by conductor name."""
        problem, count = self.build()
        started = time.monotonic()
        try:
            matrix = problem.solve()
        except Exception as error:
            raise StudyError(f"{self.title}: fastcap2 failed: {error}")
        names = [name.split("%")[0] for name in problem.conductors()]
        scale = FEMTOFARAD_PER_FARAD * METRE_PER_MICROMETRE
        result = {row: {column: matrix[i][j] * scale for j, column in enumerate(names)} for i, row in enumerate(names)}
        seconds = time.monotonic() - started
        progress(f"{self.title}: {count} panels, {seconds:.1f} s")
        return result, seconds


# ----------------------------------------------------------------------------
# gupi


def gupi_rc(gupi, tech, arguments):
    command = [gupi, "rc", "--tech", tech] + arguments
    try:
        finished = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"{gupi}: cannot run: {error.strerror}")
    if finished.returncode != 0:
        raise StudyError(f"{' '.join(command)} exited with {finished.returncode}: {finished.stderr.strip()}")
    values = {}
    for line in finished.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            try:
                values[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return values


def gupi_value(values, name, command):
    if name not in values:
        raise StudyError(f"gupi rc {' '.join(command)} printed no readable {name}")
    return values[name]


# ----------------------------------------------------------------------------
# Cases


def wire_box(layer, centre_y, length):
    low = (-length / 2, centre_y - layer.width / 2, layer.bottom)
    high = (length / 2, centre_y + layer.width / 2, layer.bottom + layer.thickness)
    return low, high


def background_of(dielectrics, layer):
    middle = layer.bottom + layer.thickness / 2
    for bottom, top, permittivity, _ in dielectrics:
        if bottom < middle < top:
            return permittivity
    raise StudyError(f"layer {layer.name}: no ITF dielectric around it")


def number(value):
    return f"{value:.4f}"


def error_text(model, solver):
    return f"{(model - solver) / solver * 100:+.1f}"


def write_uncut_technology(path, out):
    """Copy a technology file with every CROSSTALK maxdist raised to 5 times the layer's
    spacing, so that `gupi rc` gives the coupling formula's value at 3 and 4 Smin too."""
    with open(path) as stream:
        lines = stream.read().splitlines()
    spacing = {}
    for line in lines:
        words = line.split("#")[0].split()
        if len(words) == 3 and words[0] == "SPACING":
            spacing[words[1]] = float(words[2])
    text = [f"# Generated by tech/field_solver.py (make field-solver) from {path}, with every CROSSTALK "
            "maxdist raised to 5 Smin; do not edit."]
    for line in lines:
        words = line.split("#")[0].split()
        if len(words) == 6 and words[:2] == ["CAPACITANCE", "CROSSTALK"] and words[2] in spacing:
            words[5] = f"{max(float(words[5]), 5 * spacing[words[2]]):g}"
            line = " ".join(words)
        elif line.startswith("# Generated"):
            continue
        text.append(line)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as stream:
        stream.write("\n".join(text) + "\n")


class Table:
    """One table in the thesis's form: columns of cases, a FastCap row and model rows."""

    def __init__(self, title, columns):
        self.title = title
        self.columns = columns
        self.solver = {}
        self.models = []  # (label, values by column)

    def model(self, label):
        for name, values in self.models:
            if name == label:
                return values
        self.models.append((label, {}))
        return self.models[-1][1]

    def rows(self):
        rows = [["FastCap"] + [number(self.solver[column]) for column in self.columns]]
        for label, values in self.models:
            rows.append([label] + [number(values[column]) for column in self.columns])
            rows.append([f"error of {label} (%)" if len(self.models) > 1 else "error (%)"] +
                        [error_text(values[column], self.solver[column]) for column in self.columns])
        return [""] + self.columns, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tech", default="tech/sg13g2.tech")
    parser.add_argument("--gupi", default="build/cmake/gupi")
    parser.add_argument("--itf", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                      "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"))
    parser.add_argument("--out", default="build/field_solver/tables.rst")
    parser.add_argument("--panel-scale", type=float, default=1.0,
                        help="multiply every panel size, for a refinement study (1 for the tables)")
    parser.add_argument("--self-test", action="store_true", help="check the readers and the solver set-up, then stop")
    options = parser.parse_args()
    if options.self_test:
        return self_test()

    # Read the stack
    started = time.monotonic()
    layers, order = read_technology(options.tech)
    dielectrics, itf_conductors, substrate = read_itf(options.itf)
    place_on_substrate(layers, substrate)
    check_stack(layers, order, itf_conductors, options.itf)
    uncut_tech = os.path.join(os.path.dirname(options.out) or ".", "uncut.tech")
    write_uncut_technology(options.tech, uncut_tech)
    progress(f"read {options.tech} and {options.itf}, substrate surface at {substrate * 1000:g} nm of the ITF")
    solver_seconds = 0.0

    def solve(structure):
        nonlocal solver_seconds
        result, seconds = structure.solve()
        solver_seconds += seconds
        return result

    def structure_for(title, layer, wires, planes):
        structure = Structure(title, layer.width, options.panel_scale)
        for name, low, high in wires:
            structure.add_wire(name, low, high)
        for z, half_side in planes:
            structure.add_plane(z, half_side)
        structure.set_dielectrics(dielectrics, background_of(dielectrics, layer))
        return structure

    def rc(arguments, tech=options.tech):
        return gupi_rc(options.gupi, tech, arguments)

    # Intrinsic capacitance, figure 5.9
    intrinsic = Table("Intrinsic capacitance of a minimum-width wire of length 20 Wmin over a plane of "
                      "40 Wmin x 40 Wmin (fF)", ["Metal1", "Metal2"])
    for name in intrinsic.columns:
        layer = layers[name]
        length = WIRE_LENGTH_WIDTHS * layer.width
        plane = (plane_below(layers, order, layer, substrate), PLANE_SIDE_WIDTHS * layer.width / 2)
        solved = solve(structure_for(f"{name} over its plane", layer, [("wire",) + wire_box(layer, 0.0, length)],
                                     [plane]))
        progress(f"{name}: self capacitance {number(solved['wire']['wire'])} fF, "
                 f"{number(-solved['wire']['ground'])} fF of it to the plane")
        arguments = ["--layer", name, "--width", f"{layer.width:g}", "--length", f"{length:g}"]
        intrinsic.solver[name] = -solved["wire"]["ground"]
        intrinsic.model("gupi")[name] = gupi_value(rc(arguments), "ground_fF", arguments)
    tables = [intrinsic]

    # Coupling of a pair, figure 5.10
    neighbour = {}
    for name in ("Metal1", "Metal2"):
        layer = layers[name]
        length = WIRE_LENGTH_WIDTHS * layer.width
        half_side = PLANE_SIDE_WIDTHS * layer.width / 2
        planes = [(plane_below(layers, order, layer, substrate), half_side)]
        if plane_above(layer) is not None:
            planes.append((plane_above(layer), half_side))
        where = "its plane and the bottom of level i+2" if len(planes) > 1 else "its plane"
        coupling = Table(f"Coupling of a minimum-width {name} pair of length 20 Wmin between {where}, "
                         f"by spacing in Smin = {layer.spacing * 1000:g} nm (fF)",
                         [f"S={factor:g}" for factor in SPACING_FACTORS])
        for factor, column in zip(SPACING_FACTORS, coupling.columns):
            spacing = factor * layer.spacing
            pitch = layer.width + spacing
            wire = ("wire",) + wire_box(layer, -pitch / 2, length)
            solved = solve(structure_for(f"{name} pair at {factor:g} Smin", layer,
                                         [wire, ("neighbour",) + wire_box(layer, pitch / 2, length)], planes))
            arguments = ["--layer", name, "--width", f"{layer.width:g}", "--length", f"{length:g}",
                         "--spacing", f"{spacing:g}"]
            values = rc(arguments)
            coupling.solver[column] = -solved["wire"]["neighbour"]
            coupling.model("gupi")[column] = gupi_value(values, "coupling_fF", arguments)
            coupling.model("gupi, no maxdist")[column] = gupi_value(rc(arguments, uncut_tech), "coupling_fF", arguments)
            if factor == 1:
                # Solve the same wire alone between the same planes
                alone = solve(structure_for(f"{name} alone between the pair's planes", layer, [wire], planes))
                neighbour[name] = {
                    "isolated": -alone["wire"]["ground"],
                    "ground": -solved["wire"]["ground"],
                    "coupling": -solved["wire"]["neighbour"],
                    "gupi_ground": gupi_value(values, "ground_fF", arguments),
                    "gupi_coupling": gupi_value(values, "coupling_fF", arguments),
                    "gupi_total": gupi_value(values, "total_fF", arguments),
                }
        tables.append(coupling)

    # Crossing, figure 5.12, and the same with wires and planes twice as long
    lower, upper = layers["Metal1"], layers["Metal2"]
    crossing = Table("Crossover capacitance of one crossing of minimum-width Metal1 and Metal2 wires between the "
                     "substrate and the bottom of Metal3, by the wires' length in Wmin of Metal1, each over a plane "
                     "twice as long (fF)", [f"{factor} Wmin" for factor in CROSSING_LENGTH_WIDTHS])
    for factor, column in zip(CROSSING_LENGTH_WIDTHS, crossing.columns):
        length = factor * lower.width
        upper_wire = ("upper", (-upper.width / 2, -length / 2, upper.bottom),
                      (upper.width / 2, length / 2, upper.bottom + upper.thickness))
        planes = [(plane_below(layers, order, lower, substrate), length), (plane_above(lower), length)]
        solved = solve(structure_for(f"Metal1 crossing Metal2, {factor} Wmin long", lower,
                                     [("lower",) + wire_box(lower, 0.0, length), upper_wire], planes))
        arguments = ["--layer", "Metal1", "--width", f"{lower.width:g}", "--length", f"{length:g}", "--cross", "Metal2",
                     "--count", "1", "--cross-width", f"{upper.width:g}"]
        crossing.solver[column] = -solved["lower"]["upper"]
        crossing.model("gupi")[column] = gupi_value(rc(arguments), "crossover_fF", arguments)
    tables.append(crossing)

    write_tables(options, tables, neighbour, solver_seconds, time.monotonic() - started)
    return 0


# ----------------------------------------------------------------------------
# Tables


def format_grid(header, rows):
    """An .rst grid table, also printed as it is."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head_rule = rule.replace("-", "=")

    def line(row):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |"

    text = [rule, line(header), head_rule]
    for row in rows:
        text += [line(row), rule]
    return "\n".join(text)


def write_tables(options, tables, neighbour, solver_seconds, total_seconds):
    parts = [".. Generated by `make field-solver` (tech/field_solver.py); do not edit.", ""]

    def emit(title, header, rows):
        grid = format_grid(header, rows)
        print("\n" + title + "\n" + grid)
        parts.extend([title + ":", "", grid, ""])

    for table in tables:
        emit(table.title, *table.rows())

    # Show what a neighbour takes from the ground capacitance
    header = ["", "ground alone", "ground with neighbour", "coupling", "ground + coupling"]
    rows = []
    for name, value in neighbour.items():
        solver_total = value["ground"] + value["coupling"]
        rows.append([f"{name} FastCap", number(value["isolated"]), number(value["ground"]), number(value["coupling"]),
                     number(solver_total)])
        rows.append([f"{name} gupi", number(value["gupi_ground"]), number(value["gupi_ground"]),
                     number(value["gupi_coupling"]), number(value["gupi_total"])])
        rows.append([f"{name} error (%)", error_text(value["gupi_ground"], value["isolated"]),
                     error_text(value["gupi_ground"], value["ground"]),
                     error_text(value["gupi_coupling"], value["coupling"]),
                     error_text(value["gupi_total"], solver_total)])
    emit("One wire of the pair at minimum spacing, between the same planes (fF)", header, rows)

    os.makedirs(os.path.dirname(options.out) or ".", exist_ok=True)
    with open(options.out, "w") as stream:
        stream.write("\n".join(parts))
    print(f"\nsolver time {solver_seconds:.1f} s, whole study {total_seconds:.1f} s")
    progress(f"wrote {options.out}")


# ----------------------------------------------------------------------------
# Self-test


def expect_error(action, *fragments):
    """Run an action that must fail with a StudyError whose text holds every fragment."""
    try:
        action()
    except StudyError as error:
        missing = [fragment for fragment in fragments if fragment not in str(error)]
        if missing:
            raise AssertionError(f"error '{error}' lacks {missing}")
        return
    raise AssertionError("no error")


def check_divide():
    edge, largest = 0.01, 0.08
    # Take lengths just past and just short of the three end cells, and the case that once gave a zero-width cell
    for length, first in ((3 * edge, edge), (3 * edge * (1 - 1e-6), 3 * edge * (1 - 1e-6)), (1.0, edge)):
        points = divide(length, edge, largest)
        cells = [right - left for left, right in zip(points, points[1:])]
        assert abs(points[-1] - length) < 1e-12, f"cells of {length} add up to {points[-1]}"
        assert min(cells) > 0.5 * edge, f"length {length}: a cell of {min(cells)}"
        assert max(cells) <= largest * (1 + 1e-9), f"length {length}: a cell of {max(cells)}"
        assert abs(cells[0] - first) < 1e-12, f"length {length}: first cell {cells[0]}, not {first}"
    points = divide(0.4000000000000001, 0.08, 0.32)
    assert min(right - left for left, right in zip(points, points[1:])) > 0.04


def check_technology(folder):
    good = ("CAPACITANCE ORDER poly metal1 metal2\n"
            "CAPACITANCE CROSSTALK poly 200 350 625\nCAPACITANCE CROSSTALK metal1 600 1400 1000\n"
            "CAPACITANCE CROSSTALK metal2 720 2300 1500\nCAPACITANCE CEILING poly 1750\n"
            "PERMITTIVITY poly 3.9\nPERMITTIVITY metal1 3.9\nPERMITTIVITY metal2 3.9\n"
            "WIDTH poly 250\nWIDTH metal1 400\nWIDTH metal2 600\n"
            "SPACING poly 450\nSPACING metal1 400\nSPACING metal2 400\n")
    path = os.path.join(folder, "nokit.tech")
    with open(path, "w") as stream:
        stream.write(good)
    layers, order = read_technology(path)
    assert order == ["poly", "metal1", "metal2"]
    assert abs(layers["metal1"].bottom - 1.4) < 1e-12
    assert abs(layers["metal2"].bottom - (0.35 + 0.2 + 2.3)) < 1e-12, layers["metal2"].bottom
    assert abs(plane_below(layers, order, layers["metal2"], 0.0) - 0.55) < 1e-12
    assert abs(plane_above(layers["poly"]) - (0.35 + 0.2 + 1.75)) < 1e-12
    assert plane_above(layers["metal1"]) is None

    # Garble a number, drop a directive, and read no file
    with open(path, "w") as stream:
        stream.write(good.replace("WIDTH metal1 400", "WIDTH metal1 4o0"))
    expect_error(lambda: read_technology(path), f"{path}:10:", "4o0")
    with open(path, "w") as stream:
        stream.write(good.replace("CROSSTALK metal1 600 1400 1000", "CROSSTALK metal1 600 1400"))
    expect_error(lambda: read_technology(path), f"{path}:3:", "CROSSTALK")
    with open(path, "w") as stream:
        stream.write(good.replace("SPACING metal2 400\n", ""))
    expect_error(lambda: read_technology(path), path, "metal2", "spacing")
    expect_error(lambda: read_technology(os.path.join(folder, "absent.tech")), "absent.tech")


def check_itf(folder):
    text = ("DIELECTRIC top {THICKNESS=1.0 ER=4.0}\nCONDUCTOR metal1 {THICKNESS=0.5 WMIN=0.4}\n"
            "DIELECTRIC ox {THICKNESS=0.5 ER=3.9}\nCONDUCTOR diffusion {THICKNESS=0.2 LAYER_TYPE=DIFFUSION}\n"
            "DIELECTRIC trench {THICKNESS=0.3 ER=8.0}\n")
    path = os.path.join(folder, "nokit.itf")
    with open(path, "w") as stream:
        stream.write(text)
    dielectrics, conductors, substrate = read_itf(path)
    assert [name for *_, name in dielectrics] == ["trench", "ox", "top"]
    assert abs(substrate - 0.3) < 1e-12 and abs(conductors["metal1"][0] - 0.8) < 1e-12
    assert abs(dielectrics[2][0] - 0.8) < 1e-12 and abs(dielectrics[2][1] - 1.8) < 1e-12

    # Check the stack against a technology layer placed 0.9 nm and 1.1 nm off
    layer = Layer("metal1", 0)
    layer.thickness = 0.5
    for offset, fails in ((0.0009, False), (-0.0009, False), (0.0011, True), (-0.0011, True)):
        layer.bottom = 0.8 + offset
        if fails:
            expect_error(lambda: check_stack({"metal1": layer}, ["metal1"], conductors, path), "metal1")
        else:
            check_stack({"metal1": layer}, ["metal1"], conductors, path)

    # Leave out the diffusion, and garble a thickness
    with open(path, "w") as stream:
        stream.write(text.replace(" LAYER_TYPE=DIFFUSION", ""))
    expect_error(lambda: read_itf(path), path, "DIFFUSION")
    with open(path, "w") as stream:
        stream.write(text.replace("THICKNESS=0.5 ER", "THICKNESS=O.5 ER"))
    expect_error(lambda: read_itf(path), f"{path}:3:", "ox")


def check_gupi_output():
    values = {"ground_fF": 0.25}
    assert gupi_value(values, "ground_fF", []) == 0.25
    expect_error(lambda: gupi_value(values, "coupling_fF", ["--layer", "Metal1"]), "coupling_fF", "--layer Metal1")


def check_dielectric_slab():
    """A plate 0.5 um over a plane, with permittivity 8 below 0.25 um and 4 above. The
    capacitance per area, taken from two plate sizes to remove the edges, must rise over
    the uniform case by the series ratio 4/3 within 1%, as the edge and corner terms left
    over are much the same in both."""
    def per_area(dielectrics):
        capacitances = []
        for side in (20.0, 10.0):
            structure = Structure(f"self-test plate of {side:g} um", 1.0, 1.0)
            structure.add_wire("wire", (-side / 2, -side / 2, 0.5), (side / 2, side / 2, 0.55))
            structure.add_plane(0.0, side / 2 + 2)
            structure.set_dielectrics(dielectrics, 4.0)
            capacitances.append(-structure.solve()[0]["wire"]["ground"])
        # Solve C = side^2 area + 4 side edge for the two sides
        (large, small), (a, b) = capacitances, (20.0, 10.0)
        return (large * 4 * b - 4 * a * small) / (a * a * 4 * b - 4 * a * b * b)

    ratio = per_area([(-1.0, 0.25, 8.0, "lower"), (0.25, 100.0, 4.0, "upper")]) / per_area([])
    assert abs(ratio / (4 / 3) - 1) < 0.01, f"slab raises the capacitance per area by {ratio:.4f}, not 4/3"


def self_test():
    """Check the readers, the panels and the dielectric blocks on small cases of their own."""
    import tempfile

    checks = [("panel division", check_divide), ("gupi output", check_gupi_output),
              ("dielectric slab", check_dielectric_slab)]
    passed = failed = 0
    with tempfile.TemporaryDirectory() as folder:
        checks += [("technology file", lambda: check_technology(folder)), ("ITF stack", lambda: check_itf(folder))]
        for name, check in checks:
            try:
                check()
                passed += 1
                progress(f"self-test {name}: passed")
            except (AssertionError, StudyError) as error:
                failed += 1
                progress(f"self-test {name}: FAILED: {error}")
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"field solver: {error}", file=sys.stderr)
        sys.exit(1)
