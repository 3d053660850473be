# -----------------------------------------------------------------------------
# cc.py : drawn coupling capacitor, cmim units from RFIN to VX
# -----------------------------------------------------------------------------

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import ROOT, layout, label, micron, parameters, pcell, place, rect, subckt_lines, vias  # noqa: E402

GDS = os.path.join(ROOT, "build", "gds", "busnip_cc.gds")
CC = os.path.join(ROOT, "ip", "cc.spice")

# -----------------------------------------------------------------------------
# Floorplan, in um
# -----------------------------------------------------------------------------

COLUMNS = 5
GAP = 2.4                    # between MIM edges, as in the core's banks
EDGE = 0.6                   # Metal5 of the PCell beyond its MIM
PATCH = 10.0                 # half width of the TopMetal2 grid and TopVia2 patches

# -----------------------------------------------------------------------------
# Capacitor from the schematic
# -----------------------------------------------------------------------------

CAP_LINE = re.compile(r"^\s*(X\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", re.I)


def read_cap(path=CC, subckt="busnip_cc"):
    caps = []
    for line in subckt_lines(path, subckt):
        match = CAP_LINE.match(line)
        if not match:
            raise ValueError(f"{path}: cannot read {line!r}")
        params = parameters(match.group(4))
        if (match.group(2).upper(), match.group(3).upper()) != ("RFIN", "VX"):
            raise ValueError(f"{path}: {match.group(1)} is not from RFIN (top plate) to VX")
        caps.append({"w": micron(params["w"]), "l": micron(params["l"]), "m": int(params.get("m", "1"))})
    if len(caps) != 1:
        raise ValueError(f"{path}: {subckt} must hold one cap_cmim")
    return caps[0]


# -----------------------------------------------------------------------------
# Capacitor cell
# -----------------------------------------------------------------------------

def build():
    cap = read_cap()
    w, l, count = cap["w"], cap["l"], cap["m"]
    unit = pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")
    cell = layout.create_cell("busnip_cc")
    rows = -(-count // COLUMNS)
    pitch_x, pitch_y = w + GAP, l + GAP

    # units with a TopVia2 patch at each centre
    for index in range(count):
        x, y = (index % COLUMNS) * pitch_x, (index // COLUMNS) * pitch_y
        place(cell, unit, x, y)
        vias(cell, "TopVia2", x + w / 2 - PATCH, y + l / 2 - PATCH, x + w / 2 + PATCH, y + l / 2 + PATCH)
    width = min(count, COLUMNS) * pitch_x - GAP
    height = rows * pitch_y - GAP

    # top plates joined by a TopMetal2 grid through the centres, since a
    # TopMetal2 plate wider than 30 um would need slits (Slt.c.TM2)
    for column in range(min(count, COLUMNS)):
        x = column * pitch_x + w / 2
        rect(cell, "TopMetal2", x - PATCH, l / 2 - PATCH, x + PATCH, (rows - 1) * pitch_y + l / 2 + PATCH)
    for row in range(rows):
        y = row * pitch_y + l / 2
        rect(cell, "TopMetal2", w / 2 - PATCH, y - PATCH, width - w / 2 + PATCH, y + PATCH)

    # bottom plates merged into one Metal5 plate
    rect(cell, "Metal5", -EDGE, -EDGE, width + EDGE, height + EDGE)

    label(cell, "TopMetal2", "RFIN", w / 2, l / 2)
    label(cell, "Metal5", "VX", -EDGE / 2, height / 2)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    cell.write(GDS)
    return cell, cap


if __name__ == "__main__":
    cell, cap = build()
    box = cell.dbbox()
    farad = cap["m"] * cap["w"] * cap["l"] * 1.5e-15
    print(f"wrote {GDS}: {box.width():.1f} x {box.height():.1f} um, {cap['m']} units of "
          f"{cap['w']:g} x {cap['l']:g} um, {farad * 1e12:.2f} pF at 1.5 fF/um2")
    print(f"area_um2 = {box.width() * box.height():.1f}")
