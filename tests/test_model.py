import cmath
import math

import numpy as np
import pytest

from enkdoubler20 import model
from enkdoubler20.trim import TrimError

HARD_A1 = 4 / math.pi
HARD_A3 = -4 / (3 * math.pi)
V_LO = 0.35
V_STEP = 0.36e-3


def switched_phasors(offset, phase_deg, orders=(0, 1, 2), points=1 << 16):
    """Output of a hard-switched quad with a normalised LO offset, by direct Fourier sums.

    s = sign(cos(theta) + offset) times i_rf = cos(theta + phase); returns peak phasors.
    """
    theta = 2 * np.pi * (np.arange(points) + 0.5) / points
    output = np.sign(np.cos(theta) + offset) * np.cos(theta + math.radians(phase_deg))
    return {order: (1 if order == 0 else 2) * complex(np.mean(output * np.exp(-1j * order * theta)))
            for order in orders}


# switching function

def test_hard_switching_coefficients():
    a1, a3 = model.switching_coefficients(2.0, 27)

    assert a1 == pytest.approx(HARD_A1, rel=0.01)
    assert a3 == pytest.approx(HARD_A3, rel=0.03)


def test_small_lo_is_linear():
    a1, a3 = model.switching_coefficients(2e-3, 27)

    assert a1 == pytest.approx(2e-3 / (2 * model.thermal_voltage(27)), rel=1e-3)
    assert abs(a3) < 1e-3 * a1


def test_cold_switches_harder():
    assert model.switching_coefficients(0.1, -40)[0] > model.switching_coefficients(0.1, 125)[0]


# quad output

def test_quadrature_gives_no_dc_and_full_2f0():
    i_dc, i_2f0 = model.quad_output(1j, HARD_A1, HARD_A3)

    assert i_dc == pytest.approx(0, abs=1e-12)
    assert abs(i_2f0) == pytest.approx(8 / (3 * math.pi))
    assert abs(i_2f0) == pytest.approx(abs(switched_phasors(0, 90)[2]), rel=1e-3)


def test_in_phase_current_gives_dc_and_a_third_of_the_loss():
    i_dc, i_2f0 = model.quad_output(1, HARD_A1, HARD_A3)

    assert i_dc == pytest.approx(2 / math.pi)
    assert abs(i_2f0) == pytest.approx(4 / (3 * math.pi))
    assert i_dc == pytest.approx(switched_phasors(0, 0)[0].real, rel=1e-3)


@pytest.mark.parametrize("error", [3.0, 7.5, 12.0, 25.0])
@pytest.mark.parametrize("side", [+1, -1])
def test_quadrature_error_from_a_known_dc_term(error, side):
    i_rf = cmath.rect(2.7e-3, math.radians(90 + side * error))
    i_dc, _ = model.quad_output(i_rf, HARD_A1, HARD_A3)

    assert math.copysign(1, i_dc) == -side
    assert abs(model.quadrature_error_from_output(i_dc, i_rf, 0, HARD_A1, HARD_A3)) == pytest.approx(error, abs=1e-9)
    assert model.quadrature_error_deg(i_rf) == pytest.approx(error)


def test_quadrature_error_from_the_output_orders_two_dies():
    small, large = cmath.rect(1e-3, math.radians(-95)), cmath.rect(1e-3, math.radians(-100))
    reading = {name: model.quadrature_error_from_output(model.quad_output(i_rf, HARD_A1, HARD_A3)[0], i_rf, 0,
                                                         HARD_A1, HARD_A3)
               for name, i_rf in (("small", small), ("large", large))}

    assert reading["small"] < reading["large"]
    assert reading["large"] > reading["small"]


@pytest.mark.parametrize("lag", [8.0, -5.0])
@pytest.mark.parametrize("polarity", [+1, -1])
def test_signed_error_from_the_output_and_at_the_pins(lag, polarity):
    """A current lagging the LO by 90 deg + lag, of either polarity, with a third harmonic."""
    i_rf = polarity * cmath.rect(2.7e-3, math.radians(-90 - lag))
    i_rf3 = polarity * cmath.rect(0.4e-3, math.radians(30))
    i_dc = model.quad_output(i_rf, HARD_A1, HARD_A3)[0] + model.third_harmonic_dc(i_rf3, HARD_A3)

    assert model.quadrature_error_from_output(i_dc, i_rf, i_rf3, HARD_A1, HARD_A3) == pytest.approx(lag)
    assert model.quadrature_error_from_output(i_dc, i_rf, 0, HARD_A1, HARD_A3) != pytest.approx(lag, abs=1)


def test_dc_term_too_large_for_its_rf_current_fails():
    with pytest.raises(model.ModelError, match="too large"):
        model.quadrature_error_from_output(2e-3, 1e-3j, 0, HARD_A1, HARD_A3)


def test_switching_delay_in_both_orders():
    assert model.switching_delay_s(1.0, 8.0, 10e9) == pytest.approx(7 / 360 / 10e9)
    assert model.switching_delay_s(8.0, 1.0, 10e9) == pytest.approx(-7 / 360 / 10e9)
    with pytest.raises(model.ModelError):
        model.switching_delay_s(1.0, float("nan"), 10e9)
    with pytest.raises(model.ModelError):
        model.switching_delay_s(1.0, 8.0, 0)


def test_third_harmonic_dc():
    assert model.third_harmonic_dc(2e-3, HARD_A3) == pytest.approx(0.5 * HARD_A3 * 2e-3)
    assert model.third_harmonic_dc(2e-3j, HARD_A3) == pytest.approx(0)


# output power

def test_output_power():
    assert model.output_power_dbm(10e-3, 100) == pytest.approx(10 * math.log10(1 / 200 / 1e-3))
    assert model.output_power_dbm(5e-3, 100) == pytest.approx(model.output_power_dbm(10e-3, 100) - 20 * math.log10(2))


def test_conversion():
    assert model.quad_conversion(2.39e-3, 2.883e-3j) == pytest.approx(2.39 / 2.883)


# f0 leakage

@pytest.mark.parametrize("offset_mv", [+3.0, -3.0, +0.8, -0.8])
def test_leak_of_a_synthetic_lo_offset(offset_mv):
    offset = offset_mv * 1e-3
    switched = switched_phasors(offset / V_LO, 90)
    direct = abs(switched[1]) / abs(switched[2])

    leak = model.f0_leak(offset, model.CODE_MIDDLE, V_STEP, V_LO, model.K_LO_IDEAL, 1.0, 0.0)

    assert abs(leak) == pytest.approx(direct, rel=0.02)
    assert math.copysign(1, leak.real) == math.copysign(1, offset_mv)


def test_leak_of_opposite_offsets_is_opposite():
    plus = model.f0_leak(+2e-3, 15.5, V_STEP, V_LO, 1.5, 0.35, 1e-4)
    minus = model.f0_leak(-2e-3, 15.5, V_STEP, V_LO, 1.5, 0.35, 1e-4)

    assert plus.real == pytest.approx(-minus.real)
    assert plus.imag == minus.imag == pytest.approx(1e-4)


def test_code_moves_the_leak_along_the_axis():
    leak = [model.f0_leak(0.0, code, V_STEP, V_LO, 1.5, 1.0, 0.0).real for code in range(32)]

    assert np.allclose(np.diff(leak), 1.5 * V_STEP / V_LO)
    assert leak[15] == pytest.approx(-leak[16])


def test_untrimmed_part_is_left_by_the_trim():
    untrimmed = 10 ** (-45 / 20)
    leak = model.f0_leak(0.0, 15.5, V_STEP, V_LO, 1.5, 1.0, untrimmed)

    assert model.suppression_dbc(leak) == pytest.approx(45)


@pytest.mark.parametrize("offset, untrimmed", [(2.1e-3, 3e-4), (-1.4e-3, -2e-4)])
@pytest.mark.parametrize("axis_deg", [0.0, 47.0, -130.0])
def test_offset_and_untrimmed_from_one_code(offset, untrimmed, axis_deg):
    rejection = 0.35
    second = 0.48
    unit = cmath.rect(1, math.radians(axis_deg))
    leak = model.f0_leak(offset, 16, V_STEP, V_LO, 1.41, rejection, untrimmed)
    axis = 31 * V_STEP * 1.41 * rejection / V_LO * second * unit

    vos, across = model.offset_and_untrimmed(leak * second * unit, axis, 16, V_STEP, V_LO, 1.41, rejection, second)

    assert vos == pytest.approx(offset)
    assert across == pytest.approx(untrimmed)


def test_k_lo_from_the_trim_axis():
    span = 31 * V_STEP
    axis = 1.5 * 0.35 * span / V_LO * 0.48

    assert model.k_lo_from_axis(axis, 0.48, V_LO, span, 0.35) == pytest.approx(1.5)
    assert model.k_lo_from_axis(-axis, 0.48, V_LO, span, 0.35) == pytest.approx(1.5)


# RF pair's own offset

@pytest.mark.parametrize("sign", [+1, -1])
def test_rf_pair_offset_along_and_across_the_axis(sign):
    leak = model.rf_pair_leak(sign * 0.5e-3, 1.2 + 2.0j, V_LO, 1.4, 0.3)

    # 1.4 * 0.3 * 0.5 mV / 0.35 V = 6e-4, times 1.2 along and 2.0 across
    assert leak.real == pytest.approx(sign * 7.2e-4, rel=1e-9)
    assert leak.imag == pytest.approx(sign * 1.2e-3, rel=1e-9)


@pytest.mark.parametrize("vos_rf", [+0.7e-3, -0.7e-3])
def test_rf_pair_part_along_the_axis_adds_to_the_null_offset(vos_rf):
    factor = 1.04 - 1.9j
    lo_only = model.f0_leak(1.1e-3 + factor.real * vos_rf, 20, V_STEP, V_LO, 1.33, 0.25, 0.0)
    both = (model.f0_leak(1.1e-3, 20, V_STEP, V_LO, 1.33, 0.25, 0.0)
            + model.rf_pair_leak(vos_rf, factor, V_LO, 1.33, 0.25))

    assert both.real == pytest.approx(lo_only.real, rel=1e-12)
    assert both.imag == pytest.approx(1.33 * 0.25 * factor.imag * vos_rf / V_LO, rel=1e-12)


def test_sar_nulls_the_rf_pair_part_along_the_axis_only():
    def die(vos_rf):
        return lambda code: model.f0_leak(0.0, code, V_STEP, V_LO, 1.5, 0.35, 0.0) + model.rf_pair_leak(
            vos_rf, 1.0 + 1.0j, V_LO, 1.5, 0.35)

    # 8 steps of RF pair offset along the axis: the null moves from 15.5 to 7.5
    low = die(+8 * V_STEP)
    high = die(-8 * V_STEP)

    assert model.trimmed_code(low) in (7, 8)
    assert model.trimmed_code(high) in (23, 24)
    assert abs(low(model.trimmed_code(low)).imag) == pytest.approx(1.5 * 0.35 * 8 * V_STEP / V_LO)


@pytest.mark.parametrize("current", [+0.05, -0.05])
def test_dc_current_of_the_rf_pair_leaks_in_phase_with_the_lo(current):
    points = 1 << 16
    theta = 2 * np.pi * (np.arange(points) + 0.5) / points
    output = np.sign(np.cos(theta)) * (np.cos(theta + math.pi / 2) + current)
    f0 = 2 * complex(np.mean(output * np.exp(-1j * theta)))
    second = 2 * complex(np.mean(output * np.exp(-2j * theta)))
    lo_offset = switched_phasors(0.01, 90)

    # an LO offset leaks at 90 deg to the LO, and the RF pair's DC current at 0 deg
    assert f0.real / abs(second) == pytest.approx(1.5 * current, rel=1e-3)
    assert abs(f0.imag) < 1e-3 * abs(f0.real)
    assert abs(lo_offset[1].real) < 1e-3 * abs(lo_offset[1].imag)


@pytest.mark.parametrize("vos_rf", [+1e-3, -1e-3])
@pytest.mark.parametrize("axis_deg", [0.0, 63.0, -150.0])
def test_rf_pair_factor_from_two_transients(vos_rf, axis_deg):
    factor = 0.8 - 2.3j
    second = 0.41
    unit = cmath.rect(1, math.radians(axis_deg))
    base = model.f0_leak(0.9e-3, 16, V_STEP, V_LO, 1.3, 0.27, 4e-4)

    def f0(offset):
        return (base + model.rf_pair_leak(offset, factor, V_LO, 1.3, 0.27)) * second * unit

    axis = (model.f0_leak(0.9e-3, 24, V_STEP, V_LO, 1.3, 0.27, 4e-4) - base) * second * unit

    assert model.rf_pair_factor(f0(vos_rf), f0(-vos_rf), vos_rf, axis, V_STEP) == pytest.approx(factor, rel=1e-9)


def test_bad_rf_pair_figures_are_refused():
    with pytest.raises(model.ModelError, match="RF pair offset is zero"):
        model.rf_pair_factor(1e-3, 0.0, 0.0, 1e-3, V_STEP)
    with pytest.raises(model.ModelError, match="RF pair factor is not finite"):
        model.rf_pair_leak(1e-3, complex(float("nan"), 1), V_LO, 1.5, 0.3)
    with pytest.raises(model.ModelError, match="RF pair offset is missing"):
        model.rf_pair_leak(None, 1.0, V_LO, 1.5, 0.3)


# production search on the model

def model_die(offset, untrimmed=0.0):
    def leak(code):
        return model.f0_leak(offset, code, V_STEP, V_LO, 1.5, 0.35, untrimmed)
    return leak


@pytest.mark.parametrize("offset_mv", [+2.3, -2.3, +0.05, -0.05, +4.9, -4.9])
def test_sar_on_the_model_nulls_offsets_of_both_signs(offset_mv):
    leak = model_die(offset_mv * 1e-3, 1e-4)
    code = model.trimmed_code(leak)

    best = min(range(32), key=lambda candidate: abs(leak(candidate)))
    assert code == best
    assert abs(leak(code).real) <= 0.5 * abs(leak(1).real - leak(0).real) + 1e-15


@pytest.mark.parametrize("offset_mv, rail", [(+7.0, 0), (-7.0, 31)])
def test_sar_on_the_model_stops_on_the_rail(offset_mv, rail):
    leak = model_die(offset_mv * 1e-3)

    assert model.trimmed_code(leak) == rail
    assert model.suppression_dbc(leak(rail)) < model.suppression_dbc(model_die(0.0)(16))


@pytest.mark.parametrize("null_code", [9.4, 9.6])
def test_sar_half_code_choice_in_both_orders(null_code):
    offset = -(null_code - 15.5) * V_STEP
    code = model.trimmed_code(model_die(offset))

    assert code == round(null_code)


@pytest.mark.parametrize("missing", [16, 8, 12, 10, 11])
def test_sar_on_the_model_with_a_missing_reading_picks_no_code(missing):
    leak = model_die(1.5e-3)
    picked = []

    with pytest.raises(TrimError, match=f"stopped at code {missing}"):
        picked.append(model.trimmed_code(lambda code: None if code == missing else leak(code)))
    assert picked == []


def test_sar_on_the_model_with_a_not_finite_reading_fails():
    leak = model_die(-1.5e-3)

    with pytest.raises(TrimError, match="no usable reading"):
        model.trimmed_code(lambda code: complex(float("nan"), 0) if code == 24 else leak(code))


# noise

def test_noise_floor():
    assert model.noise_floor_dbc_hz(1e-16, 1.0) == pytest.approx(-160)
    assert model.noise_floor_dbc_hz(4e-16, 2.0) == pytest.approx(-160)


def test_doubled_input_floor():
    assert model.doubled_input_floor_dbc_hz(0.0) == pytest.approx(-173.98 - 3.01 + 6.02, abs=0.01)
    assert model.doubled_input_floor_dbc_hz(-10.0) == pytest.approx(model.doubled_input_floor_dbc_hz(0.0) + 10)


def test_power_sum_in_both_orders():
    assert model.add_dbc(-140, -150) == pytest.approx(model.add_dbc(-150, -140))
    assert model.add_dbc(-140, -140) == pytest.approx(-140 + 10 * math.log10(2))


# figures the model refuses

@pytest.mark.parametrize("value, reason", [(None, "v_lo is missing"), (float("nan"), "v_lo is not finite"),
                                           (-0.3, "v_lo must be positive"), (0.0, "v_lo must be positive"),
                                           ("0.3", "v_lo is not a real number"), (True, "v_lo is not a real number")])
def test_bad_lo_figure_is_refused(value, reason):
    with pytest.raises(model.ModelError, match=reason):
        model.switching_coefficients(value, 27)


@pytest.mark.parametrize("a3, reason", [(0.4, "a3 must be negative"), (None, "a3 is missing")])
def test_bad_switching_figure_is_refused(a3, reason):
    with pytest.raises(model.ModelError, match=reason):
        model.quad_output(1j, HARD_A1, a3)


@pytest.mark.parametrize("value, reason", [(None, "i_rf is missing"), (0j, "i_rf is zero"),
                                           (complex(float("inf"), 0), "i_rf is not finite")])
def test_bad_rf_current_is_refused(value, reason):
    with pytest.raises(model.ModelError, match=reason):
        model.quad_output(value, HARD_A1, HARD_A3)


def test_bad_leak_figures_are_refused():
    with pytest.raises(model.ModelError, match="k_lo must be positive"):
        model.f0_leak(1e-3, 16, V_STEP, V_LO, -1.5, 1.0, 0.0)
    with pytest.raises(model.ModelError, match="v_step must be positive"):
        model.f0_leak(1e-3, 16, -V_STEP, V_LO, 1.5, 1.0, 0.0)
    with pytest.raises(model.ModelError, match="untrimmed part is not finite"):
        model.f0_leak(1e-3, 16, V_STEP, V_LO, 1.5, 1.0, float("nan"))
    with pytest.raises(model.ModelError, match="tank rejection is missing"):
        model.k_lo_from_axis(1e-3, 0.48, V_LO, 1e-2, None)


def test_bad_temperature_is_refused():
    with pytest.raises(model.ModelError, match="below absolute zero"):
        model.thermal_voltage(-300)


# wake-up from power-down

REFERENCE = {"capacitance": 20e-12, "settle_capacitance": 8e-12, "conductance": 1.2e-3, "level": 0.8,
             "current": 100e-6}
DAC = {"capacitance": 1e-12, "settle_capacitance": 0.4e-12, "conductance": 13e-6, "level": 2.1, "start": 1.0,
       "current": 4.4e-6}


def test_wake_up_is_the_slew_of_both_lines_then_the_dac_settling():
    nbt_slew = 20e-12 * 0.8 / 100e-6
    idac = nbt_slew + 1e-12 * 1.1 / 4.4e-6 + 0.4e-12 / 13e-6 * math.log(31 / 0.2)
    assert model.wake_up_s(REFERENCE, DAC) == pytest.approx(idac)


def test_wake_up_set_by_the_reference_line_when_the_dac_starts_high():
    dac = dict(DAC, start=2.1)
    nbt = 20e-12 * 0.8 / 100e-6 + 8e-12 / 1.2e-3 * math.log(100)
    assert model.wake_up_s(REFERENCE, dac) == pytest.approx(max(nbt, 20e-12 * 0.8 / 100e-6
                                                                + 0.4e-12 / 13e-6 * math.log(31 / 0.2)))


@pytest.mark.parametrize("name, value", [("current", 0.0), ("conductance", -1e-3), ("capacitance", float("nan")),
                                         ("level", None)])
def test_wake_up_refuses_a_bad_figure(name, value):
    with pytest.raises(model.ModelError):
        model.wake_up_s(dict(REFERENCE, **{name: value}), DAC)
