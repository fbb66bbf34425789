import importlib.util
import shutil
from pathlib import Path

import pytest
from PIL import Image

from enkdoubler20 import spectrum, waveform

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PICTURES = ["band_p2f0.png", "band_quadrature.png", "f0_trim.png", "trim_transfer.png", "kick.png",
            "spectrum_tt.png", "wake_up.png"]
POWER_VECTORS = ["time", "v(en)", "@n.xdut.xbias.xmpic.nsg13_hv_pmos[ids]", "i(l.xdut.xlep.lcoil)", "v(xdut.lop)",
                 "v(xdut.lon)", "v(xdut.xlo.ep)", "v(xdut.xlo.en)"]

_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


def write_power(folder):
    """A power bench record: EN low from 0.1 to 3.1 us, then every level back over about 100 ns."""
    folder.mkdir(parents=True)
    shutil.copy(folder.parents[1] / "kick" / folder.name / "cells.spice", folder)
    rows = []
    for time in [0, 0.1e-6, 0.101e-6, 1e-6, 3.1e-6, 3.101e-6, 3.15e-6, 3.2e-6, 3.3e-6, 3.5e-6, 4e-6, 4.5e-6, 4.6e-6]:
        off = 0.1e-6 < time < 3.1e-6
        back = 1.0 if time < 0.1e-6 else min(1.0, max(0.0, (time - 3.1e-6) / 100e-9)) if not off else 0.0
        rows.append([time, 0.0 if off else 3.3, 4.4e-6 * back, 2.2e-3 * back, 2.5, 2.5, 2.5 + 6e-3 * back, 2.5])
    text = " ".join(POWER_VECTORS) + "\n" + "\n".join(" ".join(f"{value:g}" for value in row) for row in rows)
    (folder / "power.dat").write_text(text + "\n")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "plots_run", folder)
    for corner in ("tt", "slow_cold", "fast_hot"):
        write_power(folder / "spec" / "power" / corner)
    return folder


def draw(run, out, *more):
    plots.main([str(run), "--out", str(out), "--limits", str(CASES / "plots_limits.toml"), *more])


def failure(run, out, *more):
    with pytest.raises(SystemExit) as stop:
        draw(run, out, *more)
    assert not out.exists() or not any(out.iterdir())
    return str(stop.value.code)


def test_good_run_gives_every_picture(run, tmp_path):
    out = tmp_path / "img"
    draw(run, out, "--model", str(CASES / "plots_model.csv"))

    assert sorted(path.name for path in out.iterdir()) == sorted(PICTURES)
    for name in PICTURES:
        with Image.open(out / name) as picture:
            assert picture.format == "PNG"
            assert picture.size == (640, 400)


def test_caption_names_the_netlist_and_run(run):
    folders = [run / "spec" / "band" / "tt"]
    caption = plots.Run(run, CASES / "plots_limits.toml").caption(folders)

    assert caption.startswith("Extracted core with schematic bias.")
    assert "Run enkdoubler20, signoff 1.6c, verdict OPEN" in caption


def test_spectrum_levels_match_the_post_processor(run):
    (_, _, levels), _ = plots.output_spectrum(plots.Run(run, CASES / "plots_limits.toml"))
    data = waveform.read(run / "spec" / "top" / "tt" / "top.dat")
    spurs = spectrum.spurs(data["time"], data["v(outp)"] - data["v(outn)"], 10e9, 20)

    assert levels[1] == pytest.approx(spurs["p1_dbm"], abs=1e-9)
    assert levels[2] == pytest.approx(spurs["p2_dbm"], abs=1e-9)
    assert levels[3] == pytest.approx(spurs["p3_dbm"], abs=1e-9)


def test_mixed_netlists_fail(run, tmp_path):
    cells = run / "spec" / "kick" / "fast_hot" / "cells.spice"
    cells.write_text(cells.read_text().replace("* core, extracted by Magic", "* core"))

    assert "different netlists" in failure(run, tmp_path / "img")


@pytest.mark.parametrize("missing, message", [
    ("", "run folder not found"),
    ("report.json", "report not found"),
    ("spec/values.csv", "values.csv not found"),
    ("spec/kick/slow_cold", "kick/slow_cold: no kick folder for slow_cold"),
    ("spec/dac/fast_hot_sample_2", "dac/fast_hot_sample_2: no dac folder"),
    ("spec/band/tt/band_105.dat", "band_105.dat: waveform file not found"),
    ("spec/top/tt/top.dat", "top.dat: waveform file not found"),
    ("spec/trim/tt_sample_1/cells.spice", "trim/tt_sample_1/cells.spice: cells file not found"),
])
def test_missing_input_is_named(run, tmp_path, missing, message):
    path = run / missing
    shutil.rmtree(path) if path.is_dir() else path.unlink()

    assert message in failure(run, tmp_path / "img")


def test_missing_values_row_is_named(run, tmp_path):
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join(line for line in lines if not line.startswith("f0_before_trim,fast_hot sample 2,")))

    assert "no f0_before_trim row at fast_hot sample 2" in failure(run, tmp_path / "img")


def test_garbled_values_line_is_named(run, tmp_path):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("f0_suppression,tt sample 2,46.0", "f0_suppression,tt sample 2,4x6"))

    assert "line 4: '4x6' in f0_suppression is not a number" in failure(run, tmp_path / "img")


def test_missing_vector_is_named(run, tmp_path):
    kick = run / "spec" / "kick" / "tt" / "kick_dm.dat"
    rows = [line.split() for line in kick.read_text().splitlines()]
    column = rows[0].index("v(xdut.lon)")
    kick.write_text("\n".join(" ".join(fields[:column] + fields[column + 1:]) for fields in rows) + "\n")

    assert "kick_dm.dat: no vector 'v(xdut.lon)'" in failure(run, tmp_path / "img")


def test_short_dac_sweep_fails(run, tmp_path):
    dac = run / "spec" / "dac" / "tt_sample_1" / "dac.dat"
    dac.write_text("\n".join(dac.read_text().splitlines()[:-1]) + "\n")

    assert "does not run over codes 0 to 31" in failure(run, tmp_path / "img")


def test_missing_layout_picture_fails(run, tmp_path):
    assert "layout picture not found" in failure(run, tmp_path / "img", "--layout", str(tmp_path / "none.png"))


@pytest.mark.parametrize("text, message", [
    ("corner,freq_ghz,p2f0_dbm,quad_err_deg\nslow_hot,10,0,1\nslow_hot,11,0,1\n", "line 2: corner 'slow_hot'"),
    ("corner,freq_ghz,p2f0_dbm\ntt,10,0\n", "line 1: expected the header"),
    ("corner,freq_ghz,p2f0_dbm,quad_err_deg\ntt,10,zero,1\ntt,11,0,1\n", "line 2: a field is not a number"),
    ("corner,freq_ghz,p2f0_dbm,quad_err_deg\ntt,10,0,1\n", "corner tt needs two or more"),
    ("corner,freq_ghz,p2f0_dbm,quad_err_deg\n", "no model points"),
])
def test_bad_model_file_fails(run, tmp_path, text, message):
    model = tmp_path / "model.csv"
    model.write_text(text)

    assert message in failure(run, tmp_path / "img", "--model", str(model))
