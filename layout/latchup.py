# -----------------------------------------------------------------------------
# latchup.py : N+ active in reach of a substrate tie, in every part
# -----------------------------------------------------------------------------
# The kit's rule LU.b: no part of N+ active outside NWell may lie more than
# 20 um from a p+ substrate tie. The kit's KLayout deck flags an N+ shape only
# where no part of it is in reach, so a long finger with a tie at one end
# passes there. make layout runs this on every drawn GDS and stops on any
# part out of reach. Layers and derivations are the deck's: N+ active is
# Activ without pSD or nSD block, the p-well is all but NWell and PWell
# block, and the reach is grown in 0.5 um octagon steps as the deck grows it.

import sys

import klayout.db as db

REACH = 20.0                 # um, the kit's LU.b
STEP = 0.5                   # um, one octagon step of the growth
OCTAGON = 1                  # KLayout's size mode for octagon corners

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


def regions(layout, cell):
    def layer(spec):
        return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()
    activ, psd, nsd_block = layer(ACTIV), layer(PSD), layer(NSD_BLOCK)
    pwell = db.Region(cell.bbox()) - layer(PWELL_BLOCK) - layer(NWELL)
    n_active = (activ - (psd + nsd_block)) & pwell
    ties = (activ & psd) & pwell
    return n_active, ties


def out_of_reach(n_active, ties, dbu, reach=REACH):
    """The parts of n_active farther than reach (um) from every tie."""
    grown = ties.dup()
    steps = int(round(reach / STEP))
    if abs(steps * STEP - reach) > 1e-9:
        raise ValueError(f"reach {reach} um is not a whole number of {STEP} um steps")
    for _ in range(steps):
        grown = grown.sized(int(round(STEP / dbu)), int(round(STEP / dbu)), OCTAGON)
    return n_active - grown


def check(path):
    """The count of N+ active shapes in the GDS's top cell, and the boxes (um)
    of their parts out of a tie's reach."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells")
    n_active, ties = regions(layout, tops[0])
    far = out_of_reach(n_active, ties, layout.dbu)
    return n_active.count(), [tuple(round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
                              for b in (p.bbox() for p in far.each())]


def main(paths):
    if not paths:
        print("latchup.py: no GDS given")
        return 1
    status = 0
    for path in paths:
        count, far = check(path)
        for box in far:
            print(f"{path}: N+ active from ({box[0]}, {box[1]}) to ({box[2]}, {box[3]}) is over "
                  f"{REACH:g} um from a substrate tie")
        if far:
            status = 1
        elif count:
            print(f"{path}: every part of its {count} N+ active shapes is within {REACH:g} um of a substrate tie")
        else:
            print(f"{path}: no N+ active outside NWell")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
