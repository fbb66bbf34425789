"""The top bench's post-processing on synthetic top.dat files at known input frequencies."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from enkdoubler20 import session
from test_spectrum import jittered_time

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("post_bench", ROOT / "benches" / "post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

# what the synthetic doubler puts out: 2f0 at 0.3 V peak differential, f0 40 dB and 3f0 30 dB under it,
# an LO of 0.35 V peak, an RF current 7 deg off quadrature with it at the pins and a third harmonic,
# and a quad output DC term that puts the error at 11 deg
LEVEL_2 = 0.3
F1_DBC = 40.0
F3_DBC = 30.0
LO_PEAK = 0.35
LO_DEG = 37.0
QUAD_ERR_DEG = 7.0
DC_ERR_DEG = 11.0
I_BIAS = 2.2e-3
I_PEAK = 1.0e-3
I3_PEAK = 0.3e-3
I3_DEG = 40.0
TEMP_C = 27.0
TANK_OHMS = 293.0
TANK_OFFSET = 0.2e-3
ICC = 25e-3
SETTLE = 1.95e-9
NAMES = ["time", "v(outp)", "v(outn)", "v(vcc)", "i(vcc)", "v(xdut.lop)", "v(xdut.lon)", "v(xdut.xpr)",
         "v(xdut.xpq)", "v(xdut.xnr)", "v(xdut.xnq)", "v(xdut.tkp)", "v(xdut.tkn)", "v(xdut.emp)", "v(xdut.emn)",
         "v(xdut.xlo.ep)", "v(xdut.xlo.en)", "v(xdut.xbuf.cb)", "v(xdut.xbias.cb)", "v(xdut.vbrf)",
         "v(xdut.tc)", "v(xdut.xcore.dum)", "l.xdut.xlt.lhalfa#branch", "l.xdut.xlt.lhalfb#branch", "i(vrtankcopy)"]


def quad_dc(error_deg=DC_ERR_DEG, polarity=1):
    """The quad's output DC term that the model's equations give for an error lagging by error_deg."""
    a1, a3 = post.model.switching_coefficients(LO_PEAK, TEMP_C)
    third = 0.5 * a3 * polarity * I3_PEAK * math.cos(math.radians(I3_DEG))
    return -polarity * math.sin(math.radians(error_deg)) * a1 * I_PEAK / 2 + third


def top_record(f0, stop=4e-9, seed=7):
    """Vectors of a top bench run at input frequency f0, as the deck's probes name them.

    Until SETTLE the output carries a further 2f0 tone, which a window reaching into the
    settling would see.
    """
    time = jittered_time(stop, 0.5e-12, seed)
    if time[-1] < stop:
        time = np.append(time, stop)
    phase = 2 * np.pi * f0 * time
    settling = np.where(time < SETTLE, 0.1, 0.0)
    vdiff = ((LEVEL_2 + settling) * np.cos(2 * phase - math.radians(60))
             + LEVEL_2 * 10 ** (-F1_DBC / 20) * np.cos(phase + math.radians(25))
             + LEVEL_2 * 10 ** (-F3_DBC / 20) * np.cos(3 * phase + math.radians(130)))
    lo = LO_PEAK * np.cos(phase + math.radians(LO_DEG))
    i_rf = (I_PEAK * np.cos(phase + math.radians(LO_DEG - 90 - QUAD_ERR_DEG))
            + I3_PEAK * np.cos(3 * phase + math.radians(3 * LO_DEG + I3_DEG)))
    flat = np.ones_like(time)
    # the quad draws quad_dc() more from TKP than from TKN; TKN sits TANK_OFFSET over TKP, so
    # the load resistors carry part of it, and the inductors carry a 2f0 current too
    inductors = -(quad_dc() - TANK_OFFSET / TANK_OHMS) / 2 + 1e-3 * np.cos(2 * phase)
    xpr = 1.65 + 0.02 * np.cos(phase)
    xnr = 1.65 - 0.02 * np.cos(phase)
    vectors = {
        "time": time,
        "v(outp)": 1.55 + vdiff / 2, "v(outn)": 1.55 - vdiff / 2,
        "v(vcc)": 3.3 * flat, "i(vcc)": -ICC * flat,
        "v(xdut.lop)": 2.48 + lo / 2, "v(xdut.lon)": 2.48 - lo / 2,
        "v(xdut.xpr)": xpr, "v(xdut.xpq)": xpr + post.WIRE_OHMS * (I_BIAS + i_rf / 2),
        "v(xdut.xnr)": xnr, "v(xdut.xnq)": xnr + post.WIRE_OHMS * (I_BIAS - i_rf / 2),
        "v(xdut.tkp)": 2.45 * flat, "v(xdut.tkn)": (2.45 + TANK_OFFSET) * flat,
        "v(xdut.emp)": 0.85 * flat, "v(xdut.emn)": 0.85 * flat,
        "v(xdut.xlo.ep)": 2.5 * flat, "v(xdut.xlo.en)": 2.5 * flat, "v(xdut.xbuf.cb)": 2.9 * flat,
        "v(xdut.xbias.cb)": 1.7 * flat, "v(xdut.vbrf)": 1.6 * flat,
        "v(xdut.tc)": 2.6 * flat, "v(xdut.xcore.dum)": 0.75 * flat,
        "l.xdut.xlt.lhalfa#branch": inductors, "l.xdut.xlt.lhalfb#branch": inductors,
        "i(vrtankcopy)": -post.TANK_COPY_VOLTS / TANK_OHMS * flat,
    }
    return vectors


def write_table(path, vectors, names=NAMES):
    """An ngspice wrdata table with wr_singlescale and wr_vecnames, as in test_waveform."""
    lines = [" " + "  ".join(f"{name:<15}" for name in names)]
    lines += [" " + "  ".join(f"{value:.10e}" for value in row) for row in zip(*(vectors[name] for name in names))]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder for the post command, with no fin set by the run."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", f"{TEMP_C:g}")
    monkeypatch.delenv("SIGNOFF_FIN", raising=False)
    return tmp_path


def failure():
    with pytest.raises(SystemExit) as stop:
        post.main(["post.py", "top"])
    return str(stop.value.code)


def expected_p2_dbm():
    return 10 * math.log10(LEVEL_2 ** 2 / 200 / 1e-3)


@pytest.mark.parametrize("f0, fin, cycles", [
    (10e9, None, 20),                  # the deck's own 10 GHz
    (10e9, "10g", 20),
    (9e9, "9000000000.0", 18),         # as signoff sets it for --at fin=9e9
    (9.5e9, "9.5G", 19),
    (10.5e9, "10.5e9", 20),
])
def test_top_measures_at_the_runs_frequency(run, monkeypatch, capsys, f0, fin, cycles):
    write_table(run / "top.dat", top_record(f0))
    if fin is not None:
        monkeypatch.setenv("SIGNOFF_FIN", fin)

    post.main(["post.py", "top"])

    printed = capsys.readouterr().out
    figures = {name.strip(): float(value) for name, value in
               (line.split("=") for line in printed.splitlines() if not line.startswith("*"))}
    assert f"* fin {f0 / 1e9:g} GHz" in printed
    assert f"last {cycles} cycles" in printed
    assert figures["p2f0_dbm"] == pytest.approx(expected_p2_dbm(), abs=0.02)
    assert figures["p1_dbm"] == pytest.approx(expected_p2_dbm() - F1_DBC, abs=0.05)
    assert figures["f1_dbc"] == pytest.approx(F1_DBC, abs=0.05)
    assert figures["f3_dbc"] == pytest.approx(F3_DBC, abs=0.05)
    assert figures["quad_err_deg"] == pytest.approx(DC_ERR_DEG, abs=0.05)
    assert figures["quad_signed_deg"] == pytest.approx(DC_ERR_DEG, abs=0.05)
    assert figures["quad_pin_deg"] == pytest.approx(QUAD_ERR_DEG, abs=0.05)
    assert figures["lo_mv"] == pytest.approx(LO_PEAK * 1e3, rel=1e-3)
    assert figures["icc_ma"] == pytest.approx(ICC * 1e3)
    assert figures["irf_bias_ma"] == pytest.approx(I_BIAS * 1e3, abs=0.01)
    theta = np.linspace(0, 2 * np.pi, 100001)
    swing = np.max(np.abs(I_PEAK * np.cos(theta) + I3_PEAK * np.cos(3 * theta + math.radians(
        3 * (90 + QUAD_ERR_DEG) + I3_DEG))))
    assert figures["irf_min_ma"] == pytest.approx((I_BIAS - swing / 2) * 1e3, abs=0.01)


def test_window_keeps_out_of_the_settling(run, monkeypatch):
    # 20 cycles at 9 GHz would start at 1.78 ns, inside the settling; the bench takes 18 after 2 ns
    write_table(run / "top.dat", top_record(9e9))
    monkeypatch.setenv("SIGNOFF_FIN", "9g")
    data = post.waveform.read(run / "top.dat")

    assert post.top_window(data, 9e9, "SIGNOFF_FIN") == 18
    assert post.large_signal(data, 9e9, TEMP_C, 20)["p2_dbm"] > expected_p2_dbm() + 0.1
    assert post.top()["p2f0_dbm"] == pytest.approx(expected_p2_dbm(), abs=0.02)


def test_record_at_another_frequency_than_the_runs_is_refused(run, monkeypatch):
    # a 9 GHz record read as the deck's 10 GHz was the old fault: 2f0 near -96 dBm
    write_table(run / "top.dat", top_record(9e9))

    message = failure()

    assert "post.py top:" in message
    assert "the LO runs at 9 GHz, but the run's fin is 10 GHz (top.sp's .param fin)" in message

    monkeypatch.setenv("SIGNOFF_FIN", "10.5g")
    assert "the LO runs at 9 GHz, but the run's fin is 10.5 GHz (SIGNOFF_FIN)" in failure()


def test_frequency_the_bench_does_not_handle_is_refused(run, monkeypatch):
    write_table(run / "top.dat", top_record(4e9))
    monkeypatch.setenv("SIGNOFF_FIN", "4g")

    assert "leaves 8 whole cycles after the 2 ns of settling" in failure()
    assert "does not measure below 5 GHz" in failure()


def test_time_steps_too_coarse_for_3f0_are_refused(run, monkeypatch):
    write_table(run / "top.dat", top_record(40e9))
    monkeypatch.setenv("SIGNOFF_FIN", "40g")

    assert "time steps of" in failure() and "the top bench needs 16" in failure()


@pytest.mark.parametrize("setup, message", [
    ("missing", "top.dat: waveform file not found"),
    ("empty", "top.dat: waveform file is empty"),
    ("garbled number", "top.dat, line 5: '2.4O' in v(xdut.lop) is not a number"),
    ("short row", "top.dat, line 9: 24 fields where the header names 25"),
    ("no lo", "top.dat: no vector 'v(xdut.lop)'"),
    ("dead lo", "rising zero crossings after 2 ns, too few to tell the LO's frequency"),
    ("bad fin", "SIGNOFF_FIN: 'ten GHz' is not a number"),
    ("no tank inductor", "top.dat: no vector 'l.xdut.xlt.lhalfb#branch'"),
    ("no tank copy", "top.dat: no vector 'i(vrtankcopy)'"),
    ("dead tank copy", "the tank resistor copy reads"),
    ("no temperature", "SIGNOFF_TEMP is not set and"),
    ("bad temperature", "SIGNOFF_TEMP reads 'cold', not a temperature"),
])
def test_garbled_or_missing_input_fails(run, monkeypatch, setup, message):
    vectors = top_record(10e9)
    path = run / "top.dat"
    if setup == "empty":
        path.write_text("")
    elif setup == "garbled number":
        write_table(path, vectors)
        lines = path.read_text().splitlines()
        fields = lines[4].split()
        fields[NAMES.index("v(xdut.lop)")] = "2.4O"
        lines[4] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    elif setup == "short row":
        write_table(path, vectors)
        lines = path.read_text().splitlines()
        lines[8] = " ".join(lines[8].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    elif setup == "no lo":
        write_table(path, vectors, [name for name in NAMES if name != "v(xdut.lop)"])
    elif setup == "dead lo":
        vectors["v(xdut.lop)"] = vectors["v(xdut.lon)"].copy()
        write_table(path, vectors)
    elif setup == "bad fin":
        write_table(path, vectors)
        monkeypatch.setenv("SIGNOFF_FIN", "ten GHz")
    elif setup.startswith("no tank"):
        missing = "i(vrtankcopy)" if setup.endswith("copy") else "l.xdut.xlt.lhalfb#branch"
        write_table(path, vectors, [name for name in NAMES if name != missing])
    elif setup == "dead tank copy":
        vectors["i(vrtankcopy)"] = 0 * vectors["i(vrtankcopy)"]
        write_table(path, vectors)
    elif setup == "no temperature":
        write_table(path, vectors)
        monkeypatch.delenv("SIGNOFF_TEMP")
    elif setup == "bad temperature":
        write_table(path, vectors)
        monkeypatch.setenv("SIGNOFF_TEMP", "cold")

    assert message in failure()


@pytest.mark.parametrize("error_deg", [11.0, -6.0, 0.5])
@pytest.mark.parametrize("polarity", [1, -1])
def test_quadrature_from_the_dc_term(error_deg, polarity):
    """The model's equations backwards: a lag or a lead, with the RF current of either polarity."""
    a1, a3 = post.model.switching_coefficients(LO_PEAK, TEMP_C)
    i_rf = polarity * I_PEAK * complex(math.cos(math.radians(-90 - QUAD_ERR_DEG)),
                                       math.sin(math.radians(-90 - QUAD_ERR_DEG)))
    i_rf3 = polarity * I3_PEAK * complex(math.cos(math.radians(I3_DEG)), math.sin(math.radians(I3_DEG)))
    signed = post.dc_term_quadrature(i_rf, i_rf3, quad_dc(error_deg, polarity), LO_PEAK, TEMP_C)
    assert signed == pytest.approx(error_deg, abs=1e-6)
    # the third harmonic's part left in, or the DC term doubled, reads off by more than a degree
    assert abs(post.dc_term_quadrature(i_rf, 0j, quad_dc(error_deg, polarity), LO_PEAK, TEMP_C) - error_deg) > 1
    assert abs(post.dc_term_quadrature(i_rf, i_rf3, 2 * quad_dc(error_deg, polarity), LO_PEAK, TEMP_C)
               - error_deg) > 1


@pytest.mark.parametrize("i_rf, i_dc, message", [
    (0j, 1e-4, "no phase"),
    (1e-3j, 1e-3, "too large"),
    (complex("nan"), 1e-4, "not finite"),
    (1e-3j, float("inf"), "not finite"),
])
def test_quadrature_from_a_bad_dc_term_fails(i_rf, i_dc, message):
    with pytest.raises(ValueError, match=message):
        post.dc_term_quadrature(i_rf, 0j, i_dc, LO_PEAK, TEMP_C)


def test_temperature_of_a_run(tmp_path):
    assert post.run_temperature(tmp_path, {"SIGNOFF_TEMP": "-40"}) == -40
    (tmp_path / "run.sp").write_text("* run at slow_cold\n.temp 125\n.param vdd=3.135\n")
    assert post.run_temperature(tmp_path, {}) == 125
    (tmp_path / "run.sp").write_text("* run\n.temp 125\n.temp 27\n")
    with pytest.raises(ValueError, match="2 times"):
        post.run_temperature(tmp_path, {})
    with pytest.raises(ValueError, match="cannot be read"):
        post.run_temperature(tmp_path / "missing", {})


@pytest.mark.parametrize("text, value", [
    ("10g", 10e9), ("10G", 10e9), ("9.5e9", 9.5e9), ("9000000000.0", 9e9), ("10GHz", 10e9),
    ("10000meg", 10e9), ("1e10", 10e9), (".5g", 0.5e9),
])
def test_spice_numbers(text, value):
    assert session.frequency(text, "fin") == pytest.approx(value)


@pytest.mark.parametrize("text", ["ten", "", "1.2.3", "-10g", "0", "g10", "10 g"])
def test_bad_spice_numbers_fail(text):
    with pytest.raises(ValueError, match="fin"):
        session.frequency(text, "fin")


def test_frequency_of_the_run():
    assert post.run_frequency({}) == (10e9, "top.sp's .param fin")
    assert post.run_frequency({"SIGNOFF_FIN": "9000000000.0"}) == (9e9, "SIGNOFF_FIN")


def test_deck_without_one_fin_fails(tmp_path):
    deck = tmp_path / "top.sp"
    deck.write_text("title\n.param ain=0.4472\n.end\n")
    with pytest.raises(ValueError, match="sets fin 0 times"):
        post.run_frequency({}, deck)
    deck.write_text("title\n.param fin=10g\n.param fin=9g ain=1\n.end\n")
    with pytest.raises(ValueError, match="sets fin 2 times"):
        post.run_frequency({}, deck)
    with pytest.raises(ValueError, match="cannot be read"):
        post.run_frequency({}, tmp_path / "missing.sp")


def test_quad_base_collector_peak(run):
    """LOP peaks at 2.655 V while TKN dips to 2.30 V, so the quad's Vbc peaks at 0.355 V."""
    vectors = top_record(10e9)
    phase = 2 * np.pi * 10e9 * vectors["time"]
    vectors["v(xdut.tkp)"] = 2.45 + 0.15 * np.cos(2 * phase)
    vectors["v(xdut.tkn)"] = 2.45 - 0.15 * np.cos(2 * phase)
    write_table(run / "top.dat", vectors)
    late = vectors["time"] >= 2e-9
    data = post.waveform.read(run / "top.dat")
    lo = LO_PEAK * np.cos(phase + math.radians(LO_DEG))
    expected = np.max(np.maximum(2.48 + lo / 2, 2.48 - lo / 2)[late] - np.minimum(vectors["v(xdut.tkp)"], vectors["v(xdut.tkn)"])[late])
    assert post.quad_vbc_max(data, data["time"] >= 2e-9) == pytest.approx(expected, abs=2e-3)
    assert 0.30 < expected < 0.36


@pytest.mark.parametrize("hot", [9.5e9, 10.5e9])
def test_band_returns_the_worst_vce_and_vbc(run, hot):
    """The buffer's collector sits 0.2 V higher at one end of the band, and that run sets vce_max."""
    for f0 in (9.5e9, 10e9, 10.5e9):
        vectors = top_record(f0, stop=4e-9 if f0 == 10e9 else (4.106e-9 if f0 < 10e9 else 3.905e-9))
        if f0 == hot:
            vectors["v(xdut.xbuf.cb)"] = vectors["v(xdut.xbuf.cb)"] + 0.2
            vectors["v(xdut.tkn)"] = vectors["v(xdut.tkn)"] - 0.1
            vectors["v(xdut.tkp)"] = vectors["v(xdut.tkp)"] - 0.1
        write_table(run / f"band_{round(f0 / 1e8)}.dat", vectors)
    figures = post.band()
    outn_low = 1.55 - LEVEL_2 / 2 * (1 + 10 ** (-F1_DBC / 20) + 10 ** (-F3_DBC / 20))
    assert figures["vce_max_v"] == pytest.approx(3.1 - outn_low, abs=0.02)
    assert figures["quad_vbc_max_v"] == pytest.approx(2.48 + LO_PEAK / 2 - 2.35, abs=0.01)


def test_band_with_a_missing_record_fails(run):
    write_table(run / "band_95.dat", top_record(9.5e9, stop=4.106e-9))
    write_table(run / "band_100.dat", top_record(10e9))
    with pytest.raises(SystemExit):
        post.main(["post.py", "band"])


# power bench

POWER_DOWN, POWER_UP, POWER_STOP = 0.1e-6, 3.1e-6, 4.6e-6
OFF_SUPPLY, OFF_IREF = 2.0e-6, 0.5e-6


def power_record(tau_dac=60e-9, rises=1):
    """EN low from 0.1 to 3.1 us; every level back with its own first-order rise, the DAC's slowest."""
    time = np.union1d(np.linspace(0, POWER_STOP, 4601), POWER_UP + np.geomspace(1e-12, 1e-9, 50))
    enable = np.where((time > POWER_DOWN) & (time < POWER_UP), 0.0, 3.3)
    if rises > 1:
        enable = np.where((time > 3.5e-6) & (time < 3.51e-6), 0.0, enable)

    def level(on, off, tau):
        back = off + (on - off) * (1 - np.exp(-np.clip(time - POWER_UP, 0, None) / tau))
        return np.where(time < POWER_DOWN, on, np.where(time < POWER_UP, off, back))

    vectors = {"time": time, "v(en)": enable,
               "i(vcc)": level(-25e-3, -OFF_SUPPLY, 40e-9), "i(viref)": level(100e-6, OFF_IREF, 20e-9),
               "v(xdut.vbrf)": level(1.6, 2.8, 40e-9)}
    for name, vector in post.POWER_CURRENTS.items():
        if name != "vbrf":
            vectors[vector] = level(2e-3, 0.0, 40e-9)
    lop = level(2.5, 2.9, 40e-9)
    vectors.update({"v(xdut.lop)": lop, "v(xdut.lon)": lop, "v(xdut.xlo.en)": lop,
                    "v(xdut.xlo.ep)": lop + level(6e-3, 0.0, tau_dac)})
    # every npn13G2 group's nets: Vce 0.4 to 1.4 V on, and VBRF's follower 1.2 V on and 0.3 V off
    vectors.update({"v(vcc)": np.full_like(time, 3.3), "v(outp)": level(1.8, 3.0, 40e-9),
                    "v(outn)": level(1.8, 3.0, 40e-9), "v(xdut.xpr)": level(1.65, 2.7, 40e-9),
                    "v(xdut.xnr)": level(1.65, 2.7, 40e-9), "v(xdut.emp)": level(0.85, 2.0, 40e-9),
                    "v(xdut.emn)": level(0.85, 2.0, 40e-9), "v(xdut.xpq)": level(1.65, 2.7, 40e-9),
                    "v(xdut.xnq)": level(1.65, 2.7, 40e-9), "v(xdut.tkp)": level(2.45, 3.1, 40e-9),
                    "v(xdut.tkn)": level(2.45, 3.1, 40e-9), "v(xdut.xbuf.cb)": level(2.6, 3.2, 40e-9),
                    "v(xdut.xbias.cb)": level(2.8, 3.1, 40e-9), "v(xdut.tc)": level(2.5, 3.0, 40e-9),
                    "v(xdut.xcore.dum)": level(0.75, 0.0, 40e-9)})
    return vectors


def test_power_reads_the_largest_vce_through_the_wake_up(run, capsys):
    """VBRF's follower sees 2.1 V for 2 ns, 100 ns after EN rises; every other group stays lower."""
    vectors = power_record()
    time = vectors["time"]
    spike = (time > POWER_UP + 100e-9) & (time < POWER_UP + 102e-9)
    vectors["v(xdut.vbrf)"] = np.where(spike, 1.0, vectors["v(xdut.vbrf)"])
    vectors["v(xdut.xbias.cb)"] = np.where(spike, 3.1, vectors["v(xdut.xbias.cb)"])
    write_table(run / "power.dat", vectors, list(vectors))
    figures = post.power()
    assert figures["vce_max_v"] == pytest.approx(2.1, abs=1e-6)
    printed = capsys.readouterr().out
    assert "bias 2.100 V at +10" in printed
    assert "rfpair_p 0.800 V" in printed


def test_power_without_a_groups_nets_fails(run):
    vectors = power_record()
    del vectors["v(xdut.tc)"]
    write_table(run / "power.dat", vectors, list(vectors))
    with pytest.raises(SystemExit, match="v\\(xdut.tc\\)"):
        post.main(["post.py", "power"])


def test_power_reads_the_off_current_and_the_slowest_level(run, capsys):
    vectors = power_record()
    write_table(run / "power.dat", vectors, list(vectors))
    figures = post.power()
    assert figures["off_ua"] == pytest.approx((OFF_SUPPLY + OFF_IREF) * 1e6, rel=1e-6)
    # the DAC difference is the slowest, to 0.1 code of 31 units
    assert figures["wake_ns"] == pytest.approx(60 * math.log(6e-3 / (0.1 * 2 * 6e-3 / 31)), rel=0.02)
    assert "slowest: dac_difference" in capsys.readouterr().out


def test_power_with_a_second_en_edge_fails(run):
    vectors = power_record(rises=2)
    write_table(run / "power.dat", vectors, list(vectors))
    with pytest.raises(post.waveform.WaveformError):
        post.power()


def test_power_that_has_not_settled_fails(run):
    vectors = power_record(tau_dac=400e-9)
    write_table(run / "power.dat", vectors, list(vectors))
    with pytest.raises(post.waveform.WaveformError):
        post.power()


# wake bench

WAKE_UP, WAKE_STOP = 5e-9, 260e-9


def wake_record(tau=30e-9, start_high=False):
    """EN low from the operating point and rising at 5 ns; every level back with a first-order rise."""
    time = np.linspace(0, WAKE_STOP, 26001)
    enable = np.where(time < WAKE_UP, 0.0, 3.465)
    if start_high:
        enable = np.where(time < 1e-9, 3.465, enable)

    def level(on, off):
        return off + (on - off) * (1 - np.exp(-np.clip(time - WAKE_UP, 0, None) / tau))

    vectors = {"time": time, "v(en)": enable, "i(vcc)": level(-29.5e-3, -0.1e-6),
               "v(xdut.vbrf)": level(1.84, 3.18)}
    # every npn13G2 group's nets: Vce 0.5 to 1.2 V on, and the RF pair 1.1 V
    vectors.update({"v(vcc)": np.full_like(time, 3.465), "v(outp)": level(2.0, 3.0), "v(outn)": level(2.0, 3.0),
                    "v(xdut.xpr)": level(2.04, 2.8), "v(xdut.xnr)": level(2.04, 2.8),
                    "v(xdut.emp)": level(0.94, 2.6), "v(xdut.emn)": level(0.94, 2.6),
                    "v(xdut.xpq)": level(2.04, 2.8), "v(xdut.xnq)": level(2.04, 2.8),
                    "v(xdut.tkp)": level(2.7, 3.1), "v(xdut.tkn)": level(2.7, 3.1),
                    "v(xdut.xlo.ep)": level(2.6, 3.0), "v(xdut.xlo.en)": level(2.6, 3.0),
                    "v(xdut.xbuf.cb)": level(2.7, 3.2), "v(xdut.xbias.cb)": level(2.75, 3.4),
                    "v(xdut.tc)": level(2.7, 3.0), "v(xdut.xcore.dum)": level(0.53, 0.0)})
    return vectors


def write_wake(run, vectors):
    write_table(run / "wake.dat", vectors, list(vectors))
    on = {"v-sweep": np.array([1.2]), "v(xdut.vbrf)": np.array([1.84]), "i(vcc)": np.array([-29.5e-3])}
    write_table(run / "wake_on.dat", on, list(on))


def test_wake_reads_the_largest_vce_through_the_wake_up(run, capsys):
    """The RF pair sees 1.7 V for 2 ns, 110 ns after EN rises; every other group stays lower."""
    vectors = wake_record()
    time = vectors["time"]
    sag = (time > WAKE_UP + 110e-9) & (time < WAKE_UP + 112e-9)
    vectors["v(xdut.emp)"] = np.where(sag, vectors["v(xdut.xpr)"] - 1.7, vectors["v(xdut.emp)"])
    write_wake(run, vectors)
    figures = post.wake()
    assert figures["vce_max_v"] == pytest.approx(1.7, abs=1e-6)
    printed = capsys.readouterr().out
    assert "rfpair_p 1.700 V at +11" in printed
    assert "rfpair_n 1.100 V" in printed


def test_wake_that_ends_before_the_on_state_fails(run):
    write_wake(run, wake_record(tau=80e-9))
    with pytest.raises(post.waveform.WaveformError, match="not over"):
        post.wake()


def test_wake_from_en_high_fails(run):
    write_wake(run, wake_record(start_high=True))
    with pytest.raises(post.waveform.WaveformError, match="does not rise once from low"):
        post.wake()


def test_wake_without_the_on_state_fails(run):
    write_wake(run, wake_record())
    (run / "wake_on.dat").unlink()
    with pytest.raises(SystemExit, match="wake_on.dat"):
        post.main(["post.py", "wake"])
