# -----------------------------------------------------------------------------
# pathres.py : series wire resistance of each drawn core path
# -----------------------------------------------------------------------------

import json
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "busnip_core.gds")
PATHS = os.path.join(ROOT, "build", "gds", "busnip_core.paths.json")

# Typical sheet and via resistances of the kit, read from
# $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf
ITF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")

LAYERS = {
    "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
STACK_VIAS = ["Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


class OpenPath(Exception):
    """A series element has no conductor at all."""


# -----------------------------------------------------------------------------
# Elements
# -----------------------------------------------------------------------------

def read_itf(path=ITF):
    sheets, vias = {}, {}
    with open(path) as handle:
        text = handle.read()
    for name, body in re.findall(r"^\s*CONDUCTOR\s+(\S+)\s*\{([^}]*)\}", text, re.M):
        match = re.search(r"RPSQ\s*=\s*([0-9.eE+-]+)", body)
        if match:
            sheets[name] = float(match.group(1))
    for name, body in re.findall(r"^\s*VIA\s+(\S+)\s*\{([^}]*)\}", text, re.M):
        match = re.search(r"RPV\s*=\s*([0-9.eE+-]+)", body)
        if match:
            vias[name] = float(match.group(1))
    vias["Cont"] = vias.get("ContIntActiv")
    needed = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    missing = [name for name in needed if name not in sheets] + \
              [name for name in ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"] if not vias.get(name)]
    if missing:
        raise ValueError(f"{path}: no resistance for {', '.join(missing)}")
    return sheets, vias


def strap(sheet, length, width):
    """A uniform strap carrying the whole current along its length."""
    if not (sheet > 0 and length >= 0 and width > 0) or not all(map(math.isfinite, (sheet, length, width))):
        raise ValueError(f"strap of {length} um by {width} um at {sheet} ohm/sq")
    return sheet * length / width


def spread(sheet, length, width):
    """A strap fed at one end whose current leaves evenly along it (a third of its resistance)."""
    return strap(sheet, length, width) / 3.0


def vias(resistance, count):
    if not resistance > 0:
        raise ValueError(f"via resistance {resistance}")
    if count != int(count) or count < 0:
        raise ValueError(f"via count {count}")
    if count == 0:
        raise OpenPath("a via array has no via")
    return resistance / count


def parallel(values):
    values = list(values)
    if not values:
        raise OpenPath("no parallel branch")
    if any(not value > 0 or not math.isfinite(value) for value in values):
        raise ValueError(f"parallel branches {values}")
    return 1.0 / sum(1.0 / value for value in values)


def tree(edges, sinks):
    """Power-weighted resistance of a tree fed at its root.

    edges maps each node to (parent, ohm) and sinks maps nodes to their share of
    the current. The result is the sum of R I^2 over the edges for a unit
    current, which is the series resistance that the distributed load sees."""
    total = sum(sinks.values())
    if not total > 0:
        raise ValueError("no current leaves the tree")
    current = {node: 0.0 for node in edges}
    for node, share in sinks.items():
        if node not in edges:
            raise ValueError(f"sink {node} is not in the tree")
        seen = set()
        while node in edges:
            if node in seen:
                raise ValueError(f"the tree has a loop at {node}")
            seen.add(node)
            current[node] += share / total
            node = edges[node][0]
    return sum(ohm * current[node] ** 2 for node, (_, ohm) in edges.items())


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

class Drawing:
    """The flattened core, measured in um in the frame of one path."""

    def __init__(self, gds, record, path):
        import klayout.db as db
        self.db = db
        # the regions read the layout lazily, so it is kept
        self.layout = layout = db.Layout()
        layout.read(gds)
        top = layout.cell("busnip_core")
        if top is None:
            raise ValueError(f"{gds} has no cell busnip_core")
        rotation, mirror = record["quadrants"][str(path)]
        self.to_path = db.DCplxTrans(1.0, 90.0 * rotation, bool(mirror), 0.0, 0.0)
        self.dbu = layout.dbu
        self.regions = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.regions[name] = region

    def _box(self, box):
        x1, y1, x2, y2 = box
        moved = self.to_path * self.db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        return self.db.Region(moved.to_itype(self.dbu))

    def count(self, layer, box):
        return (self.regions[layer] & self._box(box)).count()

    def area(self, layer, box):
        return (self.regions[layer] & self._box(box)).area() * self.dbu ** 2

    def width(self, layer, box, along):
        """Mean width of the metal in a box, across the direction of the current."""
        x1, y1, x2, y2 = box
        length = abs(x2 - x1) if along == "x" else abs(y2 - y1)
        if length <= 0:
            raise ValueError(f"empty box {box}")
        width = self.area(layer, box) / length
        if width <= 0:
            raise OpenPath(f"no {layer} in {box}")
        return width


# -----------------------------------------------------------------------------
# One path
# -----------------------------------------------------------------------------

def stack_ohm(drawing, via_ohm, box):
    return sum(vias(via_ohm[via], drawing.count(via, box)) for via in STACK_VIAS)


def strips_ohm(drawing, sheets, via_ohm, switch, side):
    x1, y1, x2, y2 = switch["box"]
    finger = switch["finger"]
    start = 0 if side == "source" else 1
    reach = 0.4 if side == "source" else 1.1
    branches = []
    for x in switch["strips"][start::2]:
        over = [x - 0.13, y1, x + 0.13, y2]
        metal2 = drawing.width("Metal2", [x - 0.2, y1, x + 0.2, y2], "y")
        branch = (strap(sheets["Metal2"], reach + finger / 3.0, metal2)
                  + vias(via_ohm["Via1"], drawing.count("Via1", over))
                  + vias(via_ohm["Cont"], drawing.count("Cont", over)))
        branches.append(branch)
    return parallel(branches)


def path_ohm(gds, record, path, itf=ITF):
    sheets, via_ohm = read_itf(itf)
    drawing = Drawing(gds, record, path)
    switch, bank = record["switch"], record["bank"]
    parts = {}

    # VX arm from the hub centre to the drain landing, taken off along the landing
    ax1, ay1, ax2, ay2 = switch["arm"]
    landing = switch["drain_bar"][0]
    arm_width = drawing.width("TopMetal2", switch["arm"], "x")
    parts["arm"] = strap(sheets["TopMetal2"], landing - ax1, arm_width) + \
        spread(sheets["TopMetal2"], ax2 - landing, arm_width)

    # switch straps and via stacks
    parts["drain_stack"] = stack_ohm(drawing, via_ohm, switch["drain_bar"])
    parts["drain_strips"] = strips_ohm(drawing, sheets, via_ohm, switch, "drain")
    parts["source_strips"] = strips_ohm(drawing, sheets, via_ohm, switch, "source")
    parts["source_stack"] = stack_ohm(drawing, via_ohm, switch["source_bar"])

    # bank feed, an L of TopMetal2
    rise, run = switch["feed"]
    rise_width = drawing.width("TopMetal2", rise, "y")
    run_width = drawing.width("TopMetal2", run, "x")
    source_y = (switch["source_bar"][1] + switch["source_bar"][3]) / 2
    corner_y = (run[1] + run[3]) / 2
    parts["feed"] = strap(sheets["TopMetal2"], corner_y - source_y, rise_width) + \
        strap(sheets["TopMetal2"], run[2] - (rise[0] + rise[2]) / 2, run_width)

    # bank top: the TopMetal2 comb as a tree, each active unit an equal sink
    parts["top"] = top_ohm(drawing, sheets, via_ohm, bank)

    # VSS return at code 8: 18 fixed units through the bus, 8 through bit 3
    parts["return"] = return_ohm(drawing, sheets, via_ohm, record)
    return sum(parts.values()), parts


def active_units(bank):
    units = [tuple(u) for u in bank["fixed"]]
    for group in bank["groups"].values():
        units += [tuple(u) for u in group]
    return units


def top_ohm(drawing, sheets, via_ohm, bank):
    spine = bank["spine"]
    columns = sorted(bank["columns"], key=lambda box: box[0])
    units = active_units(bank)
    pitch_x = columns[1][0] - columns[0][0]
    spine_width = drawing.width("TopMetal2", spine, "x")
    edges, sinks = {}, {}
    previous = "root"
    for number, column in enumerate(columns, start=1):
        node = f"spine{number}"
        edges[node] = (previous, 0.0 if number == 1 else strap(sheets["TopMetal2"], pitch_x, spine_width))
        previous = node
        width = drawing.width("TopMetal2", column, "y")
        rows = sorted(r for c, r in units if c == number)
        below = node
        for index, r in enumerate(rows):
            cell = f"unit{number},{r}"
            step = 0.0 if index == 0 else strap(sheets["TopMetal2"], pitch_x, width)
            tap = f"column{number},{r}"
            edges[tap] = (below, step)
            cx, cy = bank["units"][f"{number},{r}"]
            count = drawing.count("TopVia2", [cx - 5, cy - 5, cx + 5, cy + 5])
            edges[cell] = (tap, vias(via_ohm["TopVia2"], count))
            sinks[cell] = 1.0
            below = tap
    return tree(edges, sinks)


def run_ohm(drawing, sheets, route):
    """The plate route, on Metal3 with Metal4 beside it where it is drawn."""
    branches = [strap(sheets["Metal3"], route["run"], drawing.width("Metal3", route["run_box"], "x"))]
    if drawing.area("Metal4", route["run_box"]) > 0:
        branches.append(strap(sheets["Metal4"], route["run"], drawing.width("Metal4", route["run_box"], "x")))
    return parallel(branches)


def return_ohm(drawing, sheets, via_ohm, record):
    bank = record["bank"]
    fixed_share, trim_share = 18.0 / 26.0, 8.0 / 26.0
    x1, y1, x2, y2 = bank["fixed_box"]
    plane = spread(sheets["Metal5"], x2 - x1, y2 - y1)
    ring = strap(sheets["Metal5"], bank["pitch"], y2 - y1)
    bus = vias(via_ohm["TopVia1"], drawing.count("TopVia1", bank["bus_strip"]))
    fixed = plane + ring + bus

    route = record["trim3_return"]
    trim = (spread(sheets["Metal5"], route["plate_length"], route["plate_width"])
            + sum(vias(via_ohm[via], drawing.count(via, box)) for via, box in route["pad_vias"])
            + strap(sheets["Metal4"], route["riser"], route["riser_width"])
            + run_ohm(drawing, sheets, route)
            + vias(via_ohm["Via2"], drawing.count("Via2", route["drain_via"]))
            + sum(vias(via_ohm[via], drawing.count(via, route["vss_stack"])) for via in ("Via2", "Via3", "Via4", "TopVia1"))
            + strap(sheets["TopMetal1"], route["strap"], drawing.width("TopMetal1", route["strap_box"], "y"))
    )
    return fixed * fixed_share ** 2 + trim * trim_share ** 2


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def switch_fingers(netlist, path):
    """Gate fingers of the switch between VX and BANKk in a SPICE netlist."""
    fingers = 0
    with open(netlist) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith(("x", "m")):
            continue
        model = next((f for f in fields[5:] if "=" not in f), "")
        if "nmos" not in model.lower():
            continue
        ends = {fields[1].lower(), fields[3].lower()}
        if ends == {"vx", f"bank{path}"}:
            params = dict(re.findall(r"(\w+)=(\S+)", line.lower()))
            fingers += int(float(params.get("ng", "1")))
    return fingers


def main(argv):
    gds = argv[1] if len(argv) > 1 else GDS
    paths = argv[2] if len(argv) > 2 else PATHS
    try:
        with open(paths) as handle:
            record = json.load(handle)
        results = [path_ohm(gds, record, k) for k in (1, 2, 3, 4)]
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            drawn = len(record["switch"]["strips"]) - 1
            for k in (1, 2, 3, 4):
                found = switch_fingers(netlist, k)
                if found != drawn:
                    raise ValueError(f"{netlist} has {found} switch fingers on path {k}, the GDS {drawn}")
    except (OSError, ValueError, KeyError, TypeError, OpenPath) as problem:
        print(f"pathres: {problem}", file=sys.stderr)
        return 1
    for k, (total, parts) in enumerate(results, start=1):
        detail = " ".join(f"{name} {value:.4f}" for name, value in parts.items())
        print(f"* path {k}: {detail}")
        print(f"path_ohm = {total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
