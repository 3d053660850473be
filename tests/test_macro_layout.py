# -----------------------------------------------------------------------------
# test_macro_layout.py : LEF and top wires of layout/macro.py
# -----------------------------------------------------------------------------

import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))

import macro  # noqa: E402

PORTS = ["RFIN", "VX", "CLK2P", "CLK2N", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VDD", "VSS"]


def small_macro(name):
    cell = macro.layout.create_cell(name)
    macro.rect(cell, "Metal2", 0, 0, 40, 30)
    macro.rect(cell, "TopMetal1", 0, 0, 40, 10)
    pins = {port: [("Metal2", 4 * index, 0, 4 * index + 2, 2)] for index, port in enumerate(PORTS)}
    pins["VSS"] = [("TopMetal1", 0, 0, 10, 10), ("TopMetal1", 30, 0, 40, 10)]
    return cell, macro.db.DBox(0, 0, 40, 30), pins


def rects(text, layer, section):
    block = text.split(section, 1)[1]
    found, current = [], None
    for line in block.splitlines():
        match = re.match(r"\s*LAYER (\S+) ;", line)
        if match:
            current = match.group(1)
        match = re.match(r"\s*RECT (\S+) (\S+) (\S+) (\S+) ;", line)
        if match and current == layer:
            found.append(tuple(float(value) for value in match.groups()))
        if line.strip() == "END" and section == "  OBS":
            break
    return found


# -----------------------------------------------------------------------------
# LEF
# -----------------------------------------------------------------------------

def test_subckt_ports_are_read_in_order():
    assert macro.subckt_ports() == PORTS


def test_lef_lists_every_port_in_order(tmp_path):
    cell, frame, pins = small_macro("lef_every_port")
    path = tmp_path / "busnip.lef"
    macro.write_lef(cell, frame, pins, str(path))
    text = path.read_text()
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == PORTS
    assert "SIZE 40.000 BY 30.000 ;" in text
    assert re.search(r"PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;", text)
    assert text.count("LAYER TopMetal1 ;") == 3


def test_lef_refuses_a_port_without_pin(tmp_path):
    cell, frame, pins = small_macro("lef_missing_pin")
    del pins["TRIM2"]
    with pytest.raises(RuntimeError, match="TRIM2"):
        macro.write_lef(cell, frame, pins, str(tmp_path / "busnip.lef"))


def test_obstruction_leaves_pins_free(tmp_path):
    cell, frame, pins = small_macro("lef_free_pins")
    path = tmp_path / "busnip.lef"
    macro.write_lef(cell, frame, pins, str(path))
    obstruction = rects(path.read_text(), "Metal2", "  OBS")
    assert obstruction
    area = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in obstruction)
    assert area == pytest.approx(40 * 30 - len(PORTS[:-1]) * 4)
    for _, px1, py1, px2, py2 in (shape for port in PORTS[:-1] for shape in pins[port]):
        for x1, y1, x2, y2 in obstruction:
            assert min(x2, px2) <= max(x1, px1) or min(y2, py2) <= max(y1, py1)


# -----------------------------------------------------------------------------
# Top wires and loads
# -----------------------------------------------------------------------------

def test_route_refuses_a_slanted_segment():
    cell = macro.layout.create_cell("route_slanted")
    with pytest.raises(ValueError, match="not straight"):
        macro.route(cell, "PH9", [(0, 0), (10, 0), (12, 5)])


def test_route_length_and_load(monkeypatch):
    monkeypatch.setattr(macro, "PAD", macro.WIRE)
    cell = macro.layout.create_cell("route_length")
    macro.drawn.pop("PH8", None)
    assert macro.route(cell, "PH8", [(0, 0), (100, 0), (100, 50)]) == pytest.approx(150)
    caps = macro.read_caps()
    metal3, metal4 = caps["allm3"], caps["allm4"]
    # straight runs only, the bend's square is as wide as the wires
    w = macro.WIRE
    expected = ((100 + w) * w * metal4["defaultareacap"] + 2 * (100 + 2 * w) * metal4["defaultperimeter"]
                + (50 + w) * w * metal3["defaultareacap"] + 2 * (50 + 2 * w) * metal3["defaultperimeter"]) * 1e-3
    assert macro.loads()["PH8"] == pytest.approx(expected, rel=1e-6)


def test_route_refuses_a_metal_list_of_the_wrong_length():
    cell = macro.layout.create_cell("route_metals")
    with pytest.raises(ValueError, match="2 metals for 1 segments"):
        macro.route(cell, "PH7", [(0, 0), (10, 0)], ["Metal4", "Metal5"])


def test_route_stacks_vias_where_the_metal_changes():
    cell = macro.layout.create_cell("route_stack")
    macro.drawn.pop("PH6", None)
    length = macro.route(cell, "PH6", [(0, 0), (0, 20), (0, 30), (15, 30)], ["Metal5", "Metal2", "Metal2"])
    assert length == pytest.approx(45)
    metals = {metal for metal, *_ in macro.drawn["PH6"]}
    assert metals == {"Metal2", "Metal3", "Metal4", "Metal5"}
    for via in ("Via2", "Via3", "Via4"):
        shapes = macro.db.Region(cell.shapes(macro.layout.layer(*macro.LAYERS[via])))
        assert shapes.count() == 1
        assert shapes.bbox().center() == macro.db.Point(0, macro.nm(20))
    assert macro.db.Region(cell.shapes(macro.layout.layer(*macro.LAYERS["Via1"]))).is_empty()
