import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from enkdoubler20 import session

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("model_bench", "benches/model.py")
records = load("model_records", "benches/records.py")
TOP_LEVEL = (ROOT / "spice" / "enkdoubler20.spice").read_text()


# printed figures

def test_printed_values():
    text = "ngspice 12 -> print lo_dc\nlo_dc = -5.505191138e-03\nquad_vce_p = 7.65e-01\n"

    assert session.printed_values(text, ["lo_dc", "quad_vce_p"]) == {"lo_dc": -5.505191138e-03, "quad_vce_p": 0.765}


def test_printed_value_missing_fails():
    with pytest.raises(session.SessionError, match="did not print tank_dc"):
        session.printed_values("lo_dc = 1e-3\n", ["lo_dc", "tank_dc"])


def test_printed_value_garbled_fails():
    with pytest.raises(session.SessionError, match="not a number"):
        session.printed_values("lo_dc = nan(ind)x\n", ["lo_dc"])


# copies of the top level

def test_tank_probe_goes_inside_the_top_level():
    text = bench.with_tank_probe(TOP_LEVEL)

    lines = text.splitlines()
    assert lines[-1] == ".ends enkdoubler20"
    assert lines[-2] == f"{bench.TANK_PROBE} TKN TKP dc 0 ac 0"


def test_quad_drive_replaces_both_links():
    text = bench.with_quad_drive(TOP_LEVEL)

    assert "rwxp" not in text and "rwxn" not in text
    assert "vholdxp XPR VEE dc {xr_dc}" in text
    assert "bdrivexp XPQ VEE i={q_bias}+{q_amplitude}/2*" in text
    assert "bdrivexn XNQ VEE i={q_bias}-{q_amplitude}/2*" in text


@pytest.mark.parametrize("text", [TOP_LEVEL.replace("rwxn XNR XNQ 0.5\n", ""),
                                  TOP_LEVEL + "rwxp XPR XPQ 0.5\n"])
def test_top_level_without_exactly_one_link_fails(text):
    with pytest.raises(bench.BenchError, match="not one"):
        bench.with_quad_drive(text)


def test_top_level_without_its_end_fails():
    with pytest.raises(bench.BenchError, match="not one"):
        bench.with_tank_probe(TOP_LEVEL.replace(".ends enkdoubler20", ".ends"))


# sweep points

def test_sweep_point():
    frequency = np.linspace(9e9, 11e9, 21)
    values = frequency / 1e9 + 1j

    assert bench.at(frequency, values, 10e9) == pytest.approx(10 + 1j)
    with pytest.raises(bench.BenchError, match="no sweep point at 10.05 GHz"):
        bench.at(frequency, values, 10.05e9)


# records

def test_untrimmed_spread_from_trim_logs():
    spread, null_sigma, samples = records.sample_statistics(CASES / "records_run", "tt", 0.35e-3)

    assert samples == 2
    assert spread == pytest.approx(math.sqrt((1e-3 ** 2 + 5e-4 ** 2) / 2))
    nulls = [16 - 0.3 / 0.25, 16 - 0.1 / 0.25]
    assert null_sigma == pytest.approx(abs(nulls[0] - nulls[1]) / math.sqrt(2) * 0.35e-3)


def test_untrimmed_spread_without_samples_fails():
    with pytest.raises(records.RecordError, match="no slow_cold sample"):
        records.sample_statistics(CASES / "records_run", "slow_cold", 0.35e-3)


def test_untrimmed_spread_with_a_short_log_fails(tmp_path):
    folder = tmp_path / "spec" / "trim" / "tt_sample_1"
    folder.mkdir(parents=True)
    lines = (CASES / "records_run" / "spec" / "trim" / "tt_sample_1" / "command.log").read_text().splitlines()
    (folder / "command.log").write_text("\n".join(line for line in lines if "sar_16" not in line))

    with pytest.raises(records.RecordError, match="sar_16"):
        records.sample_statistics(tmp_path, "tt", 0.35e-3)


def test_offset_sigma_scales_with_temperature():
    cold = records.offset_sigma(-40)
    hot = records.offset_sigma(125)

    assert records.offset_sigma(27) == pytest.approx(3.41e-3, rel=0.01)
    assert hot / cold == pytest.approx((125 + 273.15) / (-40 + 273.15))


def test_model_run_without_its_log_fails(tmp_path):
    with pytest.raises(records.RecordError, match="is missing"):
        records.figures(tmp_path)


def test_run_is_named_by_its_command_and_its_folder_in_its_project(tmp_path):
    # CI's clone: the run folder that make check's sign-off run left there
    clone = tmp_path / "ci" / "main"
    (clone / "signoff").mkdir(parents=True)
    (clone / "signoff" / "enkdoubler20.toml").write_text("")
    here = tmp_path / "work" / "main"
    (here / "signoff").mkdir(parents=True)
    (here / "signoff" / "enkdoubler20.toml").write_text("")
    default = "(`signoff run signoff/enkdoubler20.toml`, in `build/signoff/enkdoubler20`)"

    named = records.run_name(str(clone / "build" / "signoff" / "enkdoubler20"), root=here)

    assert f"({named})" == default
    assert records.run_name("build/signoff/enkdoubler20", root=here) == named
    assert records.run_name("../../ci/main/build/signoff/enkdoubler20", root=here) == named
    assert records.run_name("build/h1/run", root=here) == (
        "`signoff run signoff/enkdoubler20.toml --out build/h1/run`, in `build/h1/run`")
    assert str(tmp_path) not in named
    # the committed records name the CI run as the generator does
    for record in ("model-band.md", "trim-yield.md"):
        text = (ROOT / "doc" / record).read_text()
        assert f"the sign-off run {default}" in text
        assert "`/" not in text, f"{record} names an absolute path"


def test_run_in_no_project_fails(tmp_path):
    with pytest.raises(records.RecordError, match="lies in no project"):
        records.run_name(str(tmp_path / "elsewhere" / "run"), root=tmp_path / "main")
