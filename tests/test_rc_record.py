"""The track-resistance record's netlist copies and its reading of the band bench's logs."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("rc_record", ROOT / "benches" / "rc_record.py")
rc_record = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rc_record)

LOG = """* 9.5 GHz: p2f0 -1.11 dBm, f0 69.7 dBc, 3f0 63.8 dBc, quadrature error 12.7 deg, vce_max 1.093 V
* 10 GHz: p2f0 -0.67 dBm, f0 71.0 dBc, 3f0 66.8 dBc, quadrature error 11.0 deg, vce_max 1.094 V
* 10.5 GHz: p2f0 -0.43 dBm, f0 72.0 dBc, 3f0 69.2 dBc, quadrature error 9.4 deg, vce_max 1.094 V
p2f0_min_dbm = -1.1132
"""


def band_tree(root, out, text=LOG, corners=rc_record.CORNERS):
    for corner in corners:
        folder = root / out / "spec" / "band_c" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)


def test_core_cell_gets_resistance():
    text = rc_record.rc_core_config((ROOT / rc_record.CORE_CONFIG).read_text())
    assert '[[cell]]\nname = "core"\nparasitics = "rc"\n' in text
    assert text.count("parasitics") == 1


def test_configuration_without_the_core_fails():
    with pytest.raises(rc_record.RecordError):
        rc_record.rc_core_config('[[cell]]\nname = "bias"\n')


def test_each_estimate_sits_between_pin_and_net():
    text = rc_record.with_track_resistance((ROOT / rc_record.TOP_LEVEL).read_text(), {"EP": 0.5, "XNQ": 2.0})
    core = next(line for line in text.splitlines() if line.startswith("xcore"))
    assert " EMP_PIN " in core and " XNQ_PIN " in core and " EMP " not in core and " XNQ " not in core
    assert "rtrackep EMP_PIN EMP 0.5" in text and "rtrackxnq XNQ_PIN XNQ 2" in text
    assert text.index("rtrackep") < text.lower().index(".ends enkdoubler20")


def test_net_missing_from_the_core_fails():
    with pytest.raises(rc_record.RecordError):
        rc_record.with_track_resistance("xcore A B core\n.ends enkdoubler20\n", {"EP": 0.5})


def test_resistors_counted_by_net():
    netlist = "R1 EP a 0.25\nR2 a EP 0.5\nR3 BP VBRF 42\nC1 EP 0 1f\n"
    found = rc_record.resistors_on(netlist)
    assert found["EP"] == [2, 0.75] and found["BP"] == [1, 42.0] and found["XPQ"] == [0, 0.0]


def test_points_by_corner_and_frequency(tmp_path, monkeypatch):
    monkeypatch.setattr(rc_record, "ROOT", tmp_path)
    band_tree(tmp_path, "runs")
    found = rc_record.points("runs", "band_c")
    assert found[("fast_hot", "9.5")] == (-1.11, 12.7)
    assert found[("tt", "10.5")] == (-0.43, 9.4)
    assert len(found) == 9


@pytest.mark.parametrize("text, corners", [
    ("\n".join(LOG.splitlines()[1:]), rc_record.CORNERS),       # 9.5 GHz line missing
    ("garbled\n", rc_record.CORNERS),
    (LOG, rc_record.CORNERS[:2]),                                # a corner's log missing
])
def test_missing_points_fail(tmp_path, monkeypatch, text, corners):
    monkeypatch.setattr(rc_record, "ROOT", tmp_path)
    band_tree(tmp_path, "runs", text, corners)
    with pytest.raises(rc_record.RecordError):
        rc_record.points("runs", "band_c")
