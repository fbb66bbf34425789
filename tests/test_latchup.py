"""The substrate tie reach of layout/latchup.py on small cells drawn here."""

import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("latchup", ROOT / "layout" / "latchup.py")
latchup = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(latchup)

LIMIT = 20.0


def tie(cell, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=1), gdstk.rectangle((x0 - 0.03, y0 - 0.03), (x1 + 0.03, y1 + 0.03), layer=14))


def channel_cell(ties):
    """A 50 by 4 um N+Activ channel, like a trim DAC unit, and its ties."""
    cell = gdstk.Cell("unit")
    cell.add(gdstk.rectangle((0, 0), (50, 4), layer=1))
    for box in ties:
        tie(cell, *box)
    return cell


def reach(cell):
    nact, ties = latchup.layers(cell)
    return latchup.largest_distance(nact, ties), latchup.beyond(nact, ties, LIMIT)


def test_tie_at_one_end_leaves_the_far_end_beyond_the_rule():
    # the kit's deck passes this channel, since a part of it is near the tie
    distance, far = reach(channel_cell([(-1.5, 0, -0.5, 4)]))
    assert distance == pytest.approx(50.5, abs=0.05)
    assert len(far) == 1
    (x0, _), (x1, _) = far[0].bounding_box()
    assert x0 == pytest.approx(19.5, abs=0.01) and x1 == pytest.approx(50.0)


def test_tie_rows_along_the_channel_reach_every_part():
    distance, far = reach(channel_cell([(0, -2.0, 50, -1.0), (0, 5.0, 50, 6.0)]))
    assert distance == pytest.approx(3.0, abs=0.05)
    assert not far


def test_corner_distance_is_euclidean():
    distance, _ = reach(channel_cell([(-13.0, -13.0, -12.0, -12.0)]))
    # the far corner (50, 4) from the tie's corner (-12, -12)
    assert distance == pytest.approx((62.0 ** 2 + 16.0 ** 2) ** 0.5, abs=0.05)


def test_activ_in_nwell_and_ties_in_nwell_are_left_out():
    cell = channel_cell([(-1.5, 0, -0.5, 4)])
    cell.add(gdstk.rectangle((-5, -5), (60, 10), layer=31))
    nact, ties = latchup.layers(cell)
    assert not nact and not ties


def test_no_tie_at_all_is_beyond_the_rule():
    distance, far = reach(channel_cell([]))
    assert distance is None
    assert far


def test_cell_with_no_activ_fails():
    with pytest.raises(SystemExit):
        latchup.layers(gdstk.Cell("empty"))


def test_main_exits_1_on_a_channel_beyond_the_rule(tmp_path, capsys):
    library = gdstk.Library()
    library.add(channel_cell([(-1.5, 0, -0.5, 4)]))
    path = tmp_path / "unit.gds"
    library.write_gds(str(path))
    assert latchup.main(["latchup.py", str(path), "unit"]) == 1
    out = capsys.readouterr().out
    assert "1 parts beyond LU_b" in out and "LU_b 20 um" in out
