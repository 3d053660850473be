# -----------------------------------------------------------------------------
# test_layout.py : path resistance of the drawn core
# -----------------------------------------------------------------------------

import json
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))

import pathres  # noqa: E402

CASES = os.path.join(HERE, "cases")


# -----------------------------------------------------------------------------
# Elements
# -----------------------------------------------------------------------------

def test_strap_counts_squares():
    # 10 um by 2 um of Metal2 is 5 squares
    assert pathres.strap(0.088, 10.0, 2.0) == pytest.approx(0.44, rel=1e-9)
    assert pathres.strap(0.088, 10.0, 4.0) == pytest.approx(0.22, rel=1e-9)


def test_spread_is_a_third_of_the_strap():
    assert pathres.spread(0.011, 30.0, 3.0) == pytest.approx(0.11 / 3, rel=1e-9)


def test_parallel_fingers():
    assert pathres.parallel([3.6] * 25) == pytest.approx(0.144, rel=1e-9)
    assert pathres.parallel([1.0, 2.0]) == pytest.approx(2.0 / 3.0, rel=1e-12)
    assert pathres.parallel([2.0, 1.0]) == pytest.approx(2.0 / 3.0, rel=1e-12)


def test_vias_share_the_current():
    assert pathres.vias(9.0, 432) == pytest.approx(9.0 / 432, rel=1e-12)
    with pytest.raises(pathres.OpenPath):
        pathres.vias(9.0, 0)


def test_tree_weights_by_current_squared():
    # root -1 ohm- a -2 ohm- b, half the current leaves at a and half at b
    edges = {"a": ("root", 1.0), "b": ("a", 2.0)}
    assert pathres.tree(edges, {"a": 1.0, "b": 1.0}) == pytest.approx(1.0 + 2.0 * 0.25, rel=1e-12)
    # all of it at b: plain series
    assert pathres.tree(edges, {"b": 1.0}) == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda: pathres.strap(0.088, 10.0, -1.0),
    lambda: pathres.strap(0.088, float("nan"), 1.0),
    lambda: pathres.vias(9.0, 2.5),
    lambda: pathres.parallel([1.0, 0.0]),
    lambda: pathres.tree({"a": ("b", 1.0), "b": ("a", 1.0)}, {"a": 1.0}),
    lambda: pathres.tree({"a": ("root", 1.0)}, {"c": 1.0}),
])
def test_garbled_elements_fail(call):
    with pytest.raises((ValueError, pathres.OpenPath)):
        call()


# -----------------------------------------------------------------------------
# Kit values and files
# -----------------------------------------------------------------------------

def test_kit_values_are_read():
    if not os.path.exists(pathres.ITF):
        pytest.fail(f"the kit's interconnect file {pathres.ITF} is missing")
    sheets, vias = pathres.read_itf()
    assert sheets["Metal2"] == pytest.approx(0.088)
    assert sheets["TopMetal2"] == pytest.approx(0.011)
    assert vias["Via1"] == pytest.approx(9.0)
    assert vias["Cont"] == pytest.approx(17.0)


def test_garbled_itf_fails():
    with pytest.raises(ValueError):
        pathres.read_itf(os.path.join(CASES, "pathres_garbled.itf"))


def test_missing_input_fails(tmp_path, capsys):
    assert pathres.main(["pathres", str(tmp_path / "none.gds"), str(tmp_path / "none.json")]) == 1
    (tmp_path / "bad.json").write_text("{\"switch\": ")
    assert pathres.main(["pathres", str(tmp_path / "none.gds"), str(tmp_path / "bad.json")]) == 1
    assert "pathres:" in capsys.readouterr().err


def test_switch_fingers_in_netlist():
    netlist = os.path.join(CASES, "pathres_fingers.spice")
    assert pathres.switch_fingers(netlist, 1) == 50
    # the device from BANK2 to VSS is no switch finger
    assert pathres.switch_fingers(netlist, 2) == 3


# -----------------------------------------------------------------------------
# Drawn vias
# -----------------------------------------------------------------------------

def draw_stack(path, skip=0):
    """A 4 x 4 um stack from Metal2 to TopMetal2 with one via level short of vias."""
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("busnip_core")
    box = db.Box(0, 0, 4000, 4000)
    for name in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        top.shapes(layout.layer(*pathres.LAYERS[name])).insert(box)
    for name, size, pitch in (("Via2", 190, 480), ("Via3", 190, 480), ("Via4", 190, 480),
                              ("TopVia1", 420, 840), ("TopVia2", 900, 1960)):
        layer = layout.layer(*pathres.LAYERS[name])
        spots = [(x, y) for x in range(500, 3500 - size + 1, pitch) for y in range(500, 3500 - size + 1, pitch)]
        if name == "Via3":
            spots = spots[skip:]
        for x, y in spots:
            top.shapes(layer).insert(db.Box(x, y, x + size, y + size))
    layout.write(str(path))


def test_missing_via_raises_the_figure(tmp_path):
    record = {"quadrants": {"1": [0, False], "2": [2, True]}}
    _, via_ohm = pathres.read_itf()
    full, short, none = tmp_path / "full.gds", tmp_path / "short.gds", tmp_path / "none.gds"
    draw_stack(full)
    draw_stack(short, skip=1)
    drawing = pathres.Drawing(str(full), record, 1)
    count = drawing.count("Via3", [0, 0, 4, 4])
    assert count == 36
    clean = pathres.stack_ohm(drawing, via_ohm, [0, 0, 4, 4])
    missing = pathres.stack_ohm(pathres.Drawing(str(short), record, 1), via_ohm, [0, 0, 4, 4])
    assert missing - clean == pytest.approx(9.0 / 35 - 9.0 / 36, rel=1e-9)

    # path 2 is mirrored about x = 0, so the stack lies at -x in its frame
    mirrored = pathres.Drawing(str(full), record, 2)
    assert mirrored.count("Via3", [0, 0, 4, 4]) == 0
    assert mirrored.count("Via3", [-4, 0, 0, 4]) == 36

    draw_stack(none, skip=36)
    with pytest.raises(pathres.OpenPath):
        pathres.stack_ohm(pathres.Drawing(str(none), record, 1), via_ohm, [0, 0, 4, 4])


# -----------------------------------------------------------------------------
# Switch size
# -----------------------------------------------------------------------------

SWITCH_DECK = """* switch
.subckt busnip_switch A B G VSS
* sized for Ron
XM1  A G B VSS  sg13_lv_nmos  {params}
.ends busnip_switch
"""


def switch_file(tmp_path, params="w=160u l=0.13u ng=50", deck=SWITCH_DECK):
    path = tmp_path / "switch.spice"
    path.write_text(deck.format(params=params))
    return str(path)


def test_switch_size_is_read(tmp_path):
    import core
    size = core.read_switch(switch_file(tmp_path, "w=16u l=0.13u ng=50  $ ten times narrower"))
    assert (size["w"], size["l"], size["ng"]) == (16.0, 0.13, 50)
    size = core.read_switch(switch_file(tmp_path, "w=1.6e-4 l=1.3e-7 ng=25"))
    assert size["w"] == pytest.approx(160.0)
    assert size["l"] == pytest.approx(0.13)
    assert size["ng"] == 25

    # the product's own file is readable
    size = core.read_switch()
    assert size["w"] > 0 and size["ng"] >= 1


@pytest.mark.parametrize("params, deck", [
    ("l=0.13u ng=50", SWITCH_DECK),
    ("w=160x l=0.13u ng=50", SWITCH_DECK),
    ("w=160u l=0.13u ng=50 m=2", SWITCH_DECK),
    ("w=160u l=0.13u ng=50", SWITCH_DECK.replace("sg13_lv_nmos", "sg13_lv_pmos")),
    ("w=160u l=0.13u ng=50", SWITCH_DECK.replace("XM1  A G B", "XM1  A B G")),
    ("w=160u l=0.13u ng=50", SWITCH_DECK.replace(".ends", "XM2  A G B VSS  sg13_lv_nmos  w=1u l=0.13u\n.ends")),
    ("w=160u l=0.13u ng=50", SWITCH_DECK.replace("XM1", "+ XM1")),
    ("w=160u l=0.13u ng=50", SWITCH_DECK.replace("busnip_switch", "busnip_switch2")),
])
def test_garbled_switch_fails(tmp_path, params, deck):
    import core
    with pytest.raises(ValueError):
        core.read_switch(switch_file(tmp_path, params, deck))


def test_missing_switch_file_fails(tmp_path):
    import core
    with pytest.raises(OSError):
        core.read_switch(str(tmp_path / "none.spice"))


# -----------------------------------------------------------------------------
# Capacitor bank
# -----------------------------------------------------------------------------

SIDES = [(1, 0), (-1, 0), (0, 1), (0, -1)]


def active_units(core):
    return [(c, r) for c in range(8) for r in range(8) if core.is_active(c, r)]


def test_active_units_are_whole_squares():
    import core
    for c, r in active_units(core):
        x1, y1, x2, y2 = core.plate_box(c, r)
        assert (x2 - x1, y2 - y1) == pytest.approx((core.UNIT, core.UNIT))
        assert not core.in_ring(c, r)


def test_every_active_side_faces_a_plate_edge():
    import core
    gap = core.PITCH - core.UNIT
    for c, r in active_units(core):
        x1, y1, x2, y2 = core.plate_box(c, r)
        for dc, dr in SIDES:
            neighbour = (c + dc, r + dr)
            if neighbour == core.OPEN_SLOT:
                continue
            assert core.in_array(*neighbour), neighbour
            a1, b1, a2, b2 = core.plate_box(*neighbour)
            if dc:
                assert (a1 - x2 if dc > 0 else x1 - a2) == pytest.approx(gap)
                assert b1 <= y1 + 1e-9 and b2 >= y2 - 1e-9
            else:
                assert (b1 - y2 if dr > 0 else y1 - b2) == pytest.approx(gap)
                assert a1 <= x1 + 1e-9 and a2 >= x2 - 1e-9


def test_macro_mim_under_the_kit_total():
    import cc
    import core
    plates = [core.plate_box(c, r) for c in range(8) for r in range(8) if core.in_array(c, r)]
    bank = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in plates)
    cap = cc.read_cap()
    total = 4 * bank + cap["w"] * cap["l"] * cap["m"]
    # MIM.gR of the kit's DRC, for a whole chip
    assert total < 174800.0
