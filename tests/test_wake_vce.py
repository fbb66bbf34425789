"""The wake-up Vce record's decks and judging, on made-up inputs."""

import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "power_records"
sys.path.insert(0, str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("wake_vce", ROOT / "benches" / "wake_vce.py")
wake_vce = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(wake_vce)

GROUPS = {"rfpair_p": (1.40, 1e-7), "bias": (1.10, 1.1e-7)}
LEVELS = {wake_vce.TAIL: 6.0e-3, wake_vce.VBRF: 1.84}


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    """A run folder as signoff leaves it (run.sp with the corner's header, and cells.spice) and the bench's source."""
    monkeypatch.setattr(wake_vce, "ROOT", tmp_path)
    monkeypatch.setattr(wake_vce.power_records, "ROOT", tmp_path)
    shutil.copy(CASES / "run.sp", tmp_path / "run.sp")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "source.inc", tmp_path / "benches" / "source.inc")
    return Path(".")


def lines_of(deck):
    return deck.text("run").splitlines()


def test_en_case_drives_en_through_1_kohm(netlist):
    case = wake_vce.Case("en", "EN through 1 kohm, 1 us edges", edge=1e-6)
    lines = lines_of(wake_vce.deck(case, netlist))
    assert "ven ens 0 pwl(0 3.465 1e-07 3.465 1.1e-06 0 3.1e-06 0 4.1e-06 3.465)" in lines
    assert "ren ens en 1000" in lines
    assert not any(line.startswith("ven en 0") for line in lines)
    assert any(line.endswith("benches/code.inc") for line in lines)
    assert "tran 5e-10 5.6e-06 0 5e-10" in lines


def test_ramp_case_ties_en_and_the_code_pins_to_vcc(netlist):
    case = wake_vce.Case("ramp", "VCC from 0 V over 20 ns", ramp=20e-9)
    lines = lines_of(wake_vce.deck(case, netlist))
    assert "vcc vccs 0 pwl(0 0 2e-08 3.465)" in lines
    assert "ven en vcc 0" in lines
    assert [line for line in lines if line.startswith("vt")] == [f"vt{bit} t{bit}s vcc 0" for bit in range(5)]
    assert not any(line.endswith("benches/code.inc") for line in lines)


def test_every_groups_nets_are_saved(netlist):
    case = wake_vce.Case("en", "EN", edge=10e-9)
    save = next(line for line in lines_of(wake_vce.deck(case, netlist)) if line.startswith("save "))
    for collector, emitter in wake_vce.post.vce_pairs().values():
        assert collector in save.split()
        assert emitter is None or emitter in save.split()


def result(peaks=GROUPS, final=LEVELS, error=""):
    return wake_vce.Result("tt", -40.0, "case", Path("run"), dict(peaks), dict(final), error)


def test_a_run_under_the_limit_and_settled_passes():
    assert wake_vce.verdicts(result(), result()) == []


def test_a_group_at_the_limit_fails():
    failed = wake_vce.verdicts(result(peaks={**GROUPS, "bias": (1.6, 1e-7)}), result())
    assert failed == ["bias reaches 1.600 V"]


def test_a_level_off_the_benchs_fails():
    failed = wake_vce.verdicts(result(final={**LEVELS, wake_vce.VBRF: 1.80}), result())
    assert len(failed) == 1 and failed[0].startswith(f"{wake_vce.VBRF} ends at 1.8")


def test_a_run_that_did_not_finish_fails():
    assert wake_vce.verdicts(result(error="ngspice exited with status 1"), result()) == ["ngspice exited with status 1"]
