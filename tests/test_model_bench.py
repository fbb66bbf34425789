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


def test_offset_parts_scale_with_temperature():
    units = {"quad": 4, "followers": 8, "rf_pair": 30}
    cold = records.offset_parts(-40, units)
    hot = records.offset_parts(125, units)
    lo = records.offset_parts(27, units)

    assert math.hypot(lo["quad"], lo["followers"]) == pytest.approx(3.41e-3, rel=0.01)
    for part in units:
        assert hot[part] / cold[part] == pytest.approx((125 + 273.15) / (-40 + 273.15))


# unit counts in the netlists

def netlist_copy(folder, name, edit):
    text = edit((ROOT / "spice" / name).read_text())
    (folder / name).write_text(text)
    return folder / name


def doubled_units(text):
    lines = []
    for line in text.splitlines():
        lines.append(line)
        if " npn13G2 " in line and not line.startswith("*"):
            lines.append(line.replace(" ", "b ", 1))
    return "\n".join(lines) + "\n"


def test_unit_counts_of_the_netlists():
    counts = records.unit_counts()

    assert counts["rf_pair"] == 30
    assert counts["quad"] == 4
    assert counts["followers"] >= 1


def test_followers_count_follows_their_netlist(tmp_path):
    path = netlist_copy(tmp_path, "loshift.spice", doubled_units)

    assert records.block_units(path, *records.BLOCKS["followers"][1:]) == 2 * records.unit_counts()["followers"]


def test_pair_of_fewer_units_has_the_larger_offset(tmp_path):
    sixty = records.block_units(netlist_copy(tmp_path, "rfpair.spice", doubled_units), (0,), 2)
    thirty = records.unit_counts()["rf_pair"]
    values = {"v_lo_mv": 370.0, "k_lo_model": 1.33, "tank_rejection_db": 12.0}

    def across(units):
        return abs(records.model.rf_pair_leak(records.pair_sigma(units, 27), 1j * records.RF_PAIR_ACROSS,
                                              values["v_lo_mv"] * 1e-3, values["k_lo_model"], 10 ** (-12 / 20)))

    assert sixty == 60 and thirty == 30
    assert records.pair_sigma(30, 27) == pytest.approx(math.sqrt(2) * records.pair_sigma(60, 27))
    assert records.pair_sigma(60, 27) == pytest.approx(0.472e-3, rel=0.01)
    assert records.offset_parts(27, {"quad": 4, "followers": 8, "rf_pair": 30})["rf_pair"] > records.offset_parts(
        27, {"quad": 4, "followers": 8, "rf_pair": 60})["rf_pair"]
    assert across(30) > across(60)


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("xqp07 XP BP EP VEE npn13G2", "xqp07 XP BP npn13G2"), "line .* is not an npn13G2 unit"),
    (lambda text: text.replace("xqn12 XN BN EN VEE npn13G2 Nx=1", "xqn12 XN BN EN VEE npn13G2 Nx=one"),
     "xqn12 is not one Nx=1 unit"),
    (lambda text: text.replace("xqn12 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u\n", ""),
     "expected 2 devices of equal unit count, found XN: 29, XP: 30"),
    (lambda text: "\n".join(line for line in text.splitlines() if "npn13G2 Nx" not in line), "holds no npn13G2 unit"),
])
def test_garbled_netlist_count_fails(tmp_path, edit, reason):
    path = netlist_copy(tmp_path, "rfpair.spice", edit)

    with pytest.raises(records.RecordError, match=reason):
        records.block_units(path, (0,), 2)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(records.RecordError, match="quad.spice is missing"):
        records.unit_counts(tmp_path)


# yield record on the test run

MODEL_FIGURES = {"k_lo_model": 1.33, "vos_model_mv": 0.4, "v_lo_mv": 370.0, "dac_step_mv": 0.36,
                 "tank_rejection_db": 12.0}
UNITS = {"quad": 4, "followers": 8, "rf_pair": 30}


def test_corner_rows_name_each_part():
    rows = records.corner_rows("tt", records.SEED, CASES / "records_run", MODEL_FIGURES, MODEL_FIGURES, 27.0, UNITS,
                               complex(records.RF_PAIR_ALONG, records.RF_PAIR_ACROSS), count=300)
    block, samples = rows
    parts = block["parts"]

    assert block["source"] == "block statistics" and samples["source"] == "sign-off samples"
    assert parts["rf_pair"] == pytest.approx(records.RF_PAIR_ALONG * records.pair_sigma(30, 27))
    assert block["null"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts.values())))
    assert samples["parts"] is None and samples["rf_across"] is None
    assert 0 < block["rf_across"] < 1e-2
    table = records.yield_table(rows)
    assert len(table) == 2 + 2 + 3
    assert all(line.count("|") == 15 for line in table[:4])


def test_dies_under_the_limit_stay_in_the_record():
    rows = records.corner_rows("tt", records.SEED, CASES / "records_run", MODEL_FIGURES, MODEL_FIGURES, 27.0, UNITS,
                               complex(records.RF_PAIR_ALONG, 40.0), count=300)
    table = records.yield_table(rows)

    assert rows[0]["under"] > 0
    assert f"Missed, with dies below it: {rows[0]['under']} at tt (block statistics)" in table[-2]
    assert rows[0]["after"] < records.LIMIT_DBC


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
