# -----------------------------------------------------------------------------
# test_latchup.py : N+ active in reach of a substrate tie (layout/latchup.py)
# -----------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))

import latchup  # noqa: E402


def gds(path, shapes):
    """A one-cell GDS of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for spec, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [(latchup.ACTIV, x1, y1, x2, y2), (latchup.PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def finger(x1, x2):
    return [(latchup.ACTIV, x1, 0.0, x2, 3.2)]


def test_far_end_of_a_long_finger_is_out_of_reach(tmp_path):
    # tie at x = -2..-1; the finger reaches x = 30, so x > 19 is out of reach
    count, far = latchup.check(gds(tmp_path / "a.gds", tie(-2.0, 0.0, -1.0, 3.2) + finger(0.0, 30.0)))
    assert count == 1
    assert len(far) == 1
    x1, y1, x2, y2 = far[0]
    assert x1 == pytest.approx(19.0, abs=0.05)
    assert (y1, x2, y2) == (0.0, 30.0, 3.2)


def test_ties_at_both_ends_reach_the_whole_finger(tmp_path):
    shapes = tie(-2.0, 0.0, -1.0, 3.2) + finger(0.0, 30.0) + tie(31.0, 0.0, 32.0, 3.2)
    assert latchup.check(gds(tmp_path / "b.gds", shapes)) == (1, [])


def test_reach_is_round_not_square(tmp_path):
    # a point 15 um off in x and in y lies 21.2 um from the tie's corner
    shapes = tie(-1.0, -1.0, 0.0, 0.0) + [(latchup.ACTIV, 15.0, 15.0, 15.5, 15.5)]
    count, far = latchup.check(gds(tmp_path / "c.gds", shapes))
    assert count == 1 and len(far) == 1


def test_active_in_nwell_is_neither_n_plus_nor_a_tie(tmp_path):
    # an N+ well tap far from any tie is not N+ active in the p-well
    shapes = tie(-2.0, 0.0, -1.0, 3.2) + [(latchup.NWELL, 39.0, -1.0, 51.0, 5.0)] + finger(40.0, 50.0)
    assert latchup.check(gds(tmp_path / "d.gds", shapes)) == (0, [])
    # p+ active inside NWell does not tie the substrate
    shapes = ([(latchup.NWELL, -3.0, -1.0, -0.5, 4.2)] + tie(-2.0, 0.0, -1.0, 3.2)
              + finger(0.0, 30.0) + tie(31.0, 0.0, 32.0, 3.2))
    count, far = latchup.check(gds(tmp_path / "e.gds", shapes))
    assert count == 1
    assert len(far) == 1 and far[0][2] == pytest.approx(11.0, abs=0.05)


def test_main_fails_on_a_part_out_of_reach(tmp_path, capsys):
    bad = gds(tmp_path / "f.gds", tie(-2.0, 0.0, -1.0, 3.2) + finger(0.0, 30.0))
    good = gds(tmp_path / "g.gds", tie(-2.0, 0.0, -1.0, 3.2) + finger(0.0, 10.0))
    assert latchup.main([good]) == 0
    assert latchup.main([good, bad]) == 1
    assert "over 20 um from a substrate tie" in capsys.readouterr().out


def test_nothing_to_check_fails(tmp_path):
    assert latchup.main([]) == 1
    with pytest.raises(RuntimeError, match="Unable to open"):
        latchup.check(str(tmp_path / "missing.gds"))
