"""The RF pair factor's variant netlists and its reading of run folders."""

import importlib.util
import math
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("rf_pair", ROOT / "benches" / "rf_pair.py")
rf_pair = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rf_pair)


def test_units_counted_in_the_pair_netlist():
    assert rf_pair.side_units() == 30


def test_step_device_sits_before_the_top_level_ends(tmp_path, monkeypatch):
    monkeypatch.setattr(rf_pair, "ROOT", tmp_path)
    for source in rf_pair.COPIED:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_text((ROOT / source).read_text())
    folder = rf_pair.write_variant("p", "xrfpairstep XPR BP EP VEE npn13G2 Nx=0.6")
    text = (tmp_path / folder / rf_pair.TOP_LEVEL).read_text()
    assert text.index("xrfpairstep XPR BP EP") < text.lower().index(".ends enkdoubler20")
    assert (tmp_path / folder / "benches" / "top.sp").is_file()


def run_folder(root, monkeypatch, bench, name):
    monkeypatch.setattr(rf_pair, "ROOT", root)
    folder = root / "runs" / "spec" / bench / name
    folder.mkdir(parents=True)
    return folder


def test_missing_run_is_a_reason_not_a_number(tmp_path, monkeypatch):
    monkeypatch.setattr(rf_pair, "ROOT", tmp_path)
    found = rf_pair.reading(Path("runs"), "rfpair_p", "tt")
    assert isinstance(found, str) and "0 top.dat" in found


def test_unreadable_record_is_a_reason(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch, "rfpair_p", "tt")
    (folder / "top.dat").write_text("time v(outp)\n0 nan\n")
    found = rf_pair.reading(Path("runs"), "rfpair_p", "tt")
    assert isinstance(found, str) and "top.dat" in found


def test_phasor_and_lo_offset_read_back(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch, "rfpair_base", "tt_code3_1.0")
    time = np.arange(0, 4e-9 + 0.5e-12, 1e-12)
    f0 = rf_pair.F0
    out = 2e-3 * np.cos(2 * math.pi * f0 * time + 0.3)
    columns = {"time": time, "v(outp)": out / 2, "v(outn)": -out / 2,
               "v(xdut.lop)": 2.5 + 0.2 * np.cos(2 * math.pi * f0 * time) + 1.5e-3,
               "v(xdut.lon)": 2.5 - 0.2 * np.cos(2 * math.pi * f0 * time)}
    lines = [" ".join(columns)] + [" ".join(f"{columns[name][k]:.12e}" for name in columns) for k in range(len(time))]
    (folder / "top.dat").write_text("\n".join(lines) + "\n")
    phasor, lo = rf_pair.reading(Path("runs"), "rfpair_base", "tt", "_code3_1*")
    assert abs(abs(phasor) - 2e-3) < 1e-6
    assert abs(np.angle(phasor) - 0.3) < 1e-3
    assert abs(lo - 1.5e-3) < 1e-6
