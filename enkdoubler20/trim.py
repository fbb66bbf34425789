"""Trim DAC transfer figures and the production trim search."""

import cmath
import math
import numbers
from dataclasses import dataclass

import numpy as np

CODES = 32
MID_LOW = 15
MID_HIGH = 16


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Decision:
    code: int
    reading: float
    kept: bool


def _transfer(v_codes):
    volts = np.asarray(v_codes, dtype=float)
    if volts.shape != (CODES,):
        raise ValueError(f"trim transfer needs {CODES} levels, one a code, got shape {volts.shape}")
    if not np.all(np.isfinite(volts)):
        bad = [int(code) for code in np.flatnonzero(~np.isfinite(volts))]
        raise ValueError(f"trim transfer has no finite level at codes {bad}")
    return volts


def reach_mv(v_codes):
    """Smaller of the two reaches about the DAC midpoint, in mV.

    We measure from the midpoint between codes 15 and 16 rather than from 0 V,
    because with the LO off V(LOP,LON) also carries the EF pair's own offset.
    A DAC wired the wrong way round comes out negative.
    """
    volts = _transfer(v_codes)
    middle = 0.5 * (volts[MID_LOW] + volts[MID_HIGH])
    return 1e3 * min(volts[-1] - middle, middle - volts[0])


def steps_mv(v_codes):
    """Steps between adjacent codes in mV, signed, 31 of them."""
    return 1e3 * np.diff(_transfer(v_codes))


def max_step_mv(v_codes):
    return float(np.max(np.abs(steps_mv(v_codes))))


def carry_step_mv(v_codes):
    """The 15 to 16 step in mV, where every binary group switches at once."""
    return float(steps_mv(v_codes)[MID_LOW])


def trim_axis_component(f0_phasor, axis_phasor):
    """Projection of the f0 output phasor on the trim axis.

    Note the sign when the axis is f0(31) - f0(0): a positive component then
    means the code is too high, so the reading handed to sar() is its negative.
    """
    if not (cmath.isfinite(f0_phasor) and cmath.isfinite(axis_phasor)):
        raise ValueError(f"trim axis projection of {f0_phasor} on {axis_phasor} is not finite")
    if axis_phasor == 0:
        raise ValueError("trim axis phasor is zero, the trim moves no f0")
    return (f0_phasor * axis_phasor.conjugate()).real / abs(axis_phasor)


def _reading(decide, code):
    try:
        reading = decide(code)
    except TrimError:
        raise
    except Exception as error:
        raise TrimError(f"trim search stopped at code {code}: reading failed ({error})") from error
    if (reading is None or isinstance(reading, bool) or not isinstance(reading, numbers.Real)
            or not math.isfinite(reading)):
        raise TrimError(f"trim search stopped at code {code}: no usable reading ({reading!r})")
    return float(reading)


def sar(decide, bits=5, decisions=None, nearest=True):
    """Successive-approximation search for the trim code.

    decide(code) measures at that code and returns a signed reading, positive
    when the code is too low (the bit under test is kept). Every reading taken
    is appended to decisions if a list is given.

    The plain search ends on the highest code that still reads positive, which
    can be one LSB off the null. With nearest set we then keep whichever of that
    code and the next reads closer to zero. Both readings are normally taken
    already during the search, and only a result of 0 costs one more run.
    """
    if int(bits) != bits or bits < 1:
        raise ValueError(f"bits must be a whole number of 1 or more, got {bits}")
    bits = int(bits)
    log = [] if decisions is None else decisions
    readings = {}

    def measure(code):
        reading = _reading(decide, code)
        readings[code] = reading
        log.append(Decision(code, reading, reading > 0))
        return reading

    # bit decisions
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if measure(trial) > 0:
            code = trial

    # half-LSB choice
    top = (1 << bits) - 1
    if nearest and code < top:
        below = readings[code] if code in readings else measure(code)
        above = readings[code + 1]
        if abs(above) < abs(below):
            code += 1
    return code


def search_on_axis(read, bits=5):
    """SAR on the in-phase f0 of one die, with the trim axis from its own codes 16 and 24.

    read(code) returns the f0 output phasor at that code, and is called once a code, in
    the order the search needs them: 16, 24, then the trials that are still unread. Code
    24 is also the second trial whenever the null lies above 16. Returns the code, the
    readings by code and the decisions.
    """
    readings = {}

    def phasor(code):
        if code not in readings:
            try:
                value = read(code)
            except Exception as error:
                raise TrimError(f"trim search stopped at code {code}: reading failed ({error})") from error
            if isinstance(value, bool) or not isinstance(value, numbers.Complex) or not cmath.isfinite(value):
                raise TrimError(f"trim search stopped at code {code}: no usable f0 phasor ({value!r})")
            readings[code] = complex(value)
        return readings[code]

    middle = 1 << (bits - 1)
    upper = middle | (middle >> 1)
    untrimmed = phasor(middle)
    axis = phasor(upper) - untrimmed
    if axis == 0:
        raise TrimError(f"codes {middle} and {upper} read the same f0, so the trim moves no f0")

    # a positive projection on the axis means the code is already too high
    decisions = []
    code = sar(lambda trial: -trim_axis_component(phasor(trial), axis), bits=bits, decisions=decisions)
    return code, readings, decisions


def best_code(f0_by_code):
    """Code of the smallest f0 over a full sweep of all codes, as (code, magnitude).

    Takes a mapping of code to f0 phasor. A tie goes to the code nearer the
    midpoint, then to the lower code.
    """
    codes = sorted(f0_by_code)
    if codes != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(codes))
        extra = sorted(set(codes) - set(range(CODES)))
        raise ValueError(f"a trim sweep needs codes 0 to {CODES - 1} once each (missing {missing}, extra {extra})")
    sizes = {}
    for code in codes:
        phasor = f0_by_code[code]
        if isinstance(phasor, bool) or not isinstance(phasor, numbers.Complex) or not cmath.isfinite(phasor):
            raise ValueError(f"trim sweep has no usable f0 at code {code} ({phasor!r})")
        sizes[code] = abs(phasor)
    code = min(codes, key=lambda code: (sizes[code], abs(code - 15.5), code))
    return code, sizes[code]
