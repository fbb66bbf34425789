"""Harmonic phasors, power and spur levels of the doubler output."""

import math

import numpy as np

from .waveform import WaveformError, window


def harmonics(time, values, f0, cycles, orders=(1, 2, 3), end=None, source=None,
              points_per_cycle=None):
    """Peak phasor of each harmonic n f0 over the last whole cycles ending at end.

    The phase is that of a cosine referred to t = 0 of the record's own time,
    so phasors of two vectors from one file can be compared directly. Order 0
    gives the mean.
    """
    orders = tuple(orders)
    if not orders or any(int(order) != order or order < 0 for order in orders):
        raise ValueError(f"harmonic orders must be whole numbers of 0 or more, got {orders}")
    highest = max(max(orders), 1)
    if points_per_cycle is None:
        points_per_cycle = max(256, 64 * highest)
    if points_per_cycle < 64 * highest:
        where = source or "waveform"
        raise WaveformError(
            f"{where}: {points_per_cycle} points a cycle is too few for harmonic {highest}, "
            f"use {64 * highest} or more"
        )

    grid, resampled = window(time, values, f0, cycles, end=end,
                             points_per_cycle=points_per_cycle, source=source)

    phasors = {}
    for order in orders:
        order = int(order)
        if order == 0:
            phasors[0] = complex(np.mean(resampled))
            continue
        kernel = np.exp(-2j * np.pi * order * f0 * grid)
        phasors[order] = complex(2.0 * np.mean(resampled * kernel))
    return phasors


def dbm(peak_volts_differential, load_ohms=100.0):
    """Power of a sine of this differential peak amplitude into the load, in dBm."""
    amplitude = abs(peak_volts_differential)
    if not math.isfinite(amplitude) or amplitude == 0.0:
        raise ValueError(f"cannot take the power of a {amplitude} V amplitude")
    if not load_ohms > 0:
        raise ValueError(f"load must be positive, got {load_ohms} ohm")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * load_ohms) / 1e-3)


def dbc(level, reference):
    """Level relative to reference in dB, negative when below."""
    level = abs(level)
    reference = abs(reference)
    if not (math.isfinite(level) and math.isfinite(reference)) or level == 0.0 or reference == 0.0:
        raise ValueError(f"cannot compare levels {level} and {reference} in dB")
    return 20.0 * math.log10(level / reference)


def suppression_db(level, reference):
    """How far level lies below reference in dB, positive when below."""
    return -dbc(level, reference)


def spurs(time, vdiff, f0, cycles, load_ohms=100.0, end=None, source=None):
    """Output power at f0, 2f0 and 3f0 and the suppression of f0 and 3f0 below 2f0."""
    phasors = harmonics(time, vdiff, f0, cycles, orders=(1, 2, 3), end=end, source=source)
    return {
        "p1_dbm": dbm(phasors[1], load_ohms),
        "p2_dbm": dbm(phasors[2], load_ohms),
        "p3_dbm": dbm(phasors[3], load_ohms),
        "f1_dbc": suppression_db(phasors[1], phasors[2]),
        "f3_dbc": suppression_db(phasors[3], phasors[2]),
    }
