from pathlib import Path

import numpy as np
import pytest

from enkdoubler20.spectrum import spurs
from enkdoubler20.waveform import WaveformError, read, window

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_table():
    data = read(CASES / "wrdata_good.txt")

    assert list(data) == ["time", "v(a)", "v(b)", "i(V1)"]
    assert all(vector.size == 8 for vector in data.values())
    assert data["time"][-1] == pytest.approx(6.4e-12)
    assert data["v(a)"][3] == pytest.approx(2.51327148e-03)
    assert data["i(V1)"][1] == pytest.approx(-6.28255664e-07)


def test_missing_vector_names_the_file():
    data = read(CASES / "wrdata_good.txt")

    with pytest.raises(WaveformError, match=r"wrdata_good\.txt.*v\(outp\)"):
        data["v(outp)"]


@pytest.mark.parametrize("name, reason", [
    ("wrdata_missing.txt", "not found"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_header_only.txt", "no data rows"),
    ("wrdata_no_names.txt", "vector names"),
    ("wrdata_text_line.txt", "line 6: 6 fields"),
    ("wrdata_ragged.txt", "line 7: 3 fields"),
    ("wrdata_bad_number.txt", "line 7: '1.00529272e-O2' in v\\(a\\) is not a number"),
    ("wrdata_nan.txt", "line 5: v\\(b\\) is nan"),
    ("wrdata_time_repeat.txt", "line 6: time .* rise strictly"),
    ("wrdata_duplicate_name.txt", "'v\\(a\\)' appears twice"),
])
def test_bad_file_fails_naming_it(name, reason):
    with pytest.raises(WaveformError, match=name.replace(".", r"\.") + ".*" + reason):
        read(CASES / name)


def test_window_is_uniform_and_whole_cycles():
    f0 = 10e9
    time = np.sort(np.random.default_rng(1).uniform(0.0, 2.5e-9, 3000))
    values = np.cos(2 * np.pi * f0 * time)

    grid, resampled = window(time, values, f0, 20, points_per_cycle=100)

    assert grid.size == 2000
    assert np.allclose(np.diff(grid), 1e-12)
    assert grid[0] == pytest.approx(time[-1] - 2e-9)
    assert grid[-1] + 1e-12 == pytest.approx(time[-1])
    assert np.allclose(resampled, np.cos(2 * np.pi * f0 * grid), atol=0.02)


def test_window_ends_where_asked():
    time = np.linspace(0.0, 5e-9, 5001)

    grid, _ = window(time, np.zeros_like(time), 10e9, 10, end=3e-9, points_per_cycle=64)

    assert grid[0] == pytest.approx(2e-9)
    assert grid[-1] < 3e-9


def test_window_longer_than_record_fails():
    time = np.linspace(0.0, 1.5e-9, 1501)

    with pytest.raises(WaveformError, match=r"top\.txt: v\(outp,outn\).*20 cycles"):
        window(time, np.sin(time), 10e9, 20, source="top.txt: v(outp,outn)")


def test_window_end_beyond_record_fails():
    time = np.linspace(0.0, 3e-9, 3001)

    with pytest.raises(WaveformError, match="beyond the record end"):
        window(time, np.sin(time), 10e9, 10, end=3.5e-9)


def test_window_rejects_bad_record():
    time = np.linspace(0.0, 3e-9, 3001)
    values = np.sin(time)
    values[100] = np.nan

    with pytest.raises(WaveformError, match="kick.txt.*NaN"):
        window(time, values, 10e9, 10, source="kick.txt")
    with pytest.raises(WaveformError, match="equal length"):
        window(time, values[:-1], 10e9, 10)


def test_spurs_from_a_written_table(tmp_path):
    f0 = 10e9
    time = np.linspace(0.0, 2.2e-9, 4401)
    outp = 2.64 + 0.15 * np.cos(4 * np.pi * f0 * time) + 0.0015 * np.cos(2 * np.pi * f0 * time)
    outn = (2.64 - 0.15 * np.cos(4 * np.pi * f0 * time)
            + 0.0015 * np.cos(2 * np.pi * f0 * time + 0.3))
    lines = [" time            v(outp)         v(outn)         "]
    lines += [f" {t:.8e}  {p:.8e}  {n:.8e} " for t, p, n in zip(time, outp, outn)]
    path = tmp_path / "top.txt"
    path.write_text("\n".join(lines) + "\n")

    data = read(path)
    figures = spurs(data["time"], data["v(outp)"] - data["v(outn)"], f0, 20,
                    source=data.source("v(outp,outn)"))

    expected_f0 = 2 * 0.0015 * np.sin(0.15)
    assert figures["p2_dbm"] == pytest.approx(10 * np.log10(0.09 / 200 / 1e-3), abs=0.01)
    assert figures["f1_dbc"] == pytest.approx(-20 * np.log10(expected_f0 / 0.3), abs=0.01)
    with pytest.raises(WaveformError, match=r"top\.txt: v\(outp,outn\).*30 cycles"):
        spurs(data["time"], data["v(outp)"] - data["v(outn)"], f0, 30,
              source=data.source("v(outp,outn)"))
