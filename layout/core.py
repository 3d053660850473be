# -----------------------------------------------------------------------------
# core.py : drawn BUSNIP core, four mirrored paths
# -----------------------------------------------------------------------------

import atexit
import json
import math
import os
import re
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT_TECH = os.path.join(KIT, "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = KLAYOUT_TECH
sys.path[0:0] = [os.path.join(KLAYOUT_TECH, "python"),
                 os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes each preprocessed module to one fixed name
# in the temporary folder and deletes it after loading, so two scripts that
# start together remove each other's file. Each script takes a folder of its
# own.
tempfile.tempdir = tempfile.mkdtemp(prefix="busnip-pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import pya  # noqa: E402,F401  the kit's PCell library needs it loaded first
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

GDS = os.path.join(ROOT, "build", "gds", "busnip_core.gds")
PATHS = os.path.join(ROOT, "build", "gds", "busnip_core.paths.json")
LODRV = os.path.join(ROOT, "ip", "lodrv.spice")
SWITCH = os.path.join(ROOT, "ip", "switch.spice")

# -----------------------------------------------------------------------------
# Layers and via rules
# -----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0),
}
LABEL_PURPOSE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# via name:   size   space  margin inside the overlap of both metals
VIA_RULES = {
    "Cont":    (0.16, 0.20, 0.07),
    "Via1":    (0.19, 0.29, 0.05),
    "Via2":    (0.19, 0.29, 0.05),
    "Via3":    (0.19, 0.29, 0.05),
    "Via4":    (0.19, 0.29, 0.05),
    "TopVia1": (0.42, 0.42, 0.42),
    "TopVia2": (0.90, 1.06, 0.50),
}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
INDEX = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def nm(value):
    """um to database units, on the kit's 5 nm drawing grid."""
    return int(round(value * 200)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(INDEX[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(cell, metal, text, x, y):
    number = LAYERS[metal][0]
    cell.shapes(layout.layer(number, LABEL_PURPOSE)).insert(db.Text(text, nm(x), nm(y)))


def vias(cell, via, x1, y1, x2, y2, side=None):
    """Fill a box with as many vias as the rules allow, centred. Returns the count.

    side narrows the margin across x to the rule's side enclosure, which holds
    where both metals run on past the box in y."""
    size, space, margin = VIA_RULES[via]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    margin_x = margin if side is None else side
    columns = int(math.floor((x2 - x1 - 2 * margin_x + space) / (size + space) + 1e-9))
    rows = int(math.floor((y2 - y1 - 2 * margin + space) / (size + space) + 1e-9))
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {via} in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    pitch = size + space
    x0 = (x1 + x2) / 2 - (columns * pitch - space) / 2
    y0 = (y1 + y2) / 2 - (rows * pitch - space) / 2
    # snap to the 5 nm grid
    x0 = round(x0 / 0.005) * 0.005
    y0 = round(y0 / 0.005) * 0.005
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * pitch
            y = y0 + j * pitch
            rect(cell, via, x, y, x + size, y + size)
    return columns * rows


def stack(cell, bottom, top, x1, y1, x2, y2):
    """Metals from bottom to top over one box, with a via array at every level."""
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        rect(cell, metal, x1, y1, x2, y2)
    return {VIAS[level]: vias(cell, VIAS[level], x1, y1, x2, y2) for level in range(first, last)}


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def place(parent, child, x=0.0, y=0.0, rotation=0, mirror=False):
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, mirror, nm(x), nm(y))))


# -----------------------------------------------------------------------------
# Strapped transistor
# -----------------------------------------------------------------------------
# Local frame: active from y = 0 to the finger width, fingers vertical. The gate
# bar and the drain bar lie below, the source bar above. Every strip carries
# Metal1 and Metal2 with a column of Via1, so both bars are on Metal2.

GATE_STRAP = (-0.85, -0.35)
DRAIN_GAP = 1.1
SOURCE_GAP = 0.4


class Mos:
    def __init__(self, name, kind, w, l, ng, drain_bar=1.0, source_bar=2.0, tie=False, gate_reach=1.5):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.cell = layout.create_cell(name)
        device = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        place(self.cell, device)
        # the PCell puts each finger on the grid, so its drawn width is used
        active = db.Region(device.shapes(INDEX["Activ"])).merged().bbox()
        self.finger = active.height() / 1000.0

        metal1 = db.Region(device.shapes(INDEX["Metal1"])).merged()
        strips = sorted({(box.left, box.right) for box in (poly.bbox() for poly in metal1.each())})
        poly = sorted({(box.left, box.right) for box in (p.bbox() for p in db.Region(device.shapes(INDEX["GatPoly"])).merged().each())})
        if len(strips) != ng + 1 or len(poly) != ng:
            raise RuntimeError(f"{name}: {len(strips)} strips and {len(poly)} gates for ng = {ng}")
        self.strips = [((a + b) / 2000.0) for a, b in strips]
        self.x1 = min(a for a, _ in strips) / 1000.0 - 0.07
        self.x2 = max(b for _, b in strips) / 1000.0 + 0.07
        finger = self.finger
        self.drain = (-DRAIN_GAP - drain_bar, -DRAIN_GAP)
        self.source = (finger + SOURCE_GAP, finger + SOURCE_GAP + source_bar)
        self.gate = GATE_STRAP

        # gate bar
        for a, b in poly:
            rect(self.cell, "GatPoly", a / 1000.0, -0.9, b / 1000.0, -0.18)
        rect(self.cell, "GatPoly", poly[0][0] / 1000.0, -0.9, poly[-1][1] / 1000.0, -0.3)
        vias(self.cell, "Cont", poly[0][0] / 1000.0, -0.9, poly[-1][1] / 1000.0, -0.3)
        self.gate_x = (self.x1 - gate_reach, self.x2 + gate_reach)
        rect(self.cell, "Metal1", self.gate_x[0], GATE_STRAP[0], self.gate_x[1], GATE_STRAP[1])

        # strips
        self.via1_per_strip = None
        for index, x in enumerate(self.strips):
            rect(self.cell, "Metal1", x - 0.105, 0, x + 0.105, finger)
            count = vias(self.cell, "Via1", x - 0.105, 0, x + 0.105, finger, side=0.01)
            self.via1_per_strip = count
            if index % 2:
                rect(self.cell, "Metal2", x - 0.1, self.drain[1], x + 0.1, finger)
            else:
                rect(self.cell, "Metal2", x - 0.1, 0, x + 0.1, self.source[0])
        contacts = db.Region(device.shapes(INDEX["Cont"]))
        self.cont_per_strip = contacts.count() // (ng + 1)

        rect(self.cell, "Metal2", self.x1, self.drain[0], self.x2, self.drain[1])
        rect(self.cell, "Metal2", self.x1, self.source[0], self.x2, self.source[1])

        # substrate or well tie under the source bar
        if tie:
            top = finger + SOURCE_GAP + source_bar
            ya, yb = finger + 0.7, min(finger + 1.7, top - 0.2)
            xa, xb = self.x1 + 0.2, self.x2 - 0.2
            rect(self.cell, "Activ", xa, ya, xb, yb)
            if kind == "nmos":
                rect(self.cell, "pSD", xa - 0.1, ya - 0.1, xb + 0.1, yb + 0.1)
            vias(self.cell, "Cont", xa, ya, xb, yb)
            rect(self.cell, "Metal1", xa + 0.02, ya + 0.02, xb - 0.02, yb - 0.02)
            vias(self.cell, "Via1", xa + 0.02, ya + 0.02, xb - 0.02, yb - 0.02)
        if kind == "pmos":
            rect(self.cell, "NWell", self.x1 - 0.6, -0.6, self.x2 + 0.6,
                 finger + SOURCE_GAP + source_bar + 0.4)

        self.strip_count = {"source": (ng + 2) // 2, "drain": (ng + 1) // 2}


# -----------------------------------------------------------------------------
# Device sizes from the schematics
# -----------------------------------------------------------------------------
# The switch and the driver chain are drawn with the sizes of ip/switch.spice
# and ip/lodrv.spice. The chain is traced from IN to OUT through the drains,
# so a change of stage count or size is drawn as it stands.

DEVICE_LINE = re.compile(r"^\s*(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)\b(.*)$", re.I)


def micron(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u?)", text.strip().lower())
    if not match:
        raise ValueError(f"size {text!r} is not in um")
    return float(match.group(1)) * (1 if match.group(2) else 1e6)


def subckt_lines(path, subckt):
    """The element lines of one subcircuit, comments and inline $ notes cut."""
    lines, inside, found = [], False, False
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].strip()
            if re.match(rf"^\.subckt\s+{subckt}\b", line, re.I):
                inside = found = True
            elif re.match(r"^\.ends", line, re.I):
                inside = False
            elif inside and line and not line.startswith("*"):
                lines.append(line)
    if not found:
        raise ValueError(f"{path}: no subcircuit {subckt}")
    return lines


def parameters(text):
    return dict(re.findall(r"(\w+)\s*=\s*(\S+)", text.lower()))


def read_devices(path, subckt):
    devices = []
    for line in subckt_lines(path, subckt):
        match = DEVICE_LINE.match(line)
        if not match:
            raise ValueError(f"{path}: cannot read {line!r}")
        params = parameters(match.group(7))
        if "w" not in params or "l" not in params:
            raise ValueError(f"{path}: {match.group(1)} has no w or no l")
        if float(params.get("m", "1")) != 1:
            raise ValueError(f"{path}: {match.group(1)} has m = {params['m']}, which is not drawn")
        devices.append({"name": match.group(1), "d": match.group(2).upper(), "g": match.group(3).upper(),
                        "s": match.group(4).upper(), "kind": "pmos" if "pmos" in match.group(6).lower() else "nmos",
                        "w": micron(params["w"]), "l": micron(params["l"]), "ng": int(params.get("ng", "1"))})
    return devices


def read_switch(path=SWITCH):
    devices = read_devices(path, "busnip_switch")
    if len(devices) != 1:
        raise ValueError(f"{path}: busnip_switch holds {len(devices)} transistors, one is drawn")
    device = devices[0]
    if device["kind"] != "nmos" or device["g"] != "G" or {device["d"], device["s"]} != {"A", "B"}:
        raise ValueError(f"{path}: {device['name']} is not an NMOS from A to B with its gate on G")
    return device


def read_driver(path=LODRV):
    devices = read_devices(path, "busnip_lodrv")
    stages, net = [], "IN"
    for _ in range(len(devices)):
        pair = [device for device in devices if device["g"] == net]
        kinds = sorted(device["kind"] for device in pair)
        if kinds != ["nmos", "pmos"] or pair[0]["d"] != pair[1]["d"]:
            raise ValueError(f"{path}: net {net} does not drive one inverter")
        stage = {device["kind"]: device for device in pair}
        if stage["nmos"]["s"] != "VSS" or stage["pmos"]["s"] != "VDD":
            raise ValueError(f"{path}: inverter on {net} is not tied to VDD and VSS")
        stages.append(stage)
        net = pair[0]["d"]
        if net == "OUT":
            break
    if net != "OUT" or len(stages) * 2 != len(devices):
        raise ValueError(f"{path}: the chain from IN does not reach OUT through every device")
    return stages


# -----------------------------------------------------------------------------
# Floorplan of path 1 (quadrant x > 0, y > 0), in um
# -----------------------------------------------------------------------------

PITCH = 27.0                 # cmim unit pitch
UNIT = 24.6                  # cmim side, 0.914 pF
ARRAY_X, ARRAY_Y = 44.0, 26.0
SWITCH_X, SWITCH_Y = 8.0, 16.0
HUB = 14.9
DRIVER_X = 37.0
P_TOP, N_BOTTOM = 9.8, 16.2  # common active edges of the driver rows
MID = 13.0                   # gap between the driver rails
RAIL_X = DRIVER_X + 1.4      # left end of the drivers' supply rails on Metal2
VDD_RAIL = (P_TOP + SOURCE_GAP, P_TOP + SOURCE_GAP + 2.0)        # the PMOS source bars
VSS_RAIL = (N_BOTTOM - SOURCE_GAP - 2.0, N_BOTTOM - SOURCE_GAP)  # the NMOS source bars, mirrored
VSS_LINE = 4.0               # half width of the VSS line on TopMetal1 along y = 0
VDD_LINE = 1.5               # half width of the VDD line on Metal5 along y = 0
TRIM_LINE = 0.5              # half width of the TRIM lines along x = 0
BUS_X = 259.2                # VSS bus on TopMetal1 beside each bank
BUS_W = 20.0

FIXED = {(c, r) for c in (4, 5, 6) for r in range(1, 7)}
GROUPS = {
    "P3": {(1, 1), (1, 2), (1, 3), (1, 4), (1, 5), (2, 1), (2, 2), (2, 3)},
    "P2": {(2, 4), (2, 5), (3, 4), (3, 5)},
    "P1": {(3, 2), (3, 3)},
    "P0": {(3, 1)},
}
OPEN_SLOT = (0, 1)           # left open where the bank feed crosses the ring

# Ring dummies are 6 um MIM strips on the side that faces the array, so
# every outer active unit still sees a plate edge 2.4 um away, as the inner
# ones do. Whole squares put the macro over the kit's recommended total MIM
# area (MIM.gR). Each ring slot keeps its whole Metal5, because column 7
# carries the fixed units' VSS return to the bus.
RING_STRIP = 6.0


def unit_origin(c, r):
    return ARRAY_X + c * PITCH, ARRAY_Y + r * PITCH


def unit_centre(c, r):
    x, y = unit_origin(c, r)
    return x + UNIT / 2, y + UNIT / 2


def bottom_net(c, r):
    if (c, r) in FIXED:
        return "VSS"
    for group, units in GROUPS.items():
        if (c, r) in units:
            return group
    return "VSS"


def is_active(c, r):
    return (c, r) in FIXED or any((c, r) in units for units in GROUPS.values())


def in_array(c, r):
    return 0 <= c <= 7 and 0 <= r <= 7 and (c, r) != OPEN_SLOT


def in_ring(c, r):
    return in_array(c, r) and (c in (0, 7) or r in (0, 7))


def plate_box(c, r):
    """MIM of the unit in slot (c, r): a full square, or a ring dummy's strip."""
    x1, y1 = unit_origin(c, r)
    x2, y2 = x1 + UNIT, y1 + UNIT
    if c == 0:
        x1 = x2 - RING_STRIP
    if c == 7:
        x2 = x1 + RING_STRIP
    if r == 0:
        y1 = y2 - RING_STRIP
    if r == 7:
        y2 = y1 + RING_STRIP
    return x1, y1, x2, y2


# -----------------------------------------------------------------------------
# Path cell
# -----------------------------------------------------------------------------

def draw_switch(cell, record):
    size = read_switch()
    switch = Mos("busnip_switch", "nmos", size["w"], size["l"], size["ng"], drain_bar=8.0, source_bar=8.0)
    dx = SWITCH_X - switch.x1
    place(cell, switch.cell, dx, SWITCH_Y)
    x1, x2 = SWITCH_X, switch.x2 + dx
    drain = (SWITCH_Y + switch.drain[0], SWITCH_Y + switch.drain[1])
    source = (SWITCH_Y + switch.source[0], SWITCH_Y + switch.source[1])

    draw_switch_tie(cell, switch)

    # VX arm and hub
    rect(cell, "TopMetal2", 0, 0, HUB, HUB)
    rect(cell, "TopMetal2", 0, drain[0], x2, drain[1])
    drain_vias = stack(cell, "Metal2", "TopMetal2", x1, drain[0], x2, drain[1])

    # bank feed
    source_vias = stack(cell, "Metal2", "TopMetal2", x1, source[0], x2, source[1])
    feed_x, feed_y = unit_centre(1, 1)
    rect(cell, "TopMetal2", x1, source[0], x2, feed_y + 10)
    rect(cell, "TopMetal2", x1, feed_y - 10, feed_x, feed_y + 10)

    record["switch"] = {
        "box": [x1, SWITCH_Y, x2, SWITCH_Y + switch.finger],
        "finger": switch.finger, "strips": [x + dx for x in switch.strips],
        "strip_count": switch.strip_count, "via1_per_strip": switch.via1_per_strip,
        "cont_per_strip": switch.cont_per_strip,
        "drain_bar": [x1, drain[0], x2, drain[1]], "source_bar": [x1, source[0], x2, source[1]],
        "drain_vias": drain_vias, "source_vias": source_vias,
        "arm": [0, drain[0], x2, drain[1]], "hub": HUB,
        "feed": [[x1, source[0], x2, feed_y + 10], [x1, feed_y - 10, feed_x, feed_y + 10]],
    }
    return switch.gate_x[1] + dx


def draw_switch_tie(cell, switch):
    """Substrate tie beside the switch's inner end, joined to the drivers' VSS rail.

    The switch has no tie of its own, since its source bar is the bank
    node. The drivers' ties reach its outer half, and this one its inner
    half, within the kit's 20 um from N+ active to a tie (LU.b). Its Metal1
    runs under the source bar, past the switch's strip ends, and drops
    beside the gate strap's end to the VSS rail, which reaches left on
    Metal2 to meet it. The macro's PH wires near the axis stay clear."""
    xa, xb = SWITCH_X - 2.8, SWITCH_X - 1.8             # 1 um of p+ active, 1.8 um off the channel
    ya, yb = SWITCH_Y, SWITCH_Y + switch.finger          # as long as the finger
    rect(cell, "Activ", xa, ya, xb, yb)
    rect(cell, "pSD", xa - 0.1, ya - 0.1, xb + 0.1, yb + 0.1)
    vias(cell, "Cont", xa, ya, xb, yb)
    run = (yb + 0.8, yb + 1.6)                          # 0.8 um above the strip ends
    drop = (DRIVER_X - 1.2, DRIVER_X - 0.4)             # between the gate strap's end and the drivers
    rect(cell, "Metal1", xa, ya, xb, run[1])
    rect(cell, "Metal1", xa, run[0], drop[1], run[1])
    joint = (VSS_RAIL[0], VSS_RAIL[0] + 0.8)            # below the gate's Metal3 run into the switch
    rect(cell, "Metal1", drop[0], joint[0], drop[1], run[1])
    rect(cell, "Metal2", drop[0], joint[0], RAIL_X, joint[1])
    vias(cell, "Via1", drop[0], joint[0], drop[1], joint[1])


def draw_drivers(cell, gate_end, record):
    stages = read_driver()
    x = DRIVER_X
    jumper = None
    for number, stage in enumerate(reversed(stages)):
        name = f"busnip_lodrv_{len(stages) - number}"
        nmos = Mos(name + "_n", "nmos", stage["nmos"]["w"], stage["nmos"]["l"], stage["nmos"]["ng"], tie=True)
        pmos = Mos(name + "_p", "pmos", stage["pmos"]["w"], stage["pmos"]["l"], stage["pmos"]["ng"], tie=True)
        left = x + 1.4
        place(cell, pmos.cell, left - pmos.x1, P_TOP - pmos.finger)
        place(cell, nmos.cell, left - nmos.x1, N_BOTTOM + nmos.finger, mirror=True)
        p_drain = (P_TOP - pmos.finger + pmos.drain[0], P_TOP - pmos.finger + pmos.drain[1])
        n_drain = (N_BOTTOM + nmos.finger - nmos.drain[1], N_BOTTOM + nmos.finger - nmos.drain[0])
        p_gate = (P_TOP - pmos.finger + GATE_STRAP[0], P_TOP - pmos.finger + GATE_STRAP[1])
        n_gate = (N_BOTTOM + nmos.finger - GATE_STRAP[1], N_BOTTOM + nmos.finger - GATE_STRAP[0])
        right = left + max(pmos.x2 - pmos.x1, nmos.x2 - nmos.x1)

        # output strap on the left
        rect(cell, "Metal2", x, p_drain[0], left, p_drain[1])
        rect(cell, "Metal2", x, n_drain[0], left, n_drain[1])
        rect(cell, "Metal3", x, p_drain[0], x + 0.8, n_drain[1])
        vias(cell, "Via2", x, p_drain[0], x + 0.8, p_drain[1])
        vias(cell, "Via2", x, n_drain[0], x + 0.8, n_drain[1])

        # the previous stage's output reaches this input jumper at MID
        if jumper is not None:
            rect(cell, "Metal3", jumper, MID - 0.3, x + 0.8, MID + 0.3)
            vias(cell, "Via2", jumper, MID - 0.3, jumper + 0.7, MID + 0.3)
        else:
            # final stage drives the switch gate
            gate_y = SWITCH_Y + sum(GATE_STRAP) / 2
            rect(cell, "Metal3", gate_end - 0.7, gate_y - 0.3, x + 0.8, gate_y + 0.3)
            rect(cell, "Metal2", gate_end - 0.7, gate_y - 0.3, gate_end, gate_y + 0.3)
            vias(cell, "Via2", gate_end - 0.7, gate_y - 0.3, gate_end, gate_y + 0.3)
            vias(cell, "Via1", gate_end - 0.7, SWITCH_Y + GATE_STRAP[0], gate_end, SWITCH_Y + GATE_STRAP[1])
            record["lo_label"] = [x + 0.4, MID]

        # input jumper on the right
        xj = right + 0.9
        for device, gate in ((pmos, p_gate), (nmos, n_gate)):
            rect(cell, "Metal1", left - device.x1 + device.gate_x[1] - 0.1, gate[0], xj + 0.5, gate[1])
        rect(cell, "Metal1", xj, p_gate[0], xj + 0.5, n_gate[1])
        rect(cell, "Metal2", xj - 0.1, MID - 0.3, xj + 0.6, MID + 0.3)
        vias(cell, "Via1", xj, MID - 0.3, xj + 0.5, MID + 0.3)
        jumper = xj - 0.1
        record.setdefault("stages", []).append(name)
        x = xj + 1.6

    record["ph_label"] = [jumper + 0.35, MID]
    end = x

    # rails
    vdd, vss = VDD_RAIL, VSS_RAIL
    rect(cell, "Metal2", RAIL_X, vdd[0], end + 2.4, vdd[1])
    rect(cell, "Metal2", RAIL_X, vss[0], end + 6.0, vss[1])
    stack(cell, "Metal2", "Metal4", end + 1.0, vdd[0], end + 2.4, vdd[1])
    rect(cell, "Metal4", end + 1.0, 0, end + 2.4, vdd[1])
    vias(cell, "Via4", end + 1.0, 0, end + 2.4, VDD_LINE)
    stack(cell, "Metal2", "Metal4", end + 4.0, vss[0], end + 6.0, vss[1])
    rect(cell, "Metal4", end + 4.0, VDD_LINE + 0.7, end + 6.0, vss[1])
    rect(cell, "Metal5", end + 4.0, VDD_LINE + 0.7, end + 6.0, VSS_LINE)
    vias(cell, "Via4", end + 4.0, VDD_LINE + 0.7, end + 6.0, VSS_LINE)
    vias(cell, "TopVia1", end + 4.0, VDD_LINE + 0.7, end + 6.0, VSS_LINE)
    return end + 8.0


def draw_bank(cell, record):
    plates, top_plates = {}, {}
    edge = 0.6
    for c in range(8):
        for r in range(8):
            if not in_array(c, r):
                continue
            x1, y1, x2, y2 = plate_box(c, r)
            size = (round(x2 - x1, 3), round(y2 - y1, 3))
            if size not in plates:
                plates[size] = pcell("cmim", w=f"{size[0]:g}u", l=f"{size[1]:g}u")
            place(cell, plates[size], x1, y1)
            inset = db.Region(plates[size].shapes(INDEX["TopMetal1"])).bbox()
            top_plates[(c, r)] = (x1 + inset.left / 1000.0, y1 + inset.bottom / 1000.0,
                                  x1 + inset.right / 1000.0, y1 + inset.top / 1000.0)
            if in_ring(c, r):
                x, y = unit_origin(c, r)
                rect(cell, "Metal5", x - edge, y - edge, x + UNIT + edge, y + UNIT + edge)

    # bottom plates of one net are joined across the gaps
    for c in range(8):
        for r in range(8):
            if not in_array(c, r):
                continue
            x, y = unit_origin(c, r)
            net = bottom_net(c, r)
            if in_array(c + 1, r) and bottom_net(c + 1, r) == net:
                rect(cell, "Metal5", x + UNIT + edge - 0.01, y - edge, x + PITCH - edge + 0.01, y + UNIT + edge)
            if in_array(c, r + 1) and bottom_net(c, r + 1) == net:
                rect(cell, "Metal5", x - edge, y + UNIT + edge - 0.01, x + UNIT + edge, y + PITCH - edge + 0.01)
            corner = [(c + 1, r), (c, r + 1), (c + 1, r + 1)]
            if all(in_array(*k) and bottom_net(*k) == net for k in corner):
                rect(cell, "Metal5", x + UNIT, y + UNIT, x + PITCH, y + PITCH)

    # bank top: TopMetal2 comb with TopVia2 onto every active plate
    columns = []
    for c in range(1, 7):
        cx, _ = unit_centre(c, 1)
        top_row = 6 if c >= 4 else 5
        _, y_low = unit_centre(c, 1)
        _, y_high = unit_centre(c, top_row)
        rect(cell, "TopMetal2", cx - 10, y_low - 10, cx + 10, y_high + 10)
        columns.append([cx - 10, y_low - 10, cx + 10, y_high + 10])
    x_low, y_spine = unit_centre(1, 1)
    x_high, _ = unit_centre(6, 1)
    rect(cell, "TopMetal2", x_low - 10, y_spine - 10, x_high + 10, y_spine + 10)
    top_vias = {}
    for c in range(8):
        for r in range(8):
            if in_array(c, r) and not in_ring(c, r):
                cx, cy = unit_centre(c, r)
                top_vias[f"{c},{r}"] = vias(cell, "TopVia2", cx - 3, cy - 3, cx + 3, cy + 3)

    # dummy top plates on a TopMetal2 frame tied to VSS
    low, high = unit_centre(0, 0), unit_centre(7, 7)
    inner = unit_centre(3, 6)
    frame = [(low[0] - 10, low[1] - 10, high[0] + 10, low[1] + 10),
             (high[0] - 10, low[1] - 10, high[0] + 10, high[1] + 10),
             (low[0] - 10, high[1] - 10, high[0] + 10, high[1] + 10),
             (low[0] - 10, unit_centre(0, 2)[1] - 10, low[0] + 10, high[1] + 10),
             (low[0] - 10, inner[1] - 10, inner[0] + 10, inner[1] + 10)]
    for bar in frame:
        rect(cell, "TopMetal2", *bar)

    # each ring strip takes its vias where it overlaps the frame most
    for (c, r), plate in top_plates.items():
        if not in_ring(c, r):
            continue
        overlaps = [(max(plate[0], bar[0]), max(plate[1], bar[1]), min(plate[2], bar[2]), min(plate[3], bar[3]))
                    for bar in frame]
        best = max(overlaps, key=lambda box: max(box[2] - box[0], 0) * max(box[3] - box[1], 0))
        top_vias[f"{c},{r}"] = vias(cell, "TopVia2", *best)
    tab_y = unit_centre(7, 3)[1]
    rect(cell, "TopMetal2", high[0], tab_y - 10, BUS_X + BUS_W - 2, tab_y + 10)
    vias(cell, "TopVia2", BUS_X, tab_y - 10, BUS_X + BUS_W - 2, tab_y + 10)

    # VSS bus and the bottom plates' tie to it
    x_edge = unit_origin(7, 0)[0] + UNIT + edge
    y_first, y_last = ARRAY_Y - edge, unit_origin(7, 7)[1] + UNIT + edge
    rect(cell, "Metal5", x_edge - 0.01, y_first, BUS_X + 3.7, y_last)
    rect(cell, "TopMetal1", BUS_X, 0, BUS_X + BUS_W, TOP_BUS + BUS_W)
    bus_vias = vias(cell, "TopVia1", BUS_X, y_first, BUS_X + 3.7, y_last)
    rect(cell, "TopMetal1", TRIM_X - 2.0, TOP_BUS, BUS_X + BUS_W, TOP_BUS + BUS_W)
    rect(cell, "Metal5", ARRAY_X - edge, y_last - 0.01, x_edge, TOP_BUS + 3.7)
    vias(cell, "TopVia1", ARRAY_X, TOP_BUS, x_edge, TOP_BUS + 3.7)

    plates_drawn = [plate_box(c, r) for c in range(8) for r in range(8) if in_array(c, r)]
    mim_area = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in plates_drawn)
    record["bank"] = {"columns": columns, "spine": [x_low - 10, y_spine - 10, x_high + 10, y_spine + 10],
                      "top_vias": top_vias, "bus_vias": bus_vias, "bus": [BUS_X, 0, BUS_X + BUS_W, y_last],
                      "fixed": sorted(FIXED), "groups": {k: sorted(v) for k, v in GROUPS.items()},
                      "label": [x_low, y_spine], "pitch": PITCH, "ring_width": UNIT + 2 * edge,
                      "ring_strip": RING_STRIP, "mim_um2": round(mim_area, 2),
                      "units": {f"{c},{r}": list(unit_centre(c, r)) for c in range(8) for r in range(8) if is_active(c, r)},
                      "fixed_box": [unit_origin(4, 1)[0] - edge, unit_origin(4, 1)[1] - edge,
                                    unit_origin(6, 6)[0] + UNIT + edge, unit_origin(6, 6)[1] + UNIT + edge],
                      "bus_strip": [BUS_X, y_first, BUS_X + 3.7, y_last]}


TRIM_SWITCHES = {          # bit: (w, ng), as in ip/capbank.spice
    3: (160, 64),
    2: (80, 32),
    1: (40, 16),
    0: (20, 8),
}
TRIM_PADS = {"P3": (1, 4), "P2": (2, 4), "P1": (3, 3), "P0": (3, 1)}
TRIM_PAD_X = {"P3": 0.0, "P2": 0.0, "P1": 3.0, "P0": 11.0}
RESISTOR_X, RESISTOR_Y, RESISTOR_PITCH = 8.0, 31.0, 2.0
TRIM_X = 26.0              # drain bars of the trim switches
TOP_BUS = 241.0            # VSS bus on TopMetal1 above each bank
# 72 um segments of 0.5 um rppd. XRH0 runs right to left, so that every
# plate end lies left of the trim switches.
HOLD = [("P1", 4, 1), ("P2", 2, 1), ("P3", 1, 1), ("P0", 8, -1)]


def draw_trims(cell, record):
    y_top = 205.0
    routes = {}
    for bit in (1, 0, 2, 3):
        w, ng = TRIM_SWITCHES[bit]
        device = Mos(f"busnip_trim{bit}", "nmos", w, 0.13, ng, drain_bar=2.0, tie=True)
        # turned so that the drain bar faces x = 0 and the source bar the ring
        x_origin = TRIM_X - device.drain[0]
        y_origin = y_top + device.gate_x[0]
        place(cell, device.cell, x_origin, y_origin, rotation=3)
        span = (y_origin - device.x2, y_origin - device.x1)
        drain = (x_origin + device.drain[0], x_origin + device.drain[1])
        source = (x_origin + device.source[0], x_origin + device.source[1])
        gate = (x_origin + GATE_STRAP[0], x_origin + GATE_STRAP[1])
        centre = (span[0] + span[1]) / 2

        # TRIM branch to the top end of the gate strap
        metal = METALS[bit]
        branch = (y_origin - device.gate_x[0] - 1.2, y_origin - device.gate_x[0] - 0.3)
        rect(cell, metal, 0, branch[0], gate[1], branch[1])
        if bit:
            stack(cell, "Metal1", metal, gate[0], branch[0], gate[1], branch[1])

        # source bar runs on below the device to the VSS strap on TopMetal1
        tail = [source[0], span[0] - 4.0, source[1] + 5.0, span[0]]
        rect(cell, "Metal2", source[0], span[0] - 4.0, source[1], span[1])
        tail_vias = stack(cell, "Metal2", "TopMetal1", *tail)

        routes[f"P{bit}"] = (centre, drain, 8.0 if bit == 3 else 1.2)
        if bit == 3:
            record["trim3_return"] = {"vss_stack": tail, "vss_vias": tail_vias,
                                      "strap": TOP_BUS - span[0],
                                      "strap_box": [TRIM_X - 2.0, span[0], ARRAY_X - 4.0, TOP_BUS],
                                      "plate_length": 2 * PITCH, "plate_width": PITCH}
        y_top = span[0] - 6.0
    rect(cell, "TopMetal1", TRIM_X - 2.0, y_top, ARRAY_X - 4.0, TOP_BUS + 1.0)

    # plate routes: Metal4 under the array, Metal3 and Metal4 to the drain bar
    for group, (c, r) in TRIM_PADS.items():
        yr, drain, width = routes[group]
        px = unit_origin(c, r)[0] + 3.0 + TRIM_PAD_X[group]  # inside the plate
        py = unit_centre(c, r)[1]
        half = width / 2
        bottom = unit_origin(c, r)[1]
        reach = 2.0 if width > 2 else 0.6
        if bottom + 1.0 + half <= yr <= bottom + UNIT - 1.0 - half:
            pad = [px - reach, yr - half, px + reach, yr + half]
            stack(cell, "Metal3", "Metal5", *pad)
            pad_vias, riser = [["Via3", pad], ["Via4", pad]], 0.0
        else:
            upper = [px - reach, py - reach, px + reach, py + reach]
            lower = [px - reach, yr - half, px + reach, yr + half]
            stack(cell, "Metal4", "Metal5", *upper)
            rect(cell, "Metal4", px - reach, min(py, yr), px + reach, max(py, yr))
            stack(cell, "Metal3", "Metal4", *lower)
            pad_vias, riser = [["Via4", upper], ["Via3", lower]], abs(py - yr)
        rect(cell, "Metal3", RESISTOR_X, yr - half, px, yr + half)
        if width > 2:
            rect(cell, "Metal4", drain[1] + 1.0, yr - half, px, yr + half)
            vias(cell, "Via3", drain[1] + 1.0, yr - half, drain[1] + 5.0, yr + half)
        vias(cell, "Via2", drain[0], yr - half, drain[1], yr + half)
        if group == "P3":
            record["trim3_return"].update({
                "pad_vias": pad_vias, "riser": riser, "riser_width": 2 * reach, "run": px - drain[0],
                "run_box": [drain[1] + 6.0, yr - half, px - 3.0, yr + half],
                "drain_via": [drain[0], yr - half, drain[1], yr + half]})
    record["trim_routes"] = {group: route[0] for group, route in routes.items()}
    return routes


def draw_resistors(cell, routes):
    segment = pcell("rppd", w="0.5u", l="72u", b="0")

    def head(i, top, length):
        x = RESISTOR_X + i * RESISTOR_PITCH
        y = RESISTOR_Y + length + 0.28 if top else RESISTOR_Y - 0.28
        return x + 0.25, y

    # hold resistors: chains joined alternately at the top and the bottom
    ends = {}
    index = 0
    for group, count, direction in HOLD:
        slots = list(range(index, index + count))[::direction]
        for j, slot in enumerate(slots):
            place(cell, segment, RESISTOR_X + slot * RESISTOR_PITCH, RESISTOR_Y)
            if j + 1 < count:
                top = j % 2 == 0
                xa, ya = head(slot, top, 72)
                xb, _ = head(slots[j + 1], top, 72)
                rect(cell, "Metal1", min(xa, xb) - 0.23, ya - 0.15, max(xa, xb) + 0.23, ya + 0.15)
        ends[group] = (head(slots[0], False, 72), head(slots[-1], count % 2 == 1, 72))
        index += count

    # VMID divider
    lower = pcell("rppd", w="0.5u", l="48u", b="0")
    upper = pcell("rppd", w="0.5u", l="32u", b="0")
    place(cell, lower, RESISTOR_X + index * RESISTOR_PITCH, RESISTOR_Y)
    divider_low = (head(index, False, 48), head(index, True, 48))
    index += 1
    place(cell, upper, RESISTOR_X + index * RESISTOR_PITCH, RESISTOR_Y)
    divider_up = (head(index, False, 32), head(index, True, 32))

    # VMID bus under the bottom heads
    vmid = [ends[group][0] for group, _, _ in HOLD] + [divider_low[0], divider_up[0]]
    bus_y = RESISTOR_Y - 0.9
    xs = [x for x, _ in vmid]
    rect(cell, "Metal1", min(xs) - 0.23, bus_y - 0.2, max(xs) + 0.23, bus_y + 0.2)
    for x, y in vmid:
        rect(cell, "Metal1", x - 0.23, bus_y, x + 0.23, y)

    # hold ends up to their plate routes
    for group, _, _ in HOLD:
        (x, y) = ends[group][1]
        yr, _, width = routes[group]
        rect(cell, "Metal2", x - 0.25, y - 0.15, x + 0.25, yr + width / 2)
        vias(cell, "Via1", x - 0.23, y - 0.15, x + 0.23, y + 0.15)
        vias(cell, "Via2", x - 0.25, yr - width / 2, x + 0.25, yr + width / 2)

    # divider ends: VDD on Metal3 to the supply strap, VSS on Metal5 to the ring
    x, y = divider_up[1]
    rect(cell, "Metal1", x - 0.23, y - 0.15, x + 0.23, y + 0.35)
    rect(cell, "Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.35)
    vias(cell, "Via1", x - 0.23, y - 0.15, x + 0.23, y + 0.35)
    rect(cell, "Metal3", 2.5, y - 0.15, x + 0.25, y + 0.35)
    vias(cell, "Via2", x - 0.25, y - 0.15, x + 0.25, y + 0.35)
    stack(cell, "Metal3", "Metal5", 2.5, y - 0.6, 5.5, y + 0.6)
    rect(cell, "Metal5", 2.0, 0, 6.0, y + 0.6)

    x, y = divider_low[1]
    stack(cell, "Metal1", "Metal5", x - 0.3, y - 0.15, x + 0.3, y + 0.45)
    rect(cell, "Metal5", x - 0.3, y - 0.15, x + 0.3, unit_origin(0, 2)[1] + 2)
    rect(cell, "Metal5", x - 0.3, unit_origin(0, 2)[1], ARRAY_X, unit_origin(0, 2)[1] + 2)


def draw_axes(cell, routes, end):
    top = max(route[0] for route in routes.values()) + 10
    for bit in range(4):
        rect(cell, METALS[bit], 0, 0, TRIM_LINE, top)
    rect(cell, "Metal5", 0, 0, end, VDD_LINE)
    rect(cell, "TopMetal1", 0, 0, BUS_X + BUS_W, VSS_LINE)


def draw_path():
    cell = layout.create_cell("busnip_path")
    record = {}
    gate_end = draw_switch(cell, record)
    draw_bank(cell, record)
    routes = draw_trims(cell, record)
    draw_resistors(cell, routes)
    end = draw_drivers(cell, gate_end, record)
    draw_axes(cell, routes, end)
    return cell, record


# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------

# path k:  rotation  mirror    (KLayout mirrors about x first, then rotates)
QUADRANTS = {
    1: (0, False),
    2: (2, True),
    3: (2, False),
    4: (0, True),
}


def transform(k):
    rotation, mirror = QUADRANTS[k]
    return db.DCplxTrans(1.0, 90.0 * rotation, mirror, 0.0, 0.0)


def build():
    path, record = draw_path()
    top = layout.create_cell("busnip_core")
    for k, (rotation, mirror) in QUADRANTS.items():
        place(top, path, 0, 0, rotation, mirror)

    for k in QUADRANTS:
        t = transform(k)
        for metal, text, point in (("Metal3", f"LO{k}", record["lo_label"]),
                                   ("Metal1", f"PH{k}", record["ph_label"]),
                                   ("TopMetal2", f"BANK{k}", record["bank"]["label"])):
            p = t * db.DPoint(*point)
            label(top, metal, text, p.x, p.y)
    label(top, "TopMetal2", "VX", 0, 0)
    for bit in range(4):
        label(top, METALS[bit], f"TRIM{bit}", 0, 30.0)
    label(top, "Metal5", "VDD", 20.0, 0)
    label(top, "TopMetal1", "VSS", 20.0, 0)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    record["quadrants"] = {str(k): list(v) for k, v in QUADRANTS.items()}
    with open(PATHS, "w") as handle:
        json.dump(record, handle, indent=1)
    return top


if __name__ == "__main__":
    cell = build()
    box = cell.dbbox()
    mim = db.Region(cell.begin_shapes_rec(INDEX["MIM"])).area() / 1e6
    print(f"wrote {GDS}: {box.width():.1f} x {box.height():.1f} um, {mim:.0f} um2 of MIM")
