"""Reading ngspice wrdata tables and cutting coherent windows from them."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


class Waveforms(dict):
    """Vectors of one wrdata file by name, which also knows where they came from."""

    def __init__(self, path, vectors):
        super().__init__(vectors)
        self.path = str(path)

    def __missing__(self, name):
        known = ", ".join(self)
        raise WaveformError(f"{self.path}: no vector {name!r} (the file holds {known})")

    def source(self, name):
        return f"{self.path}: {name}"


def read(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    The first column is the scale (time for a transient, frequency for AC, v-sweep for DC),
    which must rise strictly.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file not found")

    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read waveform file ({error})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: waveform file is empty")

    # header
    header_line, names = lines[0]
    if names[0] != scale:
        raise WaveformError(
            f"{path}, line {header_line}: expected vector names starting with {scale!r}, "
            f"found {' '.join(names[:4])!r} (set wr_vecnames and wr_singlescale before wrdata)"
        )
    seen = set()
    for name in names:
        if name in seen:
            raise WaveformError(f"{path}, line {header_line}: vector {name!r} appears twice")
        seen.add(name)

    rows = lines[1:]
    if not rows:
        raise WaveformError(f"{path}: no data rows after the vector names")

    # data rows
    table = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}, line {number}: {len(fields)} fields where the header names {len(names)}"
            )
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(
                    f"{path}, line {number}: {field!r} in {names[column]} is not a number"
                ) from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}, line {number}: {names[column]} is {field}")
            table[index, column] = value

    # time axis
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}, line {rows[bad][0]}: {scale} {table[bad, 0]:.6e} does not follow "
            f"{table[bad - 1, 0]:.6e}, {scale} must rise strictly"
        )

    return Waveforms(path, {name: table[:, column].copy() for column, name in enumerate(names)})


def check_record(time, values, source=None):
    """Return time and values as float arrays, failing on anything that cannot be measured."""
    where = source or "waveform"
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1 or time.size != values.size:
        raise WaveformError(
            f"{where}: time and values must be 1-D of equal length "
            f"(got {time.shape} and {values.shape})"
        )
    if time.size < 2:
        raise WaveformError(f"{where}: record has {time.size} points, need at least 2")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise WaveformError(f"{where}: record holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{where}: time does not rise strictly")
    return time, values


def window(time, values, f0, cycles, end=None, points_per_cycle=256, source=None):
    """Last whole cycles of f0 ending at end, linearly resampled onto a uniform grid.

    Returns (grid, resampled). The grid leaves out its end point, so a DFT over it
    is coherent for every harmonic of f0 below points_per_cycle / 2.
    """
    where = source or "waveform"
    time, values = check_record(time, values, source)
    if not (f0 > 0 and math.isfinite(f0)):
        raise WaveformError(f"{where}: f0 must be positive, got {f0}")
    if int(cycles) != cycles or cycles < 1:
        raise WaveformError(f"{where}: cycles must be a whole number of 1 or more, got {cycles}")
    if int(points_per_cycle) != points_per_cycle or points_per_cycle < 8:
        raise WaveformError(f"{where}: points_per_cycle must be a whole number of 8 or more")
    cycles = int(cycles)
    points_per_cycle = int(points_per_cycle)

    span = cycles / f0
    stop = time[-1] if end is None else float(end)
    start = stop - span

    # A ppm of slack on both ends lets a caller pass tstop from the deck as the
    # end, which can differ from the last written time point by rounding.
    slack = 1e-6 * span
    if stop > time[-1] + slack:
        raise WaveformError(
            f"{where}: window end {stop:.6e} s lies beyond the record end {time[-1]:.6e} s"
        )
    if start < time[0] - slack:
        raise WaveformError(
            f"{where}: {cycles} cycles at {f0:.6g} Hz need {span:.6e} s before {stop:.6e} s, "
            f"but the record starts at {time[0]:.6e} s"
        )

    count = cycles * points_per_cycle
    grid = start + np.arange(count) * (span / count)
    return grid, np.interp(grid, time, values)
