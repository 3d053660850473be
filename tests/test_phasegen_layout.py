# -----------------------------------------------------------------------------
# test_phasegen_layout.py : schematic reading of the phase generator layout
# -----------------------------------------------------------------------------

import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))

import phasegen  # noqa: E402

CASES = os.path.join(HERE, "cases")


def schematic_lines():
    """Every transistor line of ip/phasegen.spice as (subcircuit, name, w, l, ng)."""
    lines, subckt = [], None
    with open(phasegen.PHASEGEN) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if words and words[0].lower() == ".subckt":
                subckt = words[1].lower()
            elif len(words) > 5 and words[5].startswith("sg13_lv_"):
                params = dict(re.findall(r"(\w+)=([0-9.]+)u?", " ".join(words[6:])))
                lines.append((subckt, words[0].upper(), float(params["w"]), float(params["l"]), int(params["ng"])))
    return lines


# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

def test_every_transistor_is_drawn_with_its_schematic_size():
    devices = phasegen.flatten(phasegen.read_subcircuits())
    instances = {"busnip_phasegen": 1, "busnip_phasegen_latch": 2, "busnip_phasegen_nand": 4}
    lines = schematic_lines()
    assert len(devices) == sum(instances[subckt] for subckt, *_ in lines)
    for subckt, name, w, l, ng in lines:
        drawn = [device for device in devices if device["name"].split(".")[-1] == name]
        assert len(drawn) == instances[subckt]
        for device in drawn:
            assert (device["w"], device["l"], device["ng"]) == pytest.approx((w, l, ng))


def test_halves_are_images_of_each_other():
    devices = phasegen.flatten(phasegen.read_subcircuits())
    half, image = phasegen.split_halves(devices)
    assert len(half) * 2 == len(devices)
    assert {device["name"] for device in half} >= {"XLATI.XPR", "XNAND1.XNA", "XNAND3.XNA", "XPH5"}
    assert image == half


def test_q_half_wired_otherwise_keeps_its_nets():
    devices = phasegen.flatten(phasegen.read_subcircuits())
    devices = [dict(device, g="IB") if device["name"] == "XNAND2.XPB" else device for device in devices]
    half, image = phasegen.split_halves(devices)
    changed = [(mine["name"], theirs["g"]) for mine, theirs in zip(half, image) if mine != theirs]
    assert changed == [("XNAND1.XPB", "Q")]


def test_pieces_keep_width_and_fingers():
    device = {"w": 128.0, "ng": 86, "l": 0.13}
    pieces = phasegen.pieces(device)
    assert sum(piece["ng"] for piece in pieces) == 86
    assert sum(piece["w"] for piece in pieces) == pytest.approx(128.0)
    assert max(piece["ng"] for piece in pieces) <= phasegen.MAX_FINGERS
    assert len({piece["w"] / piece["ng"] for piece in pieces}) == 1


def test_every_device_of_a_half_has_one_row():
    half, _ = phasegen.split_halves(phasegen.flatten(phasegen.read_subcircuits()))
    assert sorted(device["name"] for device in half) == sorted(phasegen.ROWS)


def test_latch_rows_repeat_for_the_complement():
    rows = phasegen.ROWS
    writers = rows.index("XLATI.XPC1"), rows.index("XLATI.XNC1")
    for start in writers:
        true, complement = rows[start:start + 3], rows[start + 3:start + 6]
        assert [name[:-1] for name in true] == [name[:-1] for name in complement]
        assert {name[-1] for name in true} == {"1"} and {name[-1] for name in complement} == {"2"}


def test_packing_keeps_clear_of_taken_spans():
    intervals = [("A", (0.0, 10.0)), ("B", (12.0, 20.0)), ("C", (5.0, 8.0))]
    where = phasegen.assign(intervals, 1.0, 2.0, [[(9.0, 30.0)]], 2)
    assert where == {"A": 3.0, "B": 3.0}
    where = phasegen.assign(intervals, 1.0, 2.0)
    assert where == {"A": 1.0, "B": 1.0, "C": 3.0}


# -----------------------------------------------------------------------------
# Refused schematics
# -----------------------------------------------------------------------------

def test_unknown_line_is_refused():
    with pytest.raises(ValueError, match="cannot read"):
        phasegen.read_subcircuits(os.path.join(CASES, "phasegen_garbled.spice"))


def test_unmirrored_device_is_refused():
    devices = phasegen.flatten(phasegen.read_subcircuits())
    devices = [dict(device, w=9.0) if device["name"] == "XNEQ" else device for device in devices]
    with pytest.raises(ValueError, match="no mirror image"):
        phasegen.split_halves(devices)
