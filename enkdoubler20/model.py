"""Model of the doubler from its block figures: 2f0 power, quadrature error, f0 leakage, noise floor
and the wake-up from power-down.

Phasors are peak values referred to the LO, so the LO at the quad bases is v_lo cos(theta) with
v_lo real and positive, and the differential RF current into the quad is Re(i_rf exp(j theta)).
"""

import cmath
import math
import numbers

import numpy as np

from . import trim

# Boltzmann's constant over the electron charge, V/K
K_OVER_Q = 8.617333262e-5

# f0 over 2f0 per Vos/V_LO for a hard-switched quad (design review R9)
K_LO_IDEAL = 1.5

# thermal noise power of a matched source at 290 K, dBm/Hz
KT_DBM_HZ = -173.98

CODE_MIDDLE = 15.5


class ModelError(ValueError):
    pass


def _given(name, value, kind, what):
    if value is None:
        raise ModelError(f"block figure {name} is missing")
    if isinstance(value, bool) or not isinstance(value, kind):
        raise ModelError(f"block figure {name} is not {what} ({value!r})")
    return value


def real_figure(name, value, sign=0):
    """A block figure as a float, refused when missing, not finite or of the wrong sign.

    sign = +1 asks for a positive figure, -1 for a negative one, 0 takes either.
    """
    value = float(_given(name, value, numbers.Real, "a real number"))
    if not math.isfinite(value):
        raise ModelError(f"block figure {name} is not finite ({value})")
    if sign > 0 and not value > 0:
        raise ModelError(f"block figure {name} must be positive, got {value}")
    if sign < 0 and not value < 0:
        raise ModelError(f"block figure {name} must be negative, got {value}")
    return value


def phasor_figure(name, value):
    """A complex block figure, refused when missing, not finite or zero."""
    value = complex(_given(name, value, numbers.Complex, "a number"))
    if not cmath.isfinite(value):
        raise ModelError(f"block figure {name} is not finite ({value})")
    if value == 0:
        raise ModelError(f"block figure {name} is zero, so it has no phase")
    return value


def thermal_voltage(temp_c):
    """V_T = k T / q."""
    kelvin = real_figure("temperature", temp_c) + 273.15
    if not kelvin > 0:
        raise ModelError(f"block figure temperature is below absolute zero ({temp_c} C)")
    return K_OVER_Q * kelvin


# quad

def switching_coefficients(v_lo, temp_c, points=4096):
    """Cosine coefficients a1 and a3 of the quad's switching function.

    s(theta) = tanh(v_lo cos(theta) / 2 V_T) = a1 cos(theta) + a3 cos(3 theta) + ...
    A hard switch gives a1 = 4/pi and a3 = -4/(3 pi).
    """
    v_lo = real_figure("v_lo", v_lo, +1)
    theta = 2 * np.pi * (np.arange(points) + 0.5) / points
    switching = np.tanh(v_lo * np.cos(theta) / (2 * thermal_voltage(temp_c)))
    a1 = 2 * float(np.mean(switching * np.cos(theta)))
    a3 = 2 * float(np.mean(switching * np.cos(3 * theta)))
    return a1, a3


def quad_output(i_rf, a1, a3):
    """DC and 2f0 phasor of the quad's differential output current.

    With i_rf = I exp(j phi):
        i_dc  = (a1 / 2) I cos(phi)
        i_2f0 = (a1 / 2) I exp(j phi) + (a3 / 2) I exp(-j phi)
    so in quadrature (phi = 90 deg) the DC term vanishes and 2f0 is (a1 - a3) I / 2.
    """
    i_rf = phasor_figure("i_rf", i_rf)
    a1 = real_figure("a1", a1, +1)
    a3 = real_figure("a3", a3, -1)
    i_dc = 0.5 * a1 * i_rf.real
    i_2f0 = 0.5 * (a1 * i_rf + a3 * i_rf.conjugate())
    return i_dc, i_2f0


def quad_conversion(i_2f0, i_rf):
    """The quad's conversion |i_2f0| / |i_RF|, which a hard switch in quadrature puts at 4 / (3 pi) * 2."""
    return abs(phasor_figure("i_2f0", i_2f0)) / abs(phasor_figure("i_rf", i_rf))


def quadrature_error_deg(i_rf):
    """| |phi| - 90 deg | for the RF current referred to the LO."""
    i_rf = phasor_figure("i_rf", i_rf)
    return abs(abs(math.degrees(cmath.phase(i_rf))) - 90.0)


def third_harmonic_dc(i_rf3, a3):
    """DC term that an RF current at 3f0 makes with the switching function's third harmonic.

    i_rf3 is referred to the LO's third harmonic, and the term is (a3 / 2) Re(i_rf3). It is
    taken off the measured DC term before quadrature_error_from_output().
    """
    i_rf3 = complex(_given("i_rf3", i_rf3, numbers.Complex, "a number"))
    return 0.5 * real_figure("a3", a3, -1) * real_figure("i_rf3", i_rf3.real)


def quadrature_error_from_output(i_dc, i_rf, i_rf3, a1, a3):
    """Signed quadrature error from the output DC term against the RF current, in degrees.

    quad_output() gives i_dc = (a1 / 2) |i_rf| cos(phi), and the third harmonic adds
    third_harmonic_dc(), so sin(error) = 2 (i_dc - (a3 / 2) Re(i_rf3)) / (a1 |i_rf|). The
    sign follows phase.signed_quadrature_error_deg(): a current near -90 deg to the LO lags by more
    when the DC term is negative, one of the other polarity when it is positive.
    """
    i_rf = phasor_figure("i_rf", i_rf)
    a1 = real_figure("a1", a1, +1)
    sine = 2 * (real_figure("i_dc", i_dc) - third_harmonic_dc(i_rf3, a3)) / (a1 * abs(i_rf))
    if abs(sine) > 1:
        raise ModelError(f"DC term {i_dc:.4g} A is too large for an RF current of {abs(i_rf):.4g} A")
    error = math.degrees(math.asin(sine))
    return -error if i_rf.imag < 0 else error


def switching_delay_s(pin_error_deg, dc_error_deg, frequency):
    """How much later the quad switches than its base voltage, from the two readings of one run.

    The DC term sees the current that reaches the quad's switching, the pins the current in the
    wire before node X's quad-side capacitance, so their difference is the quad's lag at that
    frequency, held as a time.
    """
    frequency = real_figure("frequency", frequency, +1)
    return (real_figure("dc_error_deg", dc_error_deg) - real_figure("pin_error_deg", pin_error_deg)) / 360.0 / frequency


# output

def output_power_dbm(i_2f0, z_2f0, load_ohms=100.0):
    """2f0 power into the load: v_out = i_2f0 Z_T(2f0), with Z_T the tank's impedance times the buffer's gain."""
    current = abs(phasor_figure("i_2f0", i_2f0))
    transimpedance = abs(phasor_figure("z_2f0", z_2f0))
    load = real_figure("load", load_ohms, +1)
    return 10 * math.log10((current * transimpedance) ** 2 / (2 * load) / 1e-3)


# f0 leakage

def k_lo_from_axis(axis, second, v_lo, span, tank_rejection):
    """k_LO at the quad from the trim axis that the transistors give.

    axis is f0(31) - f0(0) at the output and span V(31) - V(0) at the quad bases. At the output
    f0 / 2f0 = k_LO dV / V_LO reaches us through the tank's |Z_T(f0)| / |Z_T(2f0)|.
    """
    axis = abs(phasor_figure("trim axis", axis))
    second = abs(phasor_figure("2f0 at the output", second))
    v_lo = real_figure("v_lo", v_lo, +1)
    span = real_figure("DAC span", span, +1)
    rejection = real_figure("tank rejection", tank_rejection, +1)
    return axis / second * v_lo / span / rejection


def f0_leak(vos, code, v_step, v_lo, k_lo, tank_rejection, untrimmed):
    """f0 over 2f0 at the output, along the trim axis (real part) and across it (imaginary part).

    along  = k_LO (Vos + V_step (code - 15.5)) / V_LO, times the tank's rejection of f0
    across = the untrimmed part, which no code moves
    """
    vos = real_figure("vos", vos)
    v_step = real_figure("v_step", v_step, +1)
    v_lo = real_figure("v_lo", v_lo, +1)
    k_lo = real_figure("k_lo", k_lo, +1)
    rejection = real_figure("tank rejection", tank_rejection, +1)
    untrimmed = real_figure("untrimmed part", untrimmed)
    along = k_lo * rejection * (vos + v_step * (code - CODE_MIDDLE)) / v_lo
    return complex(along, untrimmed)


def suppression_dbc(leak):
    """f0 below 2f0 in dB, positive when below."""
    return -20 * math.log10(abs(phasor_figure("f0 leak", leak)))


def trimmed_code(leak_at, bits=5):
    """Production search on the model: the SAR on the sign of the f0 part along the trim axis.

    leak_at(code) gives f0 / 2f0 as f0_leak() does. A positive part along the axis means the
    code is too high, so the reading handed to the search is its negative.
    """
    return trim.sar(lambda code: -leak_at(code).real, bits=bits)


def offset_and_untrimmed(f0_code, axis, code, v_step, v_lo, k_lo, tank_rejection, second):
    """LO-referred offset and untrimmed part of a die from its f0 output at one code.

    The f0 phasor is split along and across the trim axis, and the part along it is
    turned back into Vos through f0_leak()'s own equation.
    """
    f0_code = complex(f0_code)
    axis = phasor_figure("trim axis", axis)
    second = abs(phasor_figure("2f0 at the output", second))
    unit = axis / abs(axis)
    along = (f0_code * unit.conjugate()).real / second
    across = (f0_code * unit.conjugate()).imag / second
    gain = real_figure("k_lo", k_lo, +1) * real_figure("tank rejection", tank_rejection, +1)
    vos = along * real_figure("v_lo", v_lo, +1) / gain - real_figure("v_step", v_step, +1) * (code - CODE_MIDDLE)
    return vos, across


def rf_pair_leak(vos_rf, factor, v_lo, k_lo, tank_rejection):
    """f0 over 2f0 at the output from the RF pair's own Vbe offset, along the trim axis (real part) and across it.

    along  = k_LO d_along Vos_RF / V_LO, times the tank's rejection of f0
    across = k_LO d_across Vos_RF / V_LO, times the tank's rejection of f0
    with d = d_along + j d_across from rf_pair_factor(). The part along the axis adds to Vos in
    f0_leak(), so the trim takes it up with the null, and the part across it stays.

    A DC current di between the pair's sides is switched by a1 cos(theta) into f0 in phase with
    the LO, 1.5 di / |i_RF| of 2f0 when hard-switched, while an LO offset leaks at 90 deg to that.
    A shared tail would give d_across = (I_C / |i_RF|) (V_LO / V_T), about 10, but the sink on
    each side holds the offset off the DC current, so d has to be measured. The part along the
    axis comes from the two sides' own f0 currents, and we have not isolated its mechanism.
    """
    vos_rf = real_figure("RF pair offset", vos_rf)
    factor = complex(_given("RF pair factor", factor, numbers.Complex, "a number"))
    if not cmath.isfinite(factor):
        raise ModelError(f"block figure RF pair factor is not finite ({factor})")
    v_lo = real_figure("v_lo", v_lo, +1)
    k_lo = real_figure("k_lo", k_lo, +1)
    rejection = real_figure("tank rejection", tank_rejection, +1)
    return k_lo * rejection * factor * vos_rf / v_lo


def rf_pair_factor(f0_plus, f0_minus, vos_rf, axis, v_step, codes=8):
    """LO-referred factor d of the RF pair's offset, from two top transients at the same code.

    One run has the P side's emitter area larger than the N side's by a ratio, the other the N
    side's, and vos_rf is the static equivalent V_T ln(ratio): with a sink on each side an area
    difference moves no DC current, so a voltage in series with a base would not stand for it.
    axis is f0(16 + codes) - f0(16) at the output, which is k_LO codes V_step / V_LO along the axis, so
        d = (f0(+) - f0(-)) / 2 Vos_RF / (axis / (codes V_step))
    and k_LO, V_LO, the tank and 2f0 all drop out.
    """
    difference = complex(_given("f0 with +Vos_RF", f0_plus, numbers.Complex, "a number")) - complex(
        _given("f0 with -Vos_RF", f0_minus, numbers.Complex, "a number"))
    vos_rf = real_figure("RF pair offset", vos_rf)
    if vos_rf == 0:
        raise ModelError("block figure RF pair offset is zero, so it gives no factor")
    axis = phasor_figure("trim axis", axis)
    v_step = real_figure("v_step", v_step, +1)
    return difference / (2 * vos_rf) / (axis / (codes * v_step))


# noise

def noise_floor_dbc_hz(noise_v2_hz, v_2f0):
    """Phase-noise floor that an additive output noise density sets on the 2f0 carrier.

    Half of additive noise is phase noise, so L = (S / 2) / (V^2 / 2) = S / V^2 with S in
    V^2/Hz and V the carrier's peak. This is an estimate from .noise runs of blocks at rest.
    """
    density = real_figure("output noise density", noise_v2_hz, +1)
    carrier = abs(phasor_figure("2f0 at the output", v_2f0))
    return 10 * math.log10(density / carrier ** 2)


def doubled_input_floor_dbc_hz(p_in_dbm):
    """Thermal phase-noise floor of a matched input at 290 K, raised by the ideal 6 dB at 2f0."""
    p_in = real_figure("input power", p_in_dbm)
    return KT_DBM_HZ - 3.01 - p_in + 20 * math.log10(2)


def add_dbc(*levels):
    """Power sum of levels in dBc/Hz."""
    return 10 * math.log10(sum(10 ** (real_figure("noise level", level) / 10) for level in levels))



def line_slew_s(capacitance, swing, current):
    """Time for a bias line's feed current to carry its capacitance through swing volts."""
    capacitance = real_figure("line capacitance", capacitance, +1)
    current = real_figure("line feed current", current, +1)
    return capacitance * max(real_figure("line swing", swing), 0.0) / current


def line_settle_s(capacitance, conductance, share):
    """First-order settling with tau = C / g, from the end of the slew to share of the feed current.

    The slew ends once the line's own conductance takes the whole feed current, which leaves
    it I / g from its level, so the time to an error of share I / g is tau ln(1 / share).
    """
    capacitance = real_figure("line capacitance", capacitance, +1)
    conductance = real_figure("line conductance", conductance, +1)
    share = real_figure("line share", share, +1)
    if share >= 1:
        return 0.0
    return capacitance / conductance * math.log(1 / share)


TAIL_SHARE = 0.01
DAC_SHARE = 0.1 * 2 / 31


def wake_up_s(reference, dac):
    """Wake-up time from the two lines that set it, each a dict of block figures.

    The reference line NBT slews from VEE on the IREF current (its capacitance at 100 MHz),
    then settles with its low-frequency capacitance and conductance to 1% of its current. The
    DAC reference IDAC starts from its precharge level once NBT has slewed, slews on its own
    feed, and settles to 0.1 code at code 31, which is 0.2 / 31 of its current.
    """
    nbt_slew = line_slew_s(reference["capacitance"], reference["level"], reference["current"])
    nbt = nbt_slew + line_settle_s(reference["settle_capacitance"], reference["conductance"], TAIL_SHARE)
    idac = (nbt_slew + line_slew_s(dac["capacitance"], dac["level"] - dac["start"], dac["current"])
            + line_settle_s(dac["settle_capacitance"], dac["conductance"], DAC_SHARE))
    return max(nbt, idac)
