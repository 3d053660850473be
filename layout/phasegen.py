# -----------------------------------------------------------------------------
# phasegen.py : drawn BUSNIP phase generator, two mirrored halves
# -----------------------------------------------------------------------------

import os
import re

from core import DEVICE_LINE, INDEX, Mos, label, layout, micron, nm, place, rect, vias

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "busnip_phasegen.gds")
PHASEGEN = os.path.join(ROOT, "ip", "phasegen.spice")
TOP = "busnip_phasegen"

# -----------------------------------------------------------------------------
# Device sizes from the schematic
# -----------------------------------------------------------------------------
# The subcircuits are flattened with the instance name before each inner net
# (XLATI.A1). The estimated wire loads are not drawn.

INSTANCE_LINE = re.compile(r"^\s*(X\S+)\s+(.*?)\s+(busnip_phasegen_\w+)\s*$", re.I)
WIRE_LOAD = re.compile(r"^\s*X\S+\s+\S+\s+\S+\s+cparasitic\b", re.I)


def read_subcircuits(path=PHASEGEN):
    subcircuits, current = {}, None
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subcircuits[words[1].lower()] = {"ports": [w.upper() for w in words[2:]],
                                                           "devices": [], "instances": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is None:
                raise ValueError(f"{path}: {line!r} is outside a subcircuit")
            elif DEVICE_LINE.match(line):
                match = DEVICE_LINE.match(line)
                params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(7).lower()))
                if "w" not in params or "l" not in params or float(params.get("m", "1")) != 1:
                    raise ValueError(f"{path}: {match.group(1)} needs w and l and no m")
                current["devices"].append({
                    "name": match.group(1).upper(), "d": match.group(2).upper(), "g": match.group(3).upper(),
                    "s": match.group(4).upper(), "b": match.group(5).upper(),
                    "kind": "pmos" if "pmos" in match.group(6).lower() else "nmos",
                    "w": micron(params["w"]), "l": micron(params["l"]), "ng": int(params.get("ng", "1"))})
            elif INSTANCE_LINE.match(line):
                match = INSTANCE_LINE.match(line)
                current["instances"].append((match.group(1).upper(), match.group(2).upper().split(),
                                             match.group(3).lower()))
            elif not WIRE_LOAD.match(line):
                raise ValueError(f"{path}: cannot read {line!r}")
    return subcircuits


def flatten(subcircuits, name=TOP, prefix="", nets=None):
    """Every transistor of a subcircuit with its nets, in the order of the file."""
    nets = nets or {}
    cell = subcircuits[name]

    def net(local):
        return nets.get(local, f"{prefix}{local}")

    devices = []
    for device in cell["devices"]:
        devices.append(dict(device, name=prefix + device["name"], d=net(device["d"]), g=net(device["g"]),
                            s=net(device["s"]), b=net(device["b"]), group=prefix.rstrip(".") or "top"))
    for instance, pins, child in cell["instances"]:
        ports = subcircuits[child]["ports"]
        if len(pins) != len(ports):
            raise ValueError(f"{instance}: {len(pins)} pins for {len(ports)} ports of {child}")
        mapping = {port: net(pin) for port, pin in zip(ports, pins)}
        devices += flatten(subcircuits, child, f"{prefix}{instance}.", mapping)
    if not prefix:
        devices = [dict(device, index=index) for index, device in enumerate(devices)]
    return devices


# -----------------------------------------------------------------------------
# Halves
# -----------------------------------------------------------------------------
# The Q half is the I half shifted by half a CLK2 period, which maps every net
# of the I half onto one of the Q half. The script draws the I half, mirrors
# it about x = 0, and refuses a schematic whose Q half has other devices. A
# Q half that is wired otherwise than the shift says is drawn as a cell of
# its own, with its stubs on the same tracks.

SHIFT = {"CLK2P": "CLK2N", "CLK2N": "CLK2P", "CKPB": "CKNB", "NENI": "NENQ", "H3": "H4", "G1": "G2",
         "I": "Q", "Q": "IB", "IB": "QB", "QB": "I", "PH1": "PH2", "PH3": "PH4",
         "XLATI.": "XLATQ.", "XNAND1.": "XNAND2.", "XNAND3.": "XNAND4."}
SUPPLIES = ("VDD", "VSS")
OUTPUTS = ("PH1", "PH2", "PH3", "PH4")
LATCHES = ("I", "IB", "Q", "QB")          # labelled for the macro's probes


def shift(net):
    for key, image in SHIFT.items():
        if key.endswith(".") and net.startswith(key):
            return image + net[len(key):]
    return SHIFT.get(net, net)


UNSHIFT = {image: key for key, image in SHIFT.items()}


def unshift(net):
    for key, image in UNSHIFT.items():
        if key.endswith(".") and net.startswith(key):
            return image + net[len(key):]
    return UNSHIFT.get(net, net)


def split_halves(devices):
    """The I half, and the Q half written in the I half's net names.

    A device inside a subcircuit instance pairs with the device of the same
    name in the shifted instance, whatever its nets. A device of the top
    level pairs with one of the same size whose nets are its own shifted.
    The two lists hold the same names in the same order; where the Q half
    is wired otherwise than the shift says, its device keeps its own nets,
    and the Q half is drawn with them."""
    def size(device):
        return device["kind"], device["w"], device["l"], device["ng"]

    def signature(device, rename=lambda net: net):
        return (size(device), rename(device["g"]), frozenset((rename(device["d"]), rename(device["s"]))))

    by_name = {device["name"]: device for device in devices}
    half, image, paired = [], [], set()
    for device in devices:
        if device["name"] in paired:
            continue
        if "." in device["name"]:
            other = by_name.get(shift(device["name"]))
            found = [other] if other and other["name"] != device["name"] and size(other) == size(device) else []
        else:
            found = [other for other in devices if "." not in other["name"] and other["name"] != device["name"]
                     and signature(other) == signature(device, shift)]
        found = [other for other in found if other["name"] not in paired]
        if found:
            other = found[0]
            half.append(device)
            nets = {end: unshift(other[end]) for end in ("d", "g", "s", "b")}
            if (nets["s"], nets["d"]) == (device["d"], device["s"]):
                nets["d"], nets["s"] = nets["s"], nets["d"]
            image.append(dict(device, **nets))
            paired |= {device["name"], other["name"]}
    unpaired = [device["name"] for device in devices if device["name"] not in paired]
    if unpaired:
        raise ValueError(f"{PHASEGEN}: no mirror image for {', '.join(unpaired)}")
    return half, image


# Rows from the bottom of the column. The CKPB gate sits next to XPR, which
# it drives at 2 fs. The latch block follows, from XPC1 up: each writer
# stack with its keeper, then the decoder, true and complement taking turns,
# so that every drain of I meets the same nets above and below as the drain
# of IB in the same place, and I, IB, Q and QB span the same rows. The
# two NANDs of a half follow one another, so that PH1 and PH3 share a track
# column and see the same rows beside them.
ROWS = ["XPH5", "XNH3", "XNH4", "XNEI", "XNJP", "XNIP", "XPIP", "XPJP", "XLATI.XPR",
        "XLATI.XPC1", "XLATI.XPD1", "XLATI.XPK1", "XLATI.XPC2", "XLATI.XPD2", "XLATI.XPK2",
        "XNAND1.XPA", "XNAND1.XPB", "XNAND1.XNA", "XNAND1.XNB",
        "XNAND3.XPA", "XNAND3.XPB", "XNAND3.XNA", "XNAND3.XNB",
        "XLATI.XNC1", "XLATI.XND1", "XLATI.XNK1", "XLATI.XNC2", "XLATI.XND2", "XLATI.XNK2"]
BLOCK = "XLATI.XPC1"

# These rows keep the gap of a change of kind. The drains of PH1 and PH3 then
# face a supply bar at the same distance, and the writer nodes A1, A2, B1 and
# B2 couple less to the bars below them, which are not alike.
SPACED = {"XNAND1.XPA", "XLATI.XPC1", "XLATI.XPC2", "XLATI.XNC1", "XLATI.XNC2"}

# These PMOS take VDD on the bar beside the gate strap, which keeps CKPB, at
# 2 fs, off the strap's CLK2P and HOLD1B.
FLIPPED = {"XPIP", "XPJP"}


def column_order(device):
    if device["name"] not in ROWS:
        raise ValueError(f"{device['name']} has no row in the column")
    return ROWS.index(device["name"])


# -----------------------------------------------------------------------------
# Half cell
# -----------------------------------------------------------------------------
# Devices are stacked in one column with their right edges at x = 0. Every
# source, drain and gate runs on Metal2 to a vertical Metal3 track of its net:
# the outputs and supplies to the left, all other nets to the right, towards
# the axis. The stubs are narrow and take the far edges of the drain bar and
# the gate strap, because the latch's widths and gaps follow the coupling
# between a gate and the drain beside it.
#
# I, IB, Q and QB take the four tracks nearest to the column, in the order
# Q, I, IB, QB, all over the same rows. Every net of the four is one half's
# track of one role joined to the other half's track of the next role, so
# this order gives each of them the same neighbours and each adjacent pair
# the same coupling. The other nets pack into the columns beyond, and share
# the four columns only below the latch block.

MAX_FINGERS = 24
GAP = 0.6
TRACK, TRACK_PITCH = 0.3, 1.5
STUB = 0.3
RAIL = 1.5
JUMPER, JUMPER_PITCH = 0.3, 2.0
AXIS_GAP = 4.0
STRIP_END, STRIP_END_MIN = 0.77, 0.29     # room for two Via1, and for one
LATCH = ("Q", "I", "IB", "QB")
LATCH_PITCH = 1.5
SHIELD = 1.2

# The writer nodes and the NAND nodes share one column beyond the block,
# between CLK2P and NENI, which both run to the top of the block, so that
# each node and its complement have the same neighbours.
INSIDE = ("XLATI.A1", "XLATI.A2", "XNAND1.S", "XNAND3.S", "XLATI.B1", "XLATI.B2")
FLANKS = ("CLK2P", "NENI")
LATCH_CLEARANCE = 1.5


def shorten_strips(mos):
    """Cut each strip's Metal2 back to the end that meets its bar.

    A full-height Metal2 strip doubles the coupling between neighbouring
    drain and source strips, which is most of a writer's drain load. Metal1
    still runs the whole finger, and the Metal2 keeps the Via1 at its end."""
    keep = min(STRIP_END, mos.finger / 2)
    if keep < STRIP_END_MIN:
        return
    for layer in ("Metal2", "Via1"):
        shapes = mos.cell.shapes(INDEX[layer])
        doomed = [shape for shape in shapes.each()
                  if any(abs(shape.box.center().x - nm(x)) < nm(0.15) for x in mos.strips)
                  and shape.box.width() <= nm(0.21) and shape.box.top <= nm(mos.finger + 1e-3) + nm(mos.source[0])
                  and shape.box.bottom >= nm(mos.drain[1]) - 1]
        for shape in doomed:
            shapes.erase(shape)
    for index, x in enumerate(mos.strips):
        if index % 2:
            low, high = 0.0, keep
            rect(mos.cell, "Metal2", x - 0.1, mos.drain[1], x + 0.1, high)
        else:
            low, high = mos.finger - keep, mos.finger
            rect(mos.cell, "Metal2", x - 0.1, low, x + 0.1, mos.source[0])
        vias(mos.cell, "Via1", x - 0.105, low, x + 0.105, high, side=0.01)


def pieces(device):
    count = -(-device["ng"] // MAX_FINGERS)
    fingers = [device["ng"] // count + (1 if k < device["ng"] % count else 0) for k in range(count)]
    return [dict(device, w=device["w"] * ng / device["ng"], ng=ng) for ng in fingers]


def assign(intervals, first, step, taken=(), limit=None):
    """Left-edge packing of net intervals into track columns, around the
    intervals already taken in each column. A net that finds no room within
    limit columns is left out. Returns {net: x}."""
    columns, where = [list(spans) for spans in taken], {}
    for net, (low, high) in intervals:
        for index, spans in enumerate(columns):
            if all(high + 1.0 < start or end + 1.0 < low for start, end in spans):
                spans.append((low, high))
                break
        else:
            if limit is not None and len(columns) >= limit:
                continue
            index = len(columns)
            columns.append([(low, high)])
        where[net] = first + step * index
    return where


def draw_devices(cell, devices):
    """Stacks the devices and returns their stubs as (device, terminal, low,
    high, x1, gate) and the y of each device's first drain."""
    stubs, runs, rows, y, previous = [], [], {}, 0.0, None
    for device in sorted(devices, key=column_order):
        ends = {"d": "d", "s": "s"}
        if (device["d"] in SUPPLIES) != (device["name"] in FLIPPED):
            device = dict(device, d=device["s"], s=device["d"])
            ends = {"d": "s", "s": "d"}
        supply = "VSS" if device["kind"] == "nmos" else "VDD"
        if device["b"] != supply:
            raise ValueError(f"{device['name']}: body on {device['b']}, not {supply}")
        for number, piece in enumerate(pieces(device)):
            name = "busnip_phasegen_" + device["name"].lower().replace(".", "_") + f"_{number}"
            tie = device["s"] == supply
            mos = Mos(name, piece["kind"], piece["w"], piece["l"], piece["ng"], drain_bar=0.6,
                      source_bar=1.2 if tie else 0.6, tie=tie)
            shorten_strips(mos)
            if previous is not None:
                y += GAP if previous == piece["kind"] and device["name"] not in SPACED else 2 * GAP
            y -= mos.drain[0]
            place(cell, mos.cell, -mos.x2, y)
            x1 = mos.x1 - mos.x2
            if piece["kind"] == "pmos":
                if previous != "pmos":
                    runs.append([x1, y - 0.6, None, False])
                runs[-1][0] = min(runs[-1][0], x1)
                runs[-1][2] = y + mos.source[1] + 0.4
                runs[-1][3] |= device["s"] == supply
            rows.setdefault(device["name"], y + mos.drain[0])
            name = device["name"]
            stubs.append((name, ends["d"], y + mos.drain[0], y + mos.drain[0] + STUB, x1, False))
            stubs.append((name, ends["s"], y + mos.source[0], y + mos.source[0] + STUB, x1, False))
            stubs.append((name, "g", y + mos.gate[1] - STUB, y + mos.gate[1], x1, True))
            y += mos.source[1]
            previous = piece["kind"]

    # one well for each run of PMOS
    for x1, y1, y2, tied in runs:
        if not tied:
            raise ValueError("a run of PMOS has no device with its source on VDD to tie the well")
        rect(cell, "NWell", x1 - 0.6, y1, 0.6, y2)
    return stubs, rows


def draw_half(halves, cross):
    """Draws the I half, and the Q half in the I half's names where it is
    wired otherwise. Both take the same tracks, the union of their spans."""
    cells = [layout.create_cell("busnip_phasegen_half")]
    placed, rows = draw_devices(cells[0], halves[0])
    terminals = [{device["name"]: device for device in half} for half in halves]
    sets = [[(terminal[name][end], *rest) for name, end, *rest in placed] for terminal in terminals]
    if sets[1] != sets[0]:
        cells.append(layout.create_cell("busnip_phasegen_half_q"))
        for instance in cells[0].each_inst():
            cells[1].insert(instance.cell_inst)
        cells[1].copy_shapes(cells[0])
    stubs = [stub for stubs in sets for stub in stubs]

    # track spans
    spans = {}
    for net, low, high, *_ in stubs:
        old = spans.get(net, (low, high))
        spans[net] = (min(old[0], low), max(old[1], high))

    # Latch block. Its jumpers are spread over the block, because any two
    # that ran close would couple one pair of the four nets more than another.
    latch = [net for net in LATCH if net in spans]
    if sorted(latch) != sorted(LATCH) or any(net not in cross for net in latch):
        raise ValueError("I, IB, Q and QB must each have a track that crosses to the other half")
    missing = [net for net in INSIDE + FLANKS if net not in spans]
    if missing:
        raise ValueError(f"no track for {', '.join(missing)} beside the latch block")
    inside = sorted(spans[net] for net in INSIDE)
    if any(upper[0] - lower[1] <= 1.0 for lower, upper in zip(inside, inside[1:])):
        raise ValueError("the writer and NAND nodes overlap in their shared column")
    block = (min(rows[BLOCK], *(spans[net][0] for net in LATCH)), max(spans[net][1] for net in LATCH))
    step = (block[1] - block[0]) / len(LATCH)
    jumpers = {net: block[0] + (index + 0.5) * step for index, net in enumerate(LATCH)}
    for net in LATCH:
        spans[net] = block

    # Every other jumper lies in the middle of the rows that its two tracks
    # share, but below the latch block, so that it crosses none of the four
    # tracks. VSS comes first, since the shields end on it. Each track runs
    # on to every jumper that meets it.
    others = [net for net in cross if net not in LATCH]
    for net in others:
        image = next(other for other in cross if shift(other) == net)
        shared = (max(spans[net][0], spans[image][0]) + min(spans[net][1], spans[image][1])) / 2
        jumpers[net] = min(shared, block[0] - LATCH_CLEARANCE)
    level = None
    for net in sorted(others, key=lambda net: (net != "VSS", -jumpers[net])):
        if level is not None and jumpers[net] > level - JUMPER_PITCH:
            jumpers[net] = level - JUMPER_PITCH
        level = jumpers[net]
    for net in others:
        ends = (jumpers[net], jumpers[shift(net)])
        spans[net] = (min(spans[net][0], *ends) - JUMPER, max(spans[net][1], *ends) + JUMPER)

    # Track columns. A VSS shield runs on each side of the four tracks, so
    # that Q and QB, at the ends, see the same neighbour. The inner shield
    # lies over the gates' Via1 and carries no other net, since a Via2 there
    # would stack on them.
    outside = OUTPUTS + SUPPLIES
    outer = sorted(((net, span) for net, span in spans.items() if net in outside),
                   key=lambda item: (item[0] in SUPPLIES, item[1][0]))
    inner = sorted(((net, span) for net, span in spans.items() if net not in outside and net not in LATCH),
                   key=lambda item: (item[0] not in cross, item[1][0]))
    x_left = min(stub[3] for stub in stubs) - 2.5
    where = assign(outer, x_left, -TRACK_PITCH - RAIL)
    columns = [SHIELD + index * LATCH_PITCH for index in range(len(LATCH) + 2)]
    where.update({net: columns[index + 1] for index, net in enumerate(LATCH)})
    shield = (jumpers["VSS"] - JUMPER / 2, block[1])
    taken = [[(-float("inf"), float("inf"))]] + [[(block[0] - 1.0, float("inf"))]] * len(LATCH)
    taken += [[(shield[0] - 1.0, float("inf"))]]
    beside = assign(inner, columns[0], LATCH_PITCH, taken, len(columns))
    where.update(beside)
    first = columns[-1] + LATCH_CLEARANCE
    for net in FLANKS:
        spans[net] = (spans[net][0], max(spans[net][1], block[1]))
    where.update({net: first + TRACK_PITCH * (0 if net == FLANKS[0] else 2) for net in FLANKS})
    where.update({net: first + TRACK_PITCH for net in INSIDE})
    rest = [item for item in inner if item[0] not in beside and item[0] not in FLANKS + INSIDE]
    where.update(assign(rest, first + 3 * TRACK_PITCH, TRACK_PITCH))
    width = {net: (RAIL if net in SUPPLIES else TRACK) / 2 for net in where}
    shields = [columns[0], columns[-1]]
    for cell, stubs in zip(cells, sets):
        for net, (low, high) in spans.items():
            rect(cell, "Metal3", where[net] - width[net], low, where[net] + width[net], high)
        for x in shields:
            rect(cell, "Metal3", x - TRACK / 2, shield[0], x + TRACK / 2, shield[1])
        draw_stubs(cell, stubs, where, width)
    return cells, where, width, spans, jumpers, shields


def draw_stubs(cell, stubs, where, width):
    """Stubs, gates through a Via1 at the strap's right end. A stub of the
    latch block runs on over all four tracks, so that the four nets see
    stubs of one length and the same crossings."""
    far = where[LATCH[-1]] + TRACK / 2
    for net, low, high, x1, gate in stubs:
        x, w = where[net], width[net]
        if x > 0:
            start = 0.9 if gate else 0.0
            rect(cell, "Metal2", start, low, far if net in LATCH else x + w, high)
            if gate:
                vias(cell, "Via1", 0.9, low, 1.5, high)
        elif gate:
            raise ValueError(f"the gate on {net} would leave the column outwards")
        else:
            rect(cell, "Metal2", x - w, low, x1, high)
        vias(cell, "Via2", x - w, low, x + w, high)


# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
# The I half lies left of x = 0 and the Q half is its mirror image. A net's
# jumper on Metal4 joins its track in the I half to the track in the Q half
# that carries it. The jumpers of the latch block all run over the eight
# tracks of the block, so that each crosses every net of the four twice.

def build():
    halves = split_halves(flatten(read_subcircuits()))
    nets = {net for half in halves for device in half for net in (device["d"], device["g"], device["s"])}
    cross = sorted(net for net in nets if any(shift(other) == net for other in nets))
    cells, where, width, spans, jumpers, shields = draw_half(halves, cross)
    offset = max(where.values()) + TRACK / 2 + AXIS_GAP / 2
    top = layout.create_cell(TOP)
    place(top, cells[0], -offset, 0)
    place(top, cells[-1], offset, 0, 2, True)

    for net in cross:
        source = next(other for other in nets if shift(other) == net)
        y = jumpers[net]
        xa, wa = where[net] - offset, width[net]
        xb, wb = offset - where[source], width[source]
        rect(top, "Metal4", min(xa - wa, xb - wb), y - JUMPER / 2, max(xa + wa, xb + wb), y + JUMPER / 2)
        vias(top, "Via3", xa - wa, y - JUMPER / 2, xa + wa, y + JUMPER / 2)
        vias(top, "Via3", xb - wb, y - JUMPER / 2, xb + wb, y + JUMPER / 2)
        if net in LATCH:
            reach = offset - where[LATCH[0]] + TRACK / 2
            rect(top, "Metal4", -reach, y - JUMPER / 2, reach, y + JUMPER / 2)
        if net in ("CLK2P", "CLK2N") + SUPPLIES + LATCHES:
            label(top, "Metal4", net, (xa + xb) / 2, y)

    y = jumpers["VSS"]
    for x in shields:
        for side in (-1, 1):
            vias(top, "Via3", side * (offset - x) - TRACK / 2, y - JUMPER / 2, side * (offset - x) + TRACK / 2,
                 y + JUMPER / 2)

    for net in OUTPUTS:
        if net in where:
            low, high = spans[net]
            label(top, "Metal3", net, where[net] - offset, (low + high) / 2)
            label(top, "Metal3", shift(net), offset - where[net], (low + high) / 2)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    return top


if __name__ == "__main__":
    cell = build()
    box = cell.dbbox()
    print(f"wrote {GDS}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
