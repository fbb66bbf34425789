import math
import sys
from pathlib import Path

import pytest

from enkdoubler20.session import Session, SessionError, only_at
from enkdoubler20.waveform import read

CASES = Path(__file__).parent / "cases"


def rc_session(folder):
    (folder / "rc.sp").write_text((CASES / "session_rc.sp").read_text())
    return Session("rc.sp", folder, "rc.log")


def test_paused_run_keeps_state_across_a_step(tmp_path):
    with rc_session(tmp_path) as ngspice:
        ngspice.run(["save v(b)", "stop when time > 5n", "tran 10p 20n 0 10p"])
        ngspice.run(["alter v1 dc=1", "delete all", "stop when time > 10n", "resume",
                     "set wr_singlescale", "set wr_vecnames", "wrdata rc.dat v(b)"])
    data = read(tmp_path / "rc.dat")

    # the step lands within one 10 ps step after 5 ns, so v(b) is 1 - exp(-5) at 10 ns
    late = data["time"] >= 10e-9
    assert data["time"][-1] == pytest.approx(10e-9, abs=20e-12)
    assert data["v(b)"][late][0] == pytest.approx(1 - math.exp(-5), abs=2e-3)
    assert max(abs(data["v(b)"][data["time"] < 5e-9])) == 0
    assert "tran" in (tmp_path / "rc.log").read_text()


def test_a_new_run_while_paused_starts_from_the_operating_point(tmp_path):
    with rc_session(tmp_path) as ngspice:
        ngspice.run(["save v(b)", "stop when time > 5n", "tran 10p 20n 0 10p"])
        ngspice.run(["alter v1 dc=1", "delete all", "stop when time > 3n", "tran 10p 20n 0 10p",
                     "set wr_singlescale", "set wr_vecnames", "wrdata rc.dat v(b)"])
    data = read(tmp_path / "rc.dat")

    assert data["time"][0] == 0
    assert data["time"][-1] == pytest.approx(3e-9, abs=20e-12)
    assert min(data["v(b)"]) == pytest.approx(1.0)


@pytest.mark.parametrize("command, reason", [
    ("frobnicate", "no such command"),
    ("print v(nowhere)", "not available"),
    ("alter r9 dc=1", "no such device"),
    ("wrdata rc.dat v(nowhere)", "no such vector"),
])
def test_a_bad_command_fails(tmp_path, command, reason):
    with rc_session(tmp_path) as ngspice:
        with pytest.raises(SessionError, match=reason):
            ngspice.run([command])


def test_a_bad_deck_fails(tmp_path):
    (tmp_path / "bad.sp").write_text((CASES / "session_bad.sp").read_text())
    with pytest.raises(SessionError, match="bad.log"):
        with Session("bad.sp", tmp_path, "bad.log") as ngspice:
            ngspice.run(["op"])


def test_ngspice_that_ends_early_fails(tmp_path):
    with rc_session(tmp_path) as ngspice:
        with pytest.raises(SessionError, match="ended before"):
            ngspice.run(["quit"])


def test_output_without_the_mark_fails(tmp_path):
    # a stand-in that answers with a garbled line and stops
    fake = tmp_path / "fake.py"
    fake.write_text("import sys\nline = sys.stdin.readline()\nprint('garbled', line.strip()[::-1], flush=True)\n")
    (tmp_path / "deck.sp").write_text("unused\n.end\n")
    with pytest.raises(SessionError, match="ended before"):
        Session("deck.sp", tmp_path, "fake.log", command=(sys.executable, str(fake)))


def test_missing_program_fails(tmp_path):
    with pytest.raises(SessionError, match="cannot start"):
        Session("deck.sp", tmp_path, "none.log", command=("no-such-ngspice-here",))


def test_a_nonzero_exit_fails(tmp_path):
    fake = tmp_path / "fake.py"
    fake.write_text("import sys\nfor line in sys.stdin:\n"
                    "    if line.startswith('echo '):\n        print(line[5:].strip(), flush=True)\n"
                    "    if line.startswith('quit'):\n        sys.exit(3)\n")
    (tmp_path / "deck.sp").write_text("unused\n.end\n")
    ngspice = Session("deck.sp", tmp_path, "fake.log", command=(sys.executable, str(fake)))
    ngspice.run(["tran 1p 1n"])
    with pytest.raises(SessionError, match="status 3"):
        ngspice.close()


# benches that run at one frequency

def test_a_bench_runs_at_its_own_frequency(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FIN", raising=False)
    only_at(10e9, "the trim bench")
    monkeypatch.setenv("SIGNOFF_FIN", "1e+10")
    only_at(10e9, "the trim bench")
    monkeypatch.setenv("SIGNOFF_FIN", "10g")
    only_at(10e9, "the trim bench")


@pytest.mark.parametrize("fin, reason", [("9e9", "10 GHz only"), ("10.5g", "10 GHz only"), ("ten", "not a number"), ("", "not a number")])
def test_a_bench_refuses_another_frequency(monkeypatch, fin, reason):
    monkeypatch.setenv("SIGNOFF_FIN", fin)
    with pytest.raises(SessionError, match=reason):
        only_at(10e9, "the trim bench")
