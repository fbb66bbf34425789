import numpy as np
import pytest

from enkdoubler20.settle import band_entry, band_exit, crossings, settle_time, time_average, worst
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


# time averages and band entry for the power bench

def test_time_average_weights_fine_steps_no_more_than_coarse_ones():
    time = np.concatenate((np.linspace(0, 1e-6, 11), np.linspace(1.0001e-6, 1.001e-6, 1000)))
    values = np.where(time > 1e-6, 5.0, 1.0)
    assert time_average(time, values, 0.0, 1e-6) == pytest.approx(1.0)
    assert time_average(time, values, 0.0, 1.001e-6) == pytest.approx(1.0 + 4.0 * 1e-9 / 1.001e-6, rel=1e-3)


def test_time_average_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(WaveformError):
        time_average(time, np.ones_like(time), 0.5e-6, 2e-6)


def test_band_entry_of_a_first_order_rise():
    time = np.linspace(0, 3e-6, 30001)
    start, tau = 0.5e-6, 100e-9
    values = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    entry = band_entry(time, values, start, 0.01, 100e-9, 300e-9)
    assert entry == pytest.approx(tau * np.log(100), rel=1e-3)


def test_band_entry_of_a_level_that_never_leaves_is_zero():
    time = np.linspace(0, 3e-6, 301)
    assert band_entry(time, np.ones_like(time), 1e-6, 0.01, 100e-9, 300e-9) == 0.0


@pytest.mark.parametrize("tau", [0.28e-6, 1.0e-6])
def test_band_entry_too_near_the_end_fails(tau):
    time = np.linspace(0, 3e-6, 30001)
    values = np.where(time > 0.5e-6, 1 - np.exp(-(time - 0.5e-6) / tau), 0.0)
    with pytest.raises(WaveformError):
        band_entry(time, values, 0.5e-6, 1e-4, 100e-9, 300e-9)


def test_crossings_of_a_ringing_output():
    time = np.linspace(0, 10, 1001)
    values = np.where(time < 3, 0.0, 3.3) + np.where((time > 6) & (time < 6.5), -3.3, 0.0)
    flips = crossings(time, values, 1.65)
    assert flips.size == 3
    assert flips[0] == pytest.approx(2.995, abs=0.01)


def test_band_exit_and_none_when_the_record_ends_outside():
    time = np.linspace(0, 10e-6, 10001)
    values = 2e-3 * (1 - np.exp(-time / 1e-6))
    assert band_exit(time, values, 0.0, 2e-3, 0.01 * 2e-3) == pytest.approx(1e-6 * np.log(100), rel=1e-3)
    assert band_exit(time, values, 0.0, 2.1e-3, 0.01 * 2.1e-3) is None
    assert band_exit(time, np.full(time.size, 2e-3), 1e-6, 2e-3, 1e-6) == 0.0
