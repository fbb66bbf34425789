"""The power-down records' reading of run folders and logs, and their judging, on made-up inputs."""

import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from enkdoubler20 import waveform

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "power_records"
_spec = importlib.util.spec_from_file_location("power_records", ROOT / "benches" / "power_records.py")
power_records = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(power_records)


# netlists and decks

def test_header_is_the_deck_above_its_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(power_records, "ROOT", tmp_path)
    shutil.copy(CASES / "run.sp", tmp_path / "run.sp")
    header = power_records.corner_header(Path("."))
    assert header.splitlines()[-1] == ".param vdd=3.135"
    assert ".include cells.spice" not in header
    assert power_records.header_value(header, "vdd") == 3.135
    assert power_records.header_value(header, "temp") == -40


def test_header_file_wins_over_the_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(power_records, "ROOT", tmp_path)
    shutil.copy(CASES / "run.sp", tmp_path / "run.sp")
    (tmp_path / "header.spice").write_text("* tt sample 2\n.temp 27\n.param vdd=3.3\n")
    assert power_records.header_value(power_records.corner_header(Path(".")), "vdd") == 3.3


def test_folder_without_a_netlist_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(power_records, "ROOT", tmp_path)
    with pytest.raises(power_records.RecordError, match="neither header.spice nor run.sp"):
        power_records.corner_header(Path("."))


def test_source_lines_replaced_by_instance_name():
    text = power_records.source_with({"ven": "ven en vcc 0", "vcc": "vcc vccs 0 pwl(0 0 1e-06 3.3)"})
    lines = text.splitlines()
    assert "ven en vcc 0" in lines
    assert "vcc vccs 0 pwl(0 0 1e-06 3.3)" in lines
    assert not any(line.startswith("ven en 0 pwl") for line in lines)
    assert sum(line.startswith("vkick ") for line in lines) == 1
    with pytest.raises(power_records.RecordError, match="0 lines for vnone"):
        power_records.source_with({"vnone": "vnone a 0 1"})


def test_selft_off_on_every_instance_and_no_comment():
    text, count = power_records.with_selft_off((CASES / "run.sp").read_text())
    assert count == 2
    lines = text.splitlines()
    assert "xqtc1 VCC TCB TC VEE npn13G2 Nx=1 le=0.9u we=0.07u selft=0" in lines
    assert "X178 TKN LON XPQ VEE npn13g2 nx=1 selft=0" in lines
    assert "* xqtc9 VCC TCB TC VEE npn13G2 Nx=1 le=0.9u we=0.07u" in lines
    assert not any("selft" in line for line in lines if "sg13_hv_nmos" in line)


def test_pwl_and_code_bits():
    assert power_records.pwl([(0, 3.3), (1e-7, 0)]) == "pwl(0 3.3 1e-07 0)"
    assert power_records.code_bits(22) == "code0=0 code1=1 code2=1 code3=0 code4=1"


# logs

def test_trim_log_gives_code_axis_and_step():
    figures = power_records.trim_figures((CASES / "trim_command.log").read_text(), "trim log")
    assert figures["code"] == 23
    axis = complex(-0.2726 + 1.2358, 0.3593 + 0.9621) * 1e-3
    assert figures["axis"] == pytest.approx(axis)
    assert figures["step"] == pytest.approx(abs(axis) / 8)
    assert figures["held_dbc"] == pytest.approx(57.3731)


def test_trim_log_without_the_upper_reading_fails():
    text = "\n".join(line for line in (CASES / "trim_command.log").read_text().splitlines()
                     if not line.startswith("* sar_24"))
    with pytest.raises(power_records.RecordError, match="no search reading at code 24"):
        power_records.trim_figures(text, "trim log")


def test_trim_log_without_a_code_fails():
    with pytest.raises(power_records.RecordError, match="0 times"):
        power_records.trim_figures("f1_dbc = 50\n", "trim log")


def test_power_post_figures_when_awake():
    figures = power_records.power_figures((CASES / "post_awake.log").read_text())
    assert figures["off_ua"] == pytest.approx(4.156)
    assert figures["wake_ns"] == pytest.approx(431.7)
    assert "error" not in figures


def test_power_post_keeps_the_off_current_when_the_wake_up_fails():
    figures = power_records.power_figures((CASES / "post_asleep.log").read_text())
    assert figures["off_ua"] == pytest.approx(30.1313)
    assert "wake_ns" not in figures
    assert figures["error"].startswith("post.py power:")


def test_nan_messages_counted():
    text = "The temperature limiting function received NaN.\nok\nThe temperature limiting function received NaN.\n"
    assert power_records.nan_count(text) == 2
    assert power_records.nan_count("") == 0


@pytest.mark.parametrize("wake_ns, rounded_ns", [(431.7, 450), (450.0, 450), (450.2, 500), (12, 50)])
def test_wake_rounded_up_to_50_ns(wake_ns, rounded_ns):
    assert power_records.rounded_wake(wake_ns) == pytest.approx(rounded_ns * 1e-9)


# waveforms

def record(columns, time):
    return waveform.Waveforms("made-up.dat", {"time": time, **columns})


def test_supply_current_counts_vcc_and_the_iref_pin():
    time = np.linspace(0, 1e-6, 101)
    data = record({"i(vcc)": np.full(time.size, -5e-6), "i(viref)": np.full(time.size, 2e-6)}, time)
    assert power_records.supply_ua(data, 0.2e-6, 0.4e-6) == pytest.approx(7.0)


def test_crossings_counted_in_a_span():
    flips = np.array([2.995, 6.0, 6.5])
    assert power_records.count_between(flips, 5, 11) == 2


def test_junction_peaks_take_the_worst_device_of_each_group():
    time = np.linspace(0, 1e-9, 11)
    nodes = {name: np.zeros(time.size) for name in power_records.junction_probes()}
    nodes["v(xdut.lon)"] = np.full(time.size, 2.5)
    nodes["v(xdut.tkp)"] = np.full(time.size, 2.2)
    nodes["v(xdut.tkn)"] = np.full(time.size, 2.6)
    nodes["v(xdut.xnq)"] = np.linspace(1.6, 1.8, time.size)
    peaks = power_records.junction_peaks(record(nodes, time), 0, 1e-9)
    vbc, vbe = peaks["quad"]
    assert vbc == pytest.approx(0.3)
    assert vbe == pytest.approx(2.5)
    assert peaks["tank centre"] == (0.0, 0.0)


def test_window_figures_on_a_made_up_doubler():
    f0 = power_records.F0
    time = np.arange(0, 4e-9, 0.25e-12)
    f1 = 0.5e-3 * np.exp(0.3j)
    level = 0.6
    out = level * np.cos(2 * np.pi * 2 * f0 * time) + abs(f1) * np.cos(2 * np.pi * f0 * time + np.angle(f1))
    data = record({"v(outp)": out / 2, "v(outn)": -out / 2}, time)
    axis = 1e-3 * np.exp(0.3j)
    figures = power_records.window_figures(data, 3e-9, axis)
    assert figures["f1_dbc"] == pytest.approx(20 * math.log10(level / abs(f1)), abs=0.01)
    assert figures["p2_dbm"] == pytest.approx(10 * math.log10(level ** 2 / 200 / 1e-3), abs=0.01)
    assert figures["along"] == pytest.approx(abs(f1), rel=1e-3)


# judging

def lo_on_results(current_ua, vbe_off):
    peaks_on = {group: (0.2, 0.9) for group in power_records.JUNCTIONS}
    peaks_off = dict(peaks_on, quad=(0.1, vbe_off))
    results = {}
    for corner in power_records.CORNERS:
        currents = {after: current_ua * (1 + 0.1 * index)
                    for index, after in enumerate(reversed(power_records.LO_TIMES))}
        results[f"lo-on off {corner}"] = {"run": Path(f"build/power-records/lo-on/{corner}/off"),
                                           "currents": currents, "peaks": peaks_off}
        results[f"lo-on on {corner}"] = {"run": Path(f"build/power-records/lo-on/{corner}/on"), "peaks": peaks_on}
    return results


def report_on(results, finished=True):
    records = power_records.Records()
    records.results.update(results)
    return power_records.Report(records, "abc1234", finished)


def test_off_current_and_junctions_that_pass():
    report = report_on(lo_on_results(4.0, 0.85))
    text = "\n".join(report.lo_on())
    assert "FAIL" not in text
    assert "| tt | 5.600 | 5.200 | 4.800 | 4.400 | 4.000 | yes | pass | `build/power-records/lo-on/tt/off` |" in text
    assert not report.failures


def test_failing_rows_print_their_figures():
    report = report_on(lo_on_results(12.5, 0.95))
    text = "\n".join(report.lo_on())
    assert "| 12.500 | yes | FAIL | `build/power-records/lo-on/tt/off` |" in text
    assert "| tt | quad | 0.200 | 0.100 | 0.900 | 0.950 | FAIL |" in text
    assert any("12.500 uA" in failure for failure in report.failures)
    assert any("quad" in failure for failure in report.failures)


def test_a_failed_run_is_a_failure_and_never_a_figure():
    results = lo_on_results(4.0, 0.85)
    results["lo-on off slow_cold"] = power_records.RecordError("ngspice reported 'timestep too small'")
    del results["lo-on off fast_hot"]
    report = report_on(results)
    text = "\n".join(report.lo_on())
    assert "| slow_cold | not run |" in text
    assert "| fast_hot | not run |" in text
    assert any("timestep too small" in failure for failure in report.failures)
    assert any(failure.startswith("lo-on off fast_hot: did not run") for failure in report.failures)


def test_mid_run_judged_against_the_window_before_the_power_down():
    step = 0.2e-3
    held = {"code": 23, "axis": complex(step * 8, 0), "step": step, "held_dbc": 57.4,
            "run": Path("build/power-records/trim/tt/spec/trim/tt_sample_1")}
    window = {"p2_dbm": 2.40, "f1_dbc": 60.0, "along": 0.010e-3, "f0": 0}
    start = power_records.BEFORE_ENDS[-1] + 1.5 * power_records.EDGE + power_records.MID_OFF + 450e-9
    results = {"mid-run tt 1": {"run": Path("build/power-records/mid-run/tt_sample_1"), "trim": held, "wake": 450e-9,
                                "start": start, "first": dict(window, along=0.011e-3),
                                "before": window, "after": dict(window, p2_dbm=2.1, along=0.035e-3)},
               "mid-run tt 2": {"run": Path("build/power-records/mid-run/tt_sample_2"), "trim": held, "wake": 450e-9,
                                "start": start, "first": window, "before": window,
                                "after": dict(window, p2_dbm=0.9, f1_dbc=33.0)}}
    report = report_on(results)
    text = "\n".join(report.mid_run())
    assert "| tt | 1 | 23 | 450.5 | 2.400 | -0.300 | +0.000 | 60.0 | +0.125 | -0.005 | FAIL |" in text
    assert "| tt | 2 | 23 | 450.5 | 2.400 | -1.500 | +0.000 | 33.0 | +0.000 | +0.000 | FAIL |" in text
    failures = [failure for failure in report.failures if failure.startswith("mid-run power-down")]
    assert "along change" in failures[0] and "2f0 change" not in failures[0]
    assert "2f0 change" in failures[1] and "f0 after" in failures[1]


def test_unfinished_document_says_so(tmp_path):
    text = report_on({}, finished=False).text()
    assert "still running" in text
    assert "not finished yet" in text
