import cmath
import math

import numpy as np
import pytest

from enkdoubler20.spectrum import harmonics
from enkdoubler20.trim import (Decision, TrimError, best_code, carry_step_mv, max_step_mv, reach_mv, sar,
                               search_on_axis, steps_mv, trim_axis_component)

STEP = 0.36e-3
CODES = np.arange(32)


def dac(offset, step=STEP):
    return offset + (CODES - 15.5) * step


# DAC transfer

@pytest.mark.parametrize("offset", [0.0, 3.7e-3, -2.2e-3])
def test_reach_is_taken_about_the_midpoint(offset):
    volts = dac(offset)

    assert reach_mv(volts) == pytest.approx(15.5 * 0.36)
    assert np.allclose(steps_mv(volts), 0.36)
    assert len(steps_mv(volts)) == 31
    assert max_step_mv(volts) == pytest.approx(0.36)
    assert carry_step_mv(volts) == pytest.approx(0.36)


def test_wrong_carry():
    volts = dac(1.1e-3)
    volts[16:] += 0.25e-3

    assert carry_step_mv(volts) == pytest.approx(0.61)
    assert max_step_mv(volts) == pytest.approx(0.61)
    assert np.allclose(np.delete(steps_mv(volts), 15), 0.36)
    assert reach_mv(volts) == pytest.approx(15.5 * 0.36 + 0.125)


def test_smaller_side_sets_the_reach():
    volts = dac(0.0)
    volts[:16] = volts[15] - (15 - CODES[:16]) * 0.30e-3

    assert reach_mv(volts) == pytest.approx(0.18 + 15 * 0.30)
    assert reach_mv(volts[::-1]) < 0


def test_negative_carry_counts_as_a_large_step():
    volts = dac(0.0)
    volts[16:] -= 0.8e-3

    assert carry_step_mv(volts) == pytest.approx(-0.44)
    assert max_step_mv(volts) == pytest.approx(0.44)


def test_bad_transfer_fails():
    with pytest.raises(ValueError, match="32"):
        reach_mv(dac(0.0)[:31])
    volts = dac(0.0)
    volts[7] = np.nan
    with pytest.raises(ValueError, match="7"):
        steps_mv(volts)


# trim axis

def test_axis_component():
    axis = cmath.rect(3.0, math.radians(30.0))

    assert trim_axis_component(cmath.rect(2.0, math.radians(30.0)), axis) == pytest.approx(2.0)
    assert trim_axis_component(cmath.rect(2.0, math.radians(210.0)), axis) == pytest.approx(-2.0)
    assert abs(trim_axis_component(cmath.rect(2.0, math.radians(120.0)), axis)) < 1e-12
    assert trim_axis_component(cmath.rect(2.0, math.radians(90.0)), axis) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        trim_axis_component(1.0, 0j)


# SAR on a synthetic leak

AXIS_DIRECTION = cmath.rect(1.0, math.radians(-52.0))
QUADRATURE_LEAK = 0.4e-3 * AXIS_DIRECTION * 1j


def f0_phasor(code, offset):
    """Output f0 from an LO offset trimmed by the DAC, plus an untrimmable quadrature leak."""
    residual = offset + (code - 15.5) * STEP
    return 1.5 * residual / 0.2 * 0.3 * AXIS_DIRECTION + QUADRATURE_LEAK


def reading_for(offset):
    axis = f0_phasor(31, offset) - f0_phasor(0, offset)
    return lambda code: -trim_axis_component(f0_phasor(code, offset), axis)


OFFSETS = [-6.1e-3, -5.51e-3, -3.05e-3, -1.0e-3, -0.17e-3, -0.01e-3,
           0.02e-3, 0.19e-3, 0.7e-3, 2.2e-3, 4.93e-3, 5.35e-3, 5.53e-3, 7.0e-3]


@pytest.mark.parametrize("offset", OFFSETS)
def test_sar_finds_the_best_code(offset):
    best = min(range(32), key=lambda code: abs(f0_phasor(code, offset)))

    assert sar(reading_for(offset)) == best


@pytest.mark.parametrize("offset", OFFSETS)
def test_plain_sar_stops_on_the_last_positive_code(offset):
    decide = reading_for(offset)
    positive = [code for code in range(32) if decide(code) > 0]

    assert sar(decide, nearest=False) == (max(positive) if positive else 0)


def test_sar_on_measured_waveforms():
    f0 = 10e9
    time = np.linspace(0.0, 1.5e-9, 3001)
    offset = -1.37e-3

    def output(code):
        leak = f0_phasor(code, offset)
        return (0.3 * np.cos(4 * np.pi * f0 * time + 0.4)
                + abs(leak) * np.cos(2 * np.pi * f0 * time + cmath.phase(leak)))

    def f0_of(code):
        return harmonics(time, output(code), f0, 10, orders=(1,))[1]

    axis = f0_of(31) - f0_of(0)
    best = min(range(32), key=lambda code: abs(f0_of(code)))

    assert sar(lambda code: -trim_axis_component(f0_of(code), axis)) == best


def test_sar_records_its_decisions():
    decisions = []

    # The null lies at code 12.72, so the search ends on 12 and then takes 13.
    code = sar(reading_for(1.0e-3), decisions=decisions)

    assert [decision.code for decision in decisions] == [16, 8, 12, 14, 13]
    assert [decision.kept for decision in decisions] == [False, True, True, False, False]
    assert code == 13
    assert all(isinstance(decision, Decision) for decision in decisions)


def test_sar_reads_code_zero_only_when_it_ends_there():
    decisions = []

    assert sar(reading_for(7.0e-3), decisions=decisions) == 0
    assert [decision.code for decision in decisions] == [16, 8, 4, 2, 1, 0]


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "0.1", True])
def test_sar_without_a_reading_fails(bad):
    good = reading_for(0.5e-3)
    calls = []

    def decide(code):
        calls.append(code)
        return bad if len(calls) == 3 else good(code)

    with pytest.raises(TrimError, match="code 12"):
        sar(decide)
    assert len(calls) == 3


def test_sar_with_a_failed_run_fails():
    def decide(code):
        if code == 8:
            raise RuntimeError("trim_08.txt: waveform file not found")
        return 1.0 if code < 8 else -1.0

    with pytest.raises(TrimError, match="code 8.*trim_08.txt"):
        sar(decide)


# search on the die's own axis

@pytest.mark.parametrize("offset", OFFSETS)
def test_search_on_axis_finds_the_best_code(offset):
    best = min(range(32), key=lambda code: abs(f0_phasor(code, offset)))
    asked = []

    def read(code):
        asked.append(code)
        return f0_phasor(code, offset)

    code, readings, decisions = search_on_axis(read)

    assert code == best
    assert asked[:2] == [16, 24]
    assert len(asked) == len(set(asked)) <= 7
    assert sorted(readings) == sorted(asked)
    assert decisions[0].code == 16
    assert (8 in asked) == (not decisions[0].kept)


def test_search_on_axis_takes_the_sign_from_the_axis():
    # the same die with its trim wired the other way round: the axis turns with it
    offset = 1.0e-3
    turned = lambda code: f0_phasor(31 - code, offset)
    best = min(range(32), key=lambda code: abs(turned(code)))

    assert search_on_axis(turned)[0] == best
    assert best == 31 - 13


@pytest.mark.parametrize("bad", [None, float("nan"), complex("inf"), "0.1", True])
def test_search_on_axis_without_a_reading_fails(bad):
    calls = []

    def read(code):
        calls.append(code)
        return bad if len(calls) == 4 else f0_phasor(code, 0.5e-3)

    with pytest.raises(TrimError, match="code 12"):
        search_on_axis(read)
    assert len(calls) == 4


def test_search_on_axis_with_a_failed_run_fails():
    def read(code):
        if code == 24:
            raise OSError("trim.dat: no such file")
        return f0_phasor(code, 0.5e-3)

    with pytest.raises(TrimError, match="code 24.*trim.dat"):
        search_on_axis(read)


def test_search_on_a_dead_trim_fails():
    with pytest.raises(TrimError, match="moves no f0"):
        search_on_axis(lambda code: 1e-3 + 0.5e-3j)


# best code of a full sweep

def sweep(null, axis=cmath.rect(0.135e-3, 0.9), across=0.4e-3j):
    return {code: (code - null) * axis + across * axis / abs(axis) for code in range(32)}


@pytest.mark.parametrize("null, expected", [(6.2, 6), (6.7, 7), (-3.0, 0), (40.0, 31), (15.5 + 1e-9, 16)])
def test_best_code_of_a_linear_sweep(null, expected):
    code, size = best_code(sweep(null))

    assert code == expected
    assert size == pytest.approx(abs(sweep(null)[expected]))


def test_best_code_in_both_orders():
    low = {code: 1.0 + code for code in range(32)}
    low[3] = 0.2
    low[20] = 0.3
    high = dict(low)
    high[3], high[20] = 0.3, 0.2

    assert best_code(low) == (3, 0.2)
    assert best_code(high) == (20, 0.2)
    assert best_code(dict(reversed(list(low.items())))) == (3, 0.2)


def test_best_code_tie_goes_to_the_middle():
    values = {code: 1.0 for code in range(32)}
    values[3] = values[20] = 0.5
    assert best_code(values) == (20, 0.5)

    values = {code: 1.0 for code in range(32)}
    values[12] = values[19] = 0.5
    assert best_code(values) == (12, 0.5)


@pytest.mark.parametrize("damage, reason", [
    (lambda values: values.pop(9), "missing \\[9\\]"),
    (lambda values: values.update({32: 0j}), "extra \\[32\\]"),
    (lambda values: values.update({5: complex("nan")}), "code 5"),
    (lambda values: values.update({5: None}), "code 5"),
    (lambda values: values.update({5: "0.1"}), "code 5"),
])
def test_best_code_of_a_broken_sweep_fails(damage, reason):
    values = sweep(10.0)
    damage(values)
    with pytest.raises(ValueError, match=reason):
        best_code(values)
