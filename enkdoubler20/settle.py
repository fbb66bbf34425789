"""Settling time after a kick, and picking the worst of several figures."""

import math

import numpy as np

from .waveform import WaveformError, check_record


def settle_time(time, values, start=0.0, fraction=0.02, baseline=0.0, hold=None, source=None):
    """Time from start to the last moment |values - baseline| leaves fraction of its peak.

    The peak is taken after start. The record must end inside the band and stay
    there for hold seconds (by default 5% of the span after start); otherwise
    the signal has not been shown to settle and we raise rather than return a
    figure near the record length.
    """
    where = source or "waveform"
    time, values = check_record(time, values, source)
    if not 0.0 < fraction < 1.0:
        raise ValueError(f"{where}: band fraction must lie between 0 and 1, got {fraction}")

    after = time >= start
    if np.count_nonzero(after) < 2:
        raise WaveformError(f"{where}: fewer than 2 points after start {start:.6e} s")
    time = time[after]
    deviation = values[after] - baseline

    peak = float(np.max(np.abs(deviation)))
    if peak == 0.0:
        raise WaveformError(f"{where}: signal sits at the baseline after start, nothing to settle")
    band = fraction * peak

    span = time[-1] - start
    if hold is None:
        hold = 0.05 * span

    outside = np.flatnonzero(np.abs(deviation) > band)
    last = int(outside[-1])
    if last == time.size - 1:
        raise WaveformError(
            f"{where}: still outside the {fraction:.0%} band at the record end {time[-1]:.6e} s"
        )

    # interpolated crossing
    level = math.copysign(band, deviation[last])
    share = (deviation[last] - level) / (deviation[last] - deviation[last + 1])
    crossing = time[last] + share * (time[last + 1] - time[last])

    if time[-1] - crossing < hold:
        raise WaveformError(
            f"{where}: left the {fraction:.0%} band at {crossing:.6e} s, within {hold:.3e} s "
            f"of the record end, so settling is not shown"
        )
    return float(crossing - start)


def time_average(time, values, begin, end, source=None):
    """Mean of values over begin to end, weighted by time, so that fine steps near an edge count
    no more than coarse ones."""
    where = source or "waveform"
    time, values = check_record(time, values, source)
    if not time[0] <= begin < end <= time[-1]:
        raise WaveformError(f"{where}: {begin:.6e} to {end:.6e} s lies outside the record "
                            f"({time[0]:.6e} to {time[-1]:.6e} s)")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    levels = np.interp(points, time, values)
    return float(np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(points)) / (end - begin))


def crossings(time, values, level):
    """Times at which values pass through level, interpolated, in either direction."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    share = (values[index] - level) / (values[index] - values[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def band_exit(time, values, start, target, band):
    """Time after start from which values stay within band of target, interpolated; 0 when they
    never leave it, None when the record ends outside it."""
    after = time >= start
    times = time[after]
    deviation = np.abs(values[after] - target)
    outside = np.flatnonzero(deviation > band)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == times.size - 1:
        return None
    share = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def band_entry(time, values, start, band, final_span, hold, source=None):
    """Time from start after which values stay within band of their final level.

    The final level is the time average over the last final_span seconds. The record must
    sit inside the band for at least hold seconds at its end, or the entry is not shown.
    A signal that never leaves the band after start gives 0.
    """
    where = source or "waveform"
    time, values = check_record(time, values, source)
    if not band > 0.0:
        raise ValueError(f"{where}: band must be positive, got {band}")
    if time[-1] - start <= final_span + hold:
        raise WaveformError(f"{where}: the record ends {time[-1] - start:.3e} s after start, too soon "
                            f"for a final level over {final_span:.3e} s and a hold of {hold:.3e} s")
    final = time_average(time, values, time[-1] - final_span, time[-1], source)
    entry = band_exit(time, values, start, final, band)
    if entry is None:
        raise WaveformError(f"{where}: outside its band of {band:.4g} at the record end {time[-1]:.6e} s")
    if time[-1] - (start + entry) < hold:
        raise WaveformError(f"{where}: entered its band at {start + entry:.6e} s, within {hold:.3e} s of the "
                            f"record end, so the level is not shown to hold")
    return entry


def worst(named_values):
    """The (name, value) pair with the largest value, from a mapping or pairs."""
    items = list(named_values.items() if hasattr(named_values, "items") else named_values)
    if not items:
        raise ValueError("no figures to pick the worst from")
    for name, value in items:
        if value is None or not math.isfinite(value):
            raise ValueError(f"figure {name!r} is {value}, cannot pick the worst")
    name, value = max(items, key=lambda item: item[1])
    return name, value
