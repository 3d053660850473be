# -----------------------------------------------------------------------------
# macro.py : BUSNIP macro assembly, top wires and LEF
# -----------------------------------------------------------------------------

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import KIT, LAYERS, METALS, ROOT, VIAS, db, label, layout, nm, rect, stack, vias  # noqa: E402

GDS_DIR = os.path.join(ROOT, "build", "gds")
GDS = os.path.join(GDS_DIR, "busnip.gds")
LEF = os.path.join(ROOT, "build", "lef", "busnip.lef")
BUSNIP = os.path.join(ROOT, "ip", "busnip.spice")
EXTRACT_TECH = os.path.join(KIT, "libs.tech", "magic", "ihp-sg13g2-extract.tech")
TOP = "busnip"

# -----------------------------------------------------------------------------
# Floorplan, in um, with the core centred on the origin
# -----------------------------------------------------------------------------

PHASE_GAP = 12.0             # core bottom to phase generator top
CC_GAP = 64.0                # core top to Cc bottom plate
BIAS_GAP = 8.0               # core top to the divider's port stubs
SUPPLY_GAP, SUPPLY = 4.0, 10.0   # supply columns beyond the core's edge
WIRE = 0.3                   # PH wires on Metal2 to Metal5
PAD = 0.4                    # square of a via stack, for the metals' least area

# PH runs, from the core's centre
FAR_ROWS = (3.5, 8.5)        # rows of the crossing phases above the phase generator
FAR_X = 4.5                  # crossing phases under the core's VDD column
NEAR_X = 7.0                 # other phases between the VDD column and the switches
NEAR_COLUMN = 20.0           # other phases over the phase generator and the lower core
NEAR_TURN = 106.0            # below the hold resistors
AXIS_ROW = 2.5               # rows along the axis, under the core's VSS line
HOP = (3.5, 2.5)             # Metal2 below and above the divider's VDD line

TRUNK = 3.0                  # half width of the VX trunk on TopMetal2
TRIM_PITCH = 2.5
EDGE_PIN = 5.0               # length of a pin rectangle along its wire
INNER = "{block}/{net}"      # a net inside an instance, as the schematic names it

# -----------------------------------------------------------------------------
# Leaves
# -----------------------------------------------------------------------------

NUMBERS = {spec[0]: name for name, spec in LAYERS.items()}


class Spans:
    """Metal spans through a point, for a leaf or a placed leaf."""

    def extent(self, metal, x, y, along):
        """Span of the metal through a point, along x or y."""
        where = x if along == "x" else y
        for low, high in self.pieces(metal, x, y, along):
            if low - 0.01 <= where <= high + 0.01:
                return low, high
        raise RuntimeError(f"{self.name}: no {metal} at ({x:.3f}, {y:.3f})")


class Leaf(Spans):
    """A leaf GDS copied into the macro's layout, with its labelled ports."""

    def __init__(self, name):
        source = db.Layout()
        source.read(os.path.join(GDS_DIR, f"{name}.gds"))
        top = source.cell(name)
        if top is None:
            raise RuntimeError(f"{name}.gds has no cell {name}")
        self.name = name
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(top)
        self.box = self.cell.dbbox()
        self.ports = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != 25 or info.layer not in NUMBERS:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    self.ports.setdefault(text.string, []).append(
                        (NUMBERS[info.layer], text.x * layout.dbu, text.y * layout.dbu))

    def port(self, name, metal=None):
        found = [port for port in self.ports.get(name, []) if metal in (None, port[0])]
        if len(found) != 1:
            raise RuntimeError(f"{self.cell.name}: {len(found)} labels {name} on {metal or 'any metal'}")
        return found[0]

    def region(self, metal):
        return db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()

    def pieces(self, metal, x, y, along):
        """Spans of the leaf's metal on a line through a point, along x or y."""
        far = 10 ** 9
        band = db.Box(-far, nm(y) - 5, far, nm(y) + 5) if along == "x" else db.Box(nm(x) - 5, -far, nm(x) + 5, far)
        spans = []
        for piece in (self.region(metal) & db.Region(band)).merged().each():
            b = piece.bbox()
            spans.append((b.left * layout.dbu, b.right * layout.dbu) if along == "x" else
                         (b.bottom * layout.dbu, b.top * layout.dbu))
        return sorted(spans)


class Placed(Spans):
    """A leaf instance and its ports in macro coordinates. The leaf can be
    mirrored about its y axis or turned by 180 degrees."""

    def __init__(self, parent, leaf, x, y, mirror_x=False, turn=False):
        self.leaf = leaf
        self.name = leaf.name
        self.sign_x = -1.0 if mirror_x or turn else 1.0
        self.sign_y = -1.0 if turn else 1.0
        self.x, self.y = x, y
        trans = db.Trans(2, mirror_x and not turn, nm(x), nm(y)) if mirror_x or turn else db.Trans(nm(x), nm(y))
        parent.insert(db.CellInstArray(leaf.cell.cell_index(), trans))

    def at(self, x, y):
        return self.x + self.sign_x * x, self.y + self.sign_y * y

    def port(self, name, metal=None):
        metal, x, y = self.leaf.port(name, metal)
        return (metal,) + self.at(x, y)

    def pieces(self, metal, x, y, along):
        """Spans of the leaf's metal on a line through a macro point, in macro coordinates."""
        local_x, local_y = (x - self.x) * self.sign_x, (y - self.y) * self.sign_y
        origin, sign = (self.x, self.sign_x) if along == "x" else (self.y, self.sign_y)
        return sorted(tuple(sorted((origin + sign * low, origin + sign * high)))
                      for low, high in self.leaf.pieces(metal, local_x, local_y, along))


# -----------------------------------------------------------------------------
# Nets of the top wires
# -----------------------------------------------------------------------------
# Every rectangle drawn for a net is kept, so that its load can be computed
# from the drawn area and perimeter.

drawn = {}


def wire(cell, net, metal, x1, y1, x2, y2):
    rect(cell, metal, x1, y1, x2, y2)
    drawn.setdefault(net, []).append((metal, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def joint(cell, net, lower, upper, x, y, half):
    """Metals from lower to upper over a square at a bend, with their vias."""
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        wire(cell, net, metal, x - half, y - half, x + half, y + half)
    for level in range(first, last):
        vias(cell, VIAS[level], x - half, y - half, x + half, y + half)


def route(cell, net, points, metals=None):
    """Rectilinear run through points, one metal for each segment: by default
    horizontal on Metal4 and vertical on Metal3. A change of metal, at a bend
    or on a straight line, gets a via stack. Returns the run's length."""
    segments = list(zip(points, points[1:]))
    if metals is None:
        metals = ["Metal4" if y1 == y2 else "Metal3" for (_, y1), (_, y2) in segments]
    if len(metals) != len(segments):
        raise ValueError(f"{net}: {len(metals)} metals for {len(segments)} segments")
    half = WIRE / 2
    length = 0.0
    for ((x1, y1), (x2, y2)), metal in zip(segments, metals):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{net}: segment ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        wire(cell, net, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        length += abs(x2 - x1) + abs(y2 - y1)
    for index, (x, y) in enumerate(points[1:-1], start=1):
        lower, upper = sorted((metals[index - 1], metals[index]), key=METALS.index)
        if lower != upper:
            joint(cell, net, lower, upper, x, y, PAD / 2)
    return length


# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------

def build():
    core, phase, bias, cc = (Leaf(name) for name in ("busnip_core", "busnip_phasegen", "busnip_bias", "busnip_cc"))
    top = layout.create_cell(TOP)
    pins = {}

    # placement
    core_box = core.box
    y_phase = core_box.bottom - PHASE_GAP - phase.box.top
    xcore = Placed(top, core, 0, 0, turn=True)
    xphase = Placed(top, phase, -phase.box.center().x, y_phase)
    xcc = Placed(top, cc, -cc.box.center().x, core_box.top + CC_GAP - cc.box.bottom)
    cc_box = db.DBox(xcc.x + cc.box.left, xcc.y + cc.box.bottom, xcc.x + cc.box.right, xcc.y + cc.box.top)

    # The divider is mirrored so that its VX stub faces the trunk.
    _, vx_local, _ = bias.port("VX")
    xbias = Placed(top, bias, 14.0 + vx_local, core_box.top + BIAS_GAP - bias.box.bottom, mirror_x=True)
    bias_bottom = xbias.y + bias.box.bottom

    # edges
    supply_x = core_box.right + SUPPLY_GAP
    right = supply_x + SUPPLY
    top_edge = cc_box.top + 6.0

    # -------------------------------------------------------------------------
    # PH1..PH4
    # -------------------------------------------------------------------------
    # The phases climb the middle of the core to rows along its axis, from
    # which each drops to its driver's input on Metal3. The core's four paths
    # are mirror images, so turning it by 180 degrees moves only its labels.
    # Turned, the two drivers below the axis take the phases of the lower
    # tracks, which stay on their side, and the two above take those of the
    # upper tracks, which cross over in rows above the phase generator, so the
    # four runs come out nearly equal. A lower track's phase runs on Metal5
    # beside the phase generator's middle and turns in below the hold
    # resistors. An upper track's phase climbs on Metal5 under the VDD column,
    # passes below the divider's VDD line on Metal2 and crosses the axis on
    # Metal3. Parallel runs of two phases on one metal stay more than the
    # extraction's 8 um coupling halo apart, except near the axis. The
    # shorter runs start lower on their track until all four are equal.
    fixed = {metal: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged() for metal in METALS}
    phase_top = y_phase + phase.box.top
    plans = {}
    for net in ("PH1", "PH2", "PH3", "PH4"):
        _, xs, ys = xphase.port(net, "Metal3")
        track = xphase.extent("Metal3", xs, ys, "y")
        _, xd, yd = xcore.port(net, "Metal1")
        side = 1.0 if xd > 0 else -1.0
        far = yd > 0
        if far == (xs * xd > 0):
            raise RuntimeError(f"{net}: its track at x = {xs:.2f} does not suit its driver at ({xd:.2f}, {yd:.2f})")
        plans[net] = {"x": xs, "track": (track[0] + WIRE / 2, track[1] - WIRE / 2), "end": (xd, yd),
                      "side": side, "far": far}
    crossing = sorted(net for net, plan in plans.items() if plan["far"])
    if len(crossing) != 2:
        raise RuntimeError(f"{len(crossing)} drivers above the core's axis")

    def points(net, ys):
        plan = plans[net]
        (xd, yd), side, xs = plan["end"], plan["side"], plan["x"]
        if plan["far"]:
            row = phase_top + FAR_ROWS[crossing.index(net)]
            x = side * FAR_X
            line = [low_high for low_high in xcore.pieces("Metal3", x, 0.0, "y") if low_high[1] < 0]
            if not line:
                raise RuntimeError(f"{net}: no divider line at x = {x:.2f}")
            low, high = max(line)
            return ([(xs, ys), (xs, row), (x, row), (x, low - HOP[0]), (x, high + HOP[1]), (x, AXIS_ROW),
                     (xd, AXIS_ROW), (xd, yd)],
                    ["Metal5", "Metal4", "Metal5", "Metal2", "Metal3", "Metal4", "Metal3"])
        return ([(xs, ys), (side * NEAR_COLUMN, ys), (side * NEAR_COLUMN, -NEAR_TURN), (side * NEAR_X, -NEAR_TURN),
                 (side * NEAR_X, -AXIS_ROW), (xd, -AXIS_ROW), (xd, yd)],
                ["Metal4", "Metal5", "Metal5", "Metal4", "Metal4", "Metal3"])

    def run_length(net, ys):
        path = points(net, ys)[0]
        return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(path, path[1:]))

    longest = max(run_length(net, plan["track"][1]) for net, plan in plans.items())
    lengths = {}
    for net, plan in plans.items():
        low, high = plan["track"]
        ys = high - (longest - run_length(net, high))
        if ys < low:
            raise RuntimeError(f"{net}: its track is {low - ys:.2f} um too short to even the runs")
        path, metals = points(net, ys)
        xs = plan["x"]
        vias(top, "Via3", xs - 0.15, ys - WIRE / 2, xs + 0.15, ys + WIRE / 2)
        if metals[0] != "Metal4":
            joint(top, net, "Metal4", metals[0], xs, ys, PAD / 2)
        lengths[net] = route(top, net, path, metals)
        xd, yd = plan["end"]
        vias(top, "Via2", xd - WIRE / 2, yd - WIRE / 2, xd + WIRE / 2, yd + WIRE / 2)
    if max(lengths.values()) - min(lengths.values()) > 0.01:
        raise RuntimeError(f"PH runs differ: {lengths}")

    # no PH wire comes nearer than the metal spacing to a leaf or another phase
    spacing = nm(0.21)
    regions = {}
    for net in plans:
        for metal, x1, y1, x2, y2 in drawn[net]:
            regions.setdefault((net, metal), db.Region()).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    for (net, metal), region in regions.items():
        grown = region.merged().sized(spacing)
        others = [fixed[metal]] + [other for (name, layer), other in regions.items() if layer == metal and name != net]
        for other in others:
            clash = grown & other
            if not clash.is_empty():
                box = clash.bbox()
                raise RuntimeError(f"{net} on {metal} comes too near other metal at "
                                   f"({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f})")
    phase_bottom = y_phase + phase.box.bottom

    # -------------------------------------------------------------------------
    # CLK2P and CLK2N
    # -------------------------------------------------------------------------
    # Each clock drops from its jumper to the bottom edge on Metal5, which the
    # phase generator leaves free.
    bottom = phase_bottom - 8.0
    for net, offset in (("CLK2P", -4.25), ("CLK2N", 4.25)):
        _, x, y = xphase.port(net, "Metal4")
        x += offset
        wire(top, net, "Metal4", x - 0.5, y - 0.15, x + 0.5, y + 0.15)
        vias(top, "Via4", x - 0.5, y - 0.15, x + 0.5, y + 0.15)
        wire(top, net, "Metal5", x - 0.5, bottom, x + 0.5, y + 0.15)
        pins[net] = ("Metal5", x - 0.5, bottom, x + 0.5, bottom + EDGE_PIN)

    # -------------------------------------------------------------------------
    # Supplies
    # -------------------------------------------------------------------------
    # A column on each side carries VDD on Metal5 and VSS on TopMetal1 from the
    # bottom edge. The core takes VDD from its Metal5 line along y = 0, and VSS
    # from its TopMetal1 line and its top and bottom buses.
    column_top = core_box.top + 4.0
    for sign in (-1, 1):
        x1, x2 = sorted((sign * supply_x, sign * right))
        rect(top, "Metal5", x1, bottom, x2, column_top)
        rect(top, "TopMetal1", x1, bottom, x2, column_top)

        _, xv, yv = xcore.port("VDD", "Metal5")
        span = xcore.extent("Metal5", xv, yv, "y")
        reach = xcore.extent("Metal5", xv, yv, "x")
        inner = reach[1] if sign > 0 else reach[0]
        rect(top, "Metal5", inner, span[0], sign * right, span[1])

        rect(top, "TopMetal1", sign * core_box.right, -4.0, sign * right, 4.0)
        bus = xcore.extent("TopMetal1", sign * (core_box.right - 1.0), core_box.top - 1.0, "y")
        rect(top, "TopMetal1", sign * core_box.right, bus[1] - 20.0, sign * right, bus[1])
        rect(top, "TopMetal1", sign * core_box.right, -bus[1], sign * right, -bus[1] + 20.0)

        # phase generator rails: VDD on Metal5, VSS on TopMetal1
        _, xj, yj = xphase.port("VDD", "Metal4")
        jump = phase.extent("Metal4", xj - xphase.x, yj - xphase.y, "x")
        rail = jump[1] - 0.75 if sign > 0 else jump[0] + 0.75
        rail = xphase.x + rail
        # the rails leave from the ends of the 0.3 um jumpers, one pitch apart
        y = yj
        stack(top, "Metal4", "Metal5", rail - 0.75, y - 0.15, rail + 0.75, y + 0.15)
        rect(top, "Metal5", rail, y - 0.15, sign * right, y + 0.15)

        _, xj, yj = xphase.port("VSS", "Metal4")
        jump = phase.extent("Metal4", xj - xphase.x, yj - xphase.y, "x")
        rail = xphase.x + (jump[1] - 0.75 if sign > 0 else jump[0] + 0.75)
        y = yj
        stack(top, "Metal4", "Metal5", rail - 0.75, y - 0.15, rail + 0.75, y + 0.15)
        rect(top, "Metal5", rail - 0.75, y - 1.5, rail + 0.75, y + 1.5)
        vias(top, "TopVia1", rail - 0.75, y - 1.5, rail + 0.75, y + 1.5)
        rect(top, "TopMetal1", rail - sign * 0.75, y - 1.5, sign * right, y + 1.5)

    pins["VDD"] = [("Metal5", x1, bottom, x1 + SUPPLY, bottom + SUPPLY) for x1 in (-right, supply_x)]
    pins["VSS"] = [("TopMetal1", x1, bottom, x1 + SUPPLY, bottom + SUPPLY) for x1 in (-right, supply_x)]

    # divider supplies: VSS down to the core's top bus, VDD along Metal5 to the right column
    _, xt, _ = xbias.port("VSS", "Metal1")
    tap = bias.extent("Metal1", bias.port("VSS")[1], bias.port("VSS")[2], "y")
    y_tap = xbias.y + tap[0]
    box = (xt - 5.0, core_box.top + 1.0, xt + 5.0, y_tap + 0.2)
    stack(top, "Metal1", "TopMetal1", *box)
    rect(top, "TopMetal1", box[0], core_box.top - 6.0, box[2], box[1] + 2.0)

    _, xv, yv = xbias.port("VDD", "Metal2")
    y_strap = core_box.top + 2.0
    rect(top, "Metal2", xv - 0.5, y_strap - 1.0, xv + 0.5, yv)
    stack(top, "Metal2", "Metal5", xv - 1.0, y_strap - 1.0, xv + 1.0, y_strap + 1.0)
    rect(top, "Metal5", xv - 1.0, y_strap - 1.0, right, y_strap + 1.0)

    # -------------------------------------------------------------------------
    # VX and RFIN
    # -------------------------------------------------------------------------
    # VX leaves Cc's bottom plate through a Metal5 tab below it, rises to
    # TopMetal2 and runs down the core's free axis to the centre of the star.
    _, xh, yh = xcore.port("VX", "TopMetal2")
    tab = (-2 * TRUNK, cc_box.bottom - 12.0, 2 * TRUNK, cc_box.bottom + 1.0)
    wire(top, "VX", "Metal5", *tab)
    low = (tab[0], tab[1], tab[2], tab[1] + 6.0)
    wire(top, "VX", "TopMetal1", *low)
    wire(top, "VX", "TopMetal2", *low)
    vias(top, "TopVia1", *low)
    vias(top, "TopVia2", *low)
    wire(top, "VX", "TopMetal2", xh - TRUNK, yh, xh + TRUNK, low[3])

    # divider tap onto the trunk
    _, xb, yb = xbias.port("VX", "Metal2")
    y_vx = bias_bottom - 1.5
    wire(top, "VX", "Metal2", xb - 0.5, y_vx - 1.0, xb + 0.5, yb)
    joint(top, "VX", "Metal2", "TopMetal2", xh + TRUNK + 4.0, y_vx, 1.0)
    wire(top, "VX", "Metal2", xh + TRUNK + 3.0, y_vx - 1.0, xb + 0.5, y_vx + 1.0)
    wire(top, "VX", "TopMetal2", xh, y_vx - 1.0, xh + TRUNK + 5.0, y_vx + 1.0)

    # VX pin at the left edge, above the divider
    y_pin = xbias.y + bias.box.top + 4.0
    wire(top, "VX", "TopMetal2", -right, y_pin - 2.0, xh, y_pin + 2.0)
    pins["VX"] = ("TopMetal2", -right, y_pin - 2.0, -right + EDGE_PIN, y_pin + 2.0)

    # RFIN from the middle column of Cc's top plate grid to the top edge
    _, _, y_rfin = cc.port("RFIN", "TopMetal2")
    columns = cc.pieces("TopMetal2", 0, y_rfin + 28.7, "x")
    low, high = min(columns, key=lambda span: abs(xcc.x + (span[0] + span[1]) / 2))
    reach = cc.extent("TopMetal2", (low + high) / 2, y_rfin, "y")
    x1, x2 = xcc.x + low, xcc.x + high
    wire(top, "RFIN", "TopMetal2", x1, xcc.y + reach[1] - 10.0, x2, top_edge)
    xm, width = (x1 + x2) / 2, x2 - x1
    pins["RFIN"] = ("TopMetal2", xm - width / 2, top_edge - EDGE_PIN, xm + width / 2, top_edge)

    # -------------------------------------------------------------------------
    # TRIM0..TRIM3
    # -------------------------------------------------------------------------
    # The core stacks the four TRIM lines on Metal1 to Metal4 along x = 0. Each
    # rises on its own metal to its row and turns to the left edge.
    for bit in range(4):
        metal = METALS[bit]
        _, x, y = xcore.port(f"TRIM{bit}", metal)
        span = xcore.extent(metal, x, y, "x")
        reach = xcore.extent(metal, x, y, "y")
        row = core_box.top + 2.5 + bit * TRIM_PITCH
        wire(top, f"TRIM{bit}", metal, span[0], reach[1] - 1.0, span[1], row + 0.5)
        wire(top, f"TRIM{bit}", metal, -right, row - 0.5, span[1], row + 0.5)
        pins[f"TRIM{bit}"] = (metal, -right, row - 0.5, -right + EDGE_PIN, row + 0.5)

    # -------------------------------------------------------------------------
    # Inner nets
    # -------------------------------------------------------------------------
    # The four paths are alike, so the layout's PH, LO and bank nets are
    # labelled in the top cell with their schematic names, for the benches'
    # probes and initial conditions.
    inner = []
    for k in range(1, 5):
        inner.append(xcore.port(f"PH{k}", "Metal1") + (f"PH{k}",))
        inner.append(xcore.port(f"LO{k}", "Metal3") + (INNER.format(block="xcore", net=f"lo{k}"),))
        inner.append(xcore.port(f"BANK{k}", "TopMetal2") + (INNER.format(block="xcore", net=f"bank{k}"),))
    for net in ("I", "IB", "Q", "QB"):
        inner.append(xphase.port(net, "Metal4") + (INNER.format(block="xphase", net=net.lower()),))

    # -------------------------------------------------------------------------
    # Pins, origin at the lower left corner
    # -------------------------------------------------------------------------
    frame = db.DBox(-right, bottom, right, top_edge)
    shift = db.Trans(db.Vector(-nm(frame.left), -nm(frame.bottom)))
    top.transform(shift)
    moved = {}
    for net, shapes in pins.items():
        shapes = shapes if isinstance(shapes, list) else [shapes]
        moved[net] = [(metal, x1 - frame.left, y1 - frame.bottom, x2 - frame.left, y2 - frame.bottom)
                      for metal, x1, y1, x2, y2 in shapes]
        metal, x1, y1, x2, y2 = moved[net][0]
        label(top, metal, net, (x1 + x2) / 2, (y1 + y2) / 2)
    for metal, x, y, name in inner:
        label(top, metal, name, x - frame.left, y - frame.bottom)

    # only the macro and its leaves are written
    for cell in [cell for cell in layout.each_cell() if cell.is_top() and cell.name != TOP]:
        layout.delete_cell_rec(cell.cell_index())
    os.makedirs(GDS_DIR, exist_ok=True)
    layout.write(GDS)
    return top, frame, moved, lengths


# -----------------------------------------------------------------------------
# Wire loads
# -----------------------------------------------------------------------------
# Capacitance to substrate from the area and perimeter of each top wire, with
# the nominal per-area and fringe values of Magic's extraction rules. A wire
# over a leaf sees that leaf's metal below it, which this leaves out.

MAGIC_METALS = {"Metal1": "allm1", "Metal2": "allm2", "Metal3": "allm3", "Metal4": "allm4",
                "Metal5": "allm5", "TopMetal1": "allm6", "TopMetal2": "allm7"}


def read_caps(path=EXTRACT_TECH):
    caps, nominal = {}, False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["variants"]:
                nominal = words[1:] == ["()"]
            elif nominal and len(words) == 4 and words[0] in ("defaultareacap", "defaultperimeter"):
                caps.setdefault(words[1], {})[words[0]] = float(words[3])
    missing = [name for name in MAGIC_METALS.values() if len(caps.get(name, {})) != 2]
    if missing:
        raise ValueError(f"{path}: no nominal area or perimeter value for {', '.join(missing)}")
    return caps


def plate(cc_cell, caps=None):
    """Capacitance of Cc's bottom plate (VX) to substrate, in fF."""
    caps = caps or read_caps()
    region = db.Region(cc_cell.begin_shapes_rec(layout.layer(*LAYERS["Metal5"]))).merged()
    value = caps[MAGIC_METALS["Metal5"]]
    return (region.area() * layout.dbu ** 2 * value["defaultareacap"]
            + region.perimeter() * layout.dbu * value["defaultperimeter"]) * 1e-3


def loads():
    caps = read_caps()
    result = {}
    for net, boxes in drawn.items():
        total = 0.0
        for metal in METALS:
            region = db.Region()
            for layer, x1, y1, x2, y2 in boxes:
                if layer == metal:
                    region.insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
            region.merge()
            if region.is_empty():
                continue
            value = caps[MAGIC_METALS[metal]]
            area = region.area() * layout.dbu ** 2
            perimeter = region.perimeter() * layout.dbu
            total += area * value["defaultareacap"] + perimeter * value["defaultperimeter"]
        result[net] = total * 1e-3
    return result


# -----------------------------------------------------------------------------
# LEF abstract
# -----------------------------------------------------------------------------

DIRECTIONS = {"RFIN": "INPUT", "VX": "OUTPUT", "CLK2P": "INPUT", "CLK2N": "INPUT",
              "TRIM0": "INPUT", "TRIM1": "INPUT", "TRIM2": "INPUT", "TRIM3": "INPUT",
              "VDD": "INOUT", "VSS": "INOUT"}


def subckt_ports(path=BUSNIP, name=TOP):
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
                return words[2:]
    raise ValueError(f"{path}: no subcircuit {name}")


def write_lef(top, frame, pins, path=LEF):
    width, height = frame.width(), frame.height()
    used = [metal for metal in METALS if not db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal]))).is_empty()]
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {TOP}", "  CLASS BLOCK ;", f"  FOREIGN {TOP} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for net in subckt_ports():
        if net not in pins:
            raise RuntimeError(f"port {net} of .subckt {TOP} has no pin")
        use = "POWER" if net == "VDD" else "GROUND" if net == "VSS" else "SIGNAL"
        lines += [f"  PIN {net}", f"    DIRECTION {DIRECTIONS[net]} ;", f"    USE {use} ;"]
        for metal, x1, y1, x2, y2 in pins[net]:
            lines += ["    PORT", f"      LAYER {metal} ;", f"        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;", "    END"]
        lines.append(f"  END {net}")

    # everything else is obstruction, cut back from the pins on their metal
    lines.append("  OBS")
    for metal in used:
        region = db.Region(db.Box(0, 0, nm(width), nm(height)))
        for shapes in pins.values():
            for layer, x1, y1, x2, y2 in shapes:
                if layer == metal:
                    region -= db.Region(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        lines.append(f"    LAYER {metal} ;")
        for polygon in region.merged().each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                box = piece.bbox()
                lines.append(f"      RECT {box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} "
                             f"{box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f} ;")
    lines += ["  END", f"END {TOP}", "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    top, frame, pins, lengths = build()
    write_lef(top, frame, pins)
    print(f"wrote {GDS} and {LEF}: {frame.width():.1f} x {frame.height():.1f} um, "
          f"area_um2 = {frame.width() * frame.height():.0f}")
    print("* PH run lengths " + ", ".join(f"{net} {value:.2f} um" for net, value in sorted(lengths.items())))
    for net, farad in sorted(loads().items()):
        if net in ("VX", "RFIN", "PH1", "PH2", "PH3", "PH4"):
            print(f"{net.lower()}_wire_ff = {farad:.1f}")
    print(f"* Cc's bottom plate adds {plate(layout.cell('busnip_cc')):.0f} fF from VX to substrate, "
          "which only the extracted macro holds")
