import numpy as np
import pytest

from enkdoubler20.settle import settle_time, worst
from enkdoubler20.waveform import WaveformError

TAU = 0.2e-9
RING = 7.3e9
KICK = 0.5e-9


def ringing(time, tau=TAU):
    elapsed = time - KICK
    decay = np.exp(-np.clip(elapsed, 0.0, None) / tau) * np.cos(2 * np.pi * RING * elapsed)
    return np.where(elapsed >= 0.0, decay, 0.0)


def transient_time(stop, step, seed):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.3, 1.7, int(1.2 * stop / step)))))
    return np.union1d(time[time < stop], [KICK, stop])


def brute_force_settle(fraction, stop=3.5e-9):
    time = np.arange(KICK, stop, 1e-15)
    deviation = np.abs(ringing(time))
    return time[np.flatnonzero(deviation > fraction * deviation.max())[-1]] - KICK


def test_ringing_settles_at_known_time():
    time = transient_time(3.5e-9, 0.5e-12, seed=6)
    expected = brute_force_settle(0.02)

    assert 0.7e-9 < expected < 0.8e-9
    assert settle_time(time, ringing(time), start=KICK) == pytest.approx(expected, abs=0.1e-12)


def test_ringing_about_a_baseline():
    time = transient_time(3.5e-9, 0.5e-12, seed=7)
    expected = brute_force_settle(0.1)

    measured = settle_time(time, 1.2 + 0.05 * ringing(time), start=KICK, fraction=0.1, baseline=1.2)

    assert measured == pytest.approx(expected, abs=0.1e-12)


def test_still_ringing_at_the_end_fails():
    time = transient_time(3.5e-9, 0.5e-12, seed=8)

    with pytest.raises(WaveformError, match="kick.txt: v\\(lop,lon\\).*record end"):
        settle_time(time, ringing(time, tau=5e-9), start=KICK, source="kick.txt: v(lop,lon)")


def test_record_ending_on_a_zero_crossing_fails():
    # The last sample lands inside the band, but the ring has not died down.
    stop = KICK + 20.25 / RING
    time = np.linspace(0.0, stop, 20001)

    assert abs(ringing(time, tau=5e-9)[-1]) < 1e-9
    with pytest.raises(WaveformError, match="settling is not shown"):
        settle_time(time, ringing(time, tau=5e-9), start=KICK)


def test_flat_signal_fails():
    time = np.linspace(0.0, 3e-9, 301)

    with pytest.raises(WaveformError, match="sits at the baseline"):
        settle_time(time, np.full_like(time, 1.2), baseline=1.2)


def test_worst_in_either_order():
    figures = [("v(outp,outn)", 0.16), ("v(lop,lon)", 0.42), ("i_rf", 0.31)]

    assert worst(figures) == ("v(lop,lon)", 0.42)
    assert worst(list(reversed(figures))) == ("v(lop,lon)", 0.42)
    assert worst(dict(figures)) == ("v(lop,lon)", 0.42)
    assert worst({"a": -3.0, "b": -7.0}) == ("a", -3.0)
    assert worst({"b": -7.0, "a": -3.0}) == ("a", -3.0)


def test_worst_with_a_missing_figure_fails():
    with pytest.raises(ValueError, match="i_rf"):
        worst({"v(outp,outn)": 0.16, "i_rf": None})
    with pytest.raises(ValueError, match="i_rf"):
        worst({"i_rf": float("nan"), "v(outp,outn)": 0.16})
    with pytest.raises(ValueError):
        worst({})
