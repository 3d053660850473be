# -----------------------------------------------------------------------------
# test_layout_merge.py : merged fingers of the extracted core
# -----------------------------------------------------------------------------

import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))

import merge  # noqa: E402

CASE = os.path.join(HERE, "cases", "merge_fingers.spice")


def devices(lines):
    found = {}
    for line in lines:
        match = merge.MOS.match(line)
        if match:
            params = dict(re.findall(r"(\w+)=(\S+)", match.group(7)))
            found[match.group(1)] = (match.group(2), match.group(4), {k: merge.value(v) for k, v in params.items()})
    return found


def test_fingers_become_one_device():
    with open(CASE) as handle:
        merged = merge.merge(handle.read().splitlines())
    found = devices(merged)
    assert sorted(found) == ["X0", "X3"]
    drain, source, params = found["X0"]
    assert (drain, source) == ("VX", "BANK1")
    assert params["ng"] == 3
    assert params["w"] == pytest.approx(9.6e-6)
    assert params["l"] == pytest.approx(0.13e-6)
    # the turned finger adds its source area to the drain side
    assert params["ad"] == pytest.approx(1.8e-12)
    assert params["as"] == pytest.approx(1.5e-12)
    assert params["pd"] == pytest.approx(11.1e-6)
    assert params["ps"] == pytest.approx(10.5e-6)
    assert found["X3"][2]["ng"] == 1
    assert "C0 VX VSS 1.5e-15" in merged


def test_order_of_fingers_does_not_matter():
    with open(CASE) as handle:
        lines = handle.read().splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("X0 "))
    turned = lines[:first] + [lines[first + 1], lines[first]] + lines[first + 2:]
    found = devices(merge.merge(turned))
    assert sorted(found) == ["X1", "X3"]
    drain, source, params = found["X1"]
    # the first finger read is X1 now, which names BANK1 as its drain
    assert (drain, source) == ("BANK1", "VX")
    assert params["ad"] == pytest.approx(1.5e-12)
    assert params["as"] == pytest.approx(1.8e-12)


@pytest.mark.parametrize("line", [
    "X9 VX LO1 BANK1 VSS sg13_lv_nmos w=3.2u l=0.13u",
    "X9 VX LO1 BANK1 VSS sg13_lv_nmos ad=0.6p pd=3.7u as=0.5p ps=3.5u w=3.2x l=0.13u",
    "X9 VX LO1 BANK1 VSS sg13_lv_nmos ad=0.6p pd=3.7u as=0.5p ps=3.5u w=3.2u l=0.13u ng=2",
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        merge.merge([line])


def test_missing_or_empty_netlist_fails(tmp_path):
    assert merge.main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert merge.main(["merge", str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
