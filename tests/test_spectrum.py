import cmath
import math

import numpy as np
import pytest

from enkdoubler20.spectrum import dbc, dbm, harmonics, spurs, suppression_db
from enkdoubler20.waveform import WaveformError

F0 = 10e9


def jittered_time(stop, step, seed):
    """Time points like a transient run, spread about a mean step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tones(time, components):
    """Sum of cosines, components as {order: (peak volts, phase degrees)}."""
    signal = np.zeros_like(time)
    for order, (amplitude, degrees) in components.items():
        signal += amplitude * np.cos(2 * np.pi * order * F0 * time + math.radians(degrees))
    return signal


def test_power_of_known_amplitude():
    assert round(dbm(0.2828), 1) == -4.0
    assert dbm(0.2828) == pytest.approx(-3.981, abs=0.001)
    assert dbm(0.4) == pytest.approx(-0.969, abs=0.001)
    assert dbm(0.2828, load_ohms=50.0) == pytest.approx(-0.971, abs=0.001)
    assert dbm(-0.2828j) == pytest.approx(-3.981, abs=0.001)


def test_relative_levels_have_the_right_sign():
    assert dbc(0.003, 0.3) == pytest.approx(-40.0)
    assert dbc(0.3, 0.003) == pytest.approx(40.0)
    assert suppression_db(0.003, 0.3) == pytest.approx(40.0)
    assert suppression_db(0.6, 0.3) == pytest.approx(-6.0206, abs=1e-3)


def test_zero_level_fails():
    with pytest.raises(ValueError):
        dbm(0.0)
    with pytest.raises(ValueError):
        dbc(0.1, 0.0)
    with pytest.raises(ValueError):
        dbc(0.0, 0.1)


def test_spurs_of_known_tones():
    time = jittered_time(3e-9, 0.5e-12, seed=2)
    level2 = 0.3
    level1 = level2 * 10 ** (-40 / 20)
    level3 = level2 * 10 ** (-30 / 20)
    vdiff = tones(time, {1: (level1, 25.0), 2: (level2, -60.0), 3: (level3, 130.0)}) + 0.05

    figures = spurs(time, vdiff, F0, 20)

    expected2 = 10 * math.log10(level2 ** 2 / 200 / 1e-3)
    assert figures["p2_dbm"] == pytest.approx(expected2, abs=0.1)
    assert figures["p1_dbm"] == pytest.approx(expected2 - 40, abs=0.1)
    assert figures["p3_dbm"] == pytest.approx(expected2 - 30, abs=0.1)
    assert figures["f1_dbc"] == pytest.approx(40.0, abs=0.1)
    assert figures["f3_dbc"] == pytest.approx(30.0, abs=0.1)


def test_spurs_with_f0_and_2f0_swapped():
    time = jittered_time(3e-9, 0.5e-12, seed=3)
    level1 = 0.3
    level2 = level1 * 10 ** (-40 / 20)
    vdiff = tones(time, {1: (level1, 0.0), 2: (level2, 45.0), 3: (0.3 * 10 ** (-30 / 20), 0.0)})

    figures = spurs(time, vdiff, F0, 20)

    assert figures["p1_dbm"] > figures["p2_dbm"]
    assert figures["p1_dbm"] == pytest.approx(10 * math.log10(0.09 / 200 / 1e-3), abs=0.1)
    assert figures["f1_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["f3_dbc"] == pytest.approx(-10.0, abs=0.1)


def test_phase_is_referred_to_time_zero():
    time = jittered_time(4e-9, 0.5e-12, seed=4)
    time = time[time > 1.234e-9]
    components = {1: (0.05, 33.0), 2: (0.3, -120.0), 3: (0.01, 170.0)}

    phasors = harmonics(time, tones(time, components), F0, 20, orders=(0, 1, 2, 3))

    assert abs(phasors[0]) < 1e-4
    for order, (amplitude, degrees) in components.items():
        assert abs(phasors[order]) == pytest.approx(amplitude, rel=0.005)
        assert math.degrees(cmath.phase(phasors[order])) == pytest.approx(degrees, abs=0.3)


def test_sine_lags_cosine():
    time = np.linspace(0.0, 2e-9, 4001)

    phasor = harmonics(time, 0.2 * np.sin(2 * np.pi * F0 * time), F0, 10, orders=(1,))[1]

    assert math.degrees(cmath.phase(phasor)) == pytest.approx(-90.0, abs=0.1)


def test_window_end_selects_the_cycles():
    time = np.linspace(0.0, 4e-9, 8001)
    amplitude = np.where(time < 2e-9, 0.1, 0.4)

    signal = amplitude * np.cos(4 * np.pi * F0 * time)

    early = harmonics(time, signal, F0, 10, orders=(2,), end=2e-9)
    late = harmonics(time, signal, F0, 10, orders=(2,))

    assert abs(early[2]) == pytest.approx(0.1, rel=1e-3)
    assert abs(late[2]) == pytest.approx(0.4, rel=1e-3)


def test_short_record_fails_naming_it():
    time = jittered_time(1.5e-9, 0.5e-12, seed=5)

    with pytest.raises(WaveformError, match="band.txt: v\\(outp,outn\\)"):
        spurs(time, np.cos(2 * np.pi * F0 * time), F0, 20, source="band.txt: v(outp,outn)")


def test_too_few_points_for_harmonic_fails():
    time = np.linspace(0.0, 2e-9, 2001)

    with pytest.raises(WaveformError, match="too few"):
        harmonics(time, np.cos(2 * np.pi * F0 * time), F0, 10, orders=(1, 5), points_per_cycle=256)
