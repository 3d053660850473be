# -----------------------------------------------------------------------------
# bias.py : drawn VX divider, unit rppd strips with dummies
# -----------------------------------------------------------------------------

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import ROOT, layout, label, micron, parameters, pcell, place, rect, subckt_lines, vias  # noqa: E402

GDS = os.path.join(ROOT, "build", "gds", "busnip_bias.gds")
BIAS = os.path.join(ROOT, "ip", "bias.spice")

# The rppd PCell's Rspec and Rzspec and the width gain of resistors_mod.lib,
# used only for the printed divider figures and the unit test.
SHEET = 260.0
WIDTH_GAIN = 0.006
HEAD = 35.0

# -----------------------------------------------------------------------------
# Divider from the schematic
# -----------------------------------------------------------------------------
# ip/bias.spice holds the divider as equal rppd units in series, VDD to VX
# and VX to VSS. Every unit is drawn as one strip, so the units must share
# one width and one length.

RESISTOR_LINE = re.compile(r"^\s*(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\b(.*)$", re.I)


def read_units(path=BIAS, subckt="busnip_bias"):
    units = []
    for line in subckt_lines(path, subckt):
        match = RESISTOR_LINE.match(line)
        if not match:
            raise ValueError(f"{path}: cannot read {line!r}")
        params = parameters(match.group(5))
        if "w" not in params or "l" not in params:
            raise ValueError(f"{path}: {match.group(1)} has no w or no l")
        if float(params.get("m", "1")) != 1 or float(params.get("b", "0")) != 0:
            raise ValueError(f"{path}: {match.group(1)} is not one straight strip (m or b set)")
        if match.group(4).upper() != "VSS":
            raise ValueError(f"{path}: {match.group(1)} has its body on {match.group(4)}, not VSS")
        units.append({"name": match.group(1), "a": match.group(2).upper(), "b": match.group(3).upper(),
                      "w": micron(params["w"]), "l": micron(params["l"])})
    return units


def chain(units, start, end, path=BIAS):
    """Units in series from net start to net end, in order."""
    order, net, left = [], start, list(units)
    while net != end:
        touching = [unit for unit in left if net in (unit["a"], unit["b"])]
        if len(touching) != 1:
            raise ValueError(f"{path}: net {net} meets {len(touching)} units on the way to {end}")
        unit = touching[0]
        left.remove(unit)
        order.append(unit)
        net = unit["b"] if unit["a"] == net else unit["a"]
        if net in ("VDD", "VX", "VSS") and net != end:
            raise ValueError(f"{path}: the leg from {start} reaches {net} before {end}")
    return order


def read_divider(path=BIAS):
    units = read_units(path)
    upper = chain(units, "VDD", "VX", path)
    lower = chain([unit for unit in units if unit not in upper], "VX", "VSS", path)
    if len(upper) + len(lower) != len(units):
        raise ValueError(f"{path}: {len(units) - len(upper) - len(lower)} units are off the divider")
    sizes = {(unit["w"], unit["l"]) for unit in units}
    if len(sizes) != 1:
        raise ValueError(f"{path}: the units are not equal ({sorted(sizes)})")
    if len(upper) % 2 or len(lower) % 2:
        raise ValueError(f"{path}: {len(upper)} and {len(lower)} units, both legs must be even")
    (w, l), = sizes
    return {"upper": upper, "lower": lower, "w": w, "l": l}


def resistance(w, l):
    """Typical rppd resistance in ohm of one strip, sizes in um."""
    return SHEET * l / (w + WIDTH_GAIN) + 2 * HEAD / w


def figures(divider):
    unit = resistance(divider["w"], divider["l"])
    upper = unit * len(divider["upper"])
    lower = unit * len(divider["lower"])
    return {"total_ohm": upper + lower, "ratio": lower / (upper + lower), "thevenin_ohm": upper * lower / (upper + lower)}


# -----------------------------------------------------------------------------
# Floorplan, in um
# -----------------------------------------------------------------------------
# Strips stand side by side, one dummy at each end. Neighbours are joined
# alternately at the top and the bottom heads on Metal1, and a ptap strip
# under the array carries VSS on Metal1. VDD and VX leave on Metal2. Both
# legs have an even unit count, so VDD, VX and the VSS end all fall on
# bottom heads.

PITCH = 2.5                  # strip pitch
HEAD_GAP = (0.13, 0.43)      # head Metal1 beyond the poly body
TAP_Y = -3.2                 # bottom of the ptap strip, 1 um high
PORT_Y = -5.0                # Metal2 port ends
LANDING = 0.9                # Metal1 below a bottom head that carries Via1


def strip_x(slot):
    return slot * PITCH


def head_box(slot, top, w, l):
    x = strip_x(slot)
    y1, y2 = (l + HEAD_GAP[0], l + HEAD_GAP[1]) if top else (-HEAD_GAP[1], -HEAD_GAP[0])
    return x + 0.02, y1, x + w - 0.02, y2


def join(cell, slot, top, w, l):
    """Metal1 bar from the head of strip slot to that of slot + 1."""
    x1, y1, _, y2 = head_box(slot, top, w, l)
    _, _, x2, _ = head_box(slot + 1, top, w, l)
    rect(cell, "Metal1", x1, y1, x2, y2)


def port(cell, slot, w, name):
    """Via1 under a bottom head and a Metal2 stub down to the port edge."""
    x = strip_x(slot)
    rect(cell, "Metal1", x + 0.02, -LANDING, x + w - 0.02, -HEAD_GAP[0])
    vias(cell, "Via1", x + 0.02, -LANDING, x + w - 0.02, -HEAD_GAP[0])
    rect(cell, "Metal2", x, PORT_Y, x + w, -HEAD_GAP[0])
    label(cell, "Metal2", name, x + w / 2, PORT_Y + 0.5)


def to_tap(cell, slot, w):
    x = strip_x(slot)
    rect(cell, "Metal1", x + 0.02, TAP_Y + 0.5, x + w - 0.02, -HEAD_GAP[0])


# -----------------------------------------------------------------------------
# Divider cell
# -----------------------------------------------------------------------------

def build():
    divider = read_divider()
    w, l = divider["w"], divider["l"]
    units = divider["upper"] + divider["lower"]
    count = len(units)
    strip = pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0")
    cell = layout.create_cell("busnip_bias")

    # strips: slot 0 and slot count + 1 are the dummies
    for slot in range(count + 2):
        place(cell, strip, strip_x(slot), 0)

    # series joins, the first at the top
    for slot in range(1, count):
        join(cell, slot, slot % 2 == 1, w, l)

    # dummies: both heads shorted over the body and tied to VSS
    for slot in (0, count + 1):
        x = strip_x(slot)
        rect(cell, "Metal1", x + 0.02, -HEAD_GAP[1], x + w - 0.02, l + HEAD_GAP[1])
        to_tap(cell, slot, w)

    # substrate tie and VSS bus
    left, right = strip_x(0) - 0.5, strip_x(count + 1) + w + 0.5
    tap = pcell("ptap1", w=f"{right - left:g}u", l="1u")
    place(cell, tap, left, TAP_Y)
    label(cell, "Metal1", "VSS", (left + right) / 2, TAP_Y + 0.5)

    # VDD at the free bottom head of the first unit
    port(cell, 1, w, "VDD")

    # VX at the join of the two legs, VSS at the free end of the last unit
    port(cell, len(divider["upper"]) + 1, w, "VX")
    to_tap(cell, count, w)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    cell.write(GDS)
    return cell, divider


if __name__ == "__main__":
    cell, divider = build()
    box = cell.dbbox()
    values = figures(divider)
    print(f"wrote {GDS}: {box.width():.1f} x {box.height():.1f} um, "
          f"{len(divider['upper'])} + {len(divider['lower'])} units of {divider['w']:g} x {divider['l']:g} um and 2 dummies")
    print(f"* typical {values['total_ohm'] / 1e3:.2f} kohm, ratio {values['ratio']:.5f}, "
          f"Thevenin {values['thevenin_ohm'] / 1e3:.2f} kohm")
    print(f"area_um2 = {box.width() * box.height():.1f}")
