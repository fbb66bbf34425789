"""Phase helpers for the quadrature-error figure."""

import cmath
import math

import numpy as np


def wrap_deg(angle):
    """Angle in degrees folded into (-180, 180]."""
    wrapped = 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)
    return float(wrapped) if wrapped.ndim == 0 else wrapped


def _check(i_rf, v_lo):
    for name, phasor in (("i_rf", i_rf), ("v_lo", v_lo)):
        if not cmath.isfinite(phasor) or phasor == 0:
            raise ValueError(f"{name} phasor {phasor} has no phase")


def quadrature_error_deg(i_rf, v_lo):
    """Departure of the RF current from quadrature with the LO, in degrees.

    We fold the sign of the difference away, so a current of either polarity
    reads the same. Leading and lagging by 90 degrees both give 0.
    """
    _check(i_rf, v_lo)
    difference = wrap_deg(math.degrees(cmath.phase(i_rf) - cmath.phase(v_lo)))
    return abs(abs(difference) - 90.0)


def signed_quadrature_error_deg(i_rf, v_lo):
    """Quadrature error with its sign kept, positive when the RF current lags the LO by more than 90 deg.

    The current's own polarity still drops out, because a lag of L and of L + 180 deg are the
    same quadrature. The magnitude is exactly quadrature_error_deg.
    """
    _check(i_rf, v_lo)
    lag = math.degrees(cmath.phase(v_lo) - cmath.phase(i_rf)) % 180.0
    return lag - 90.0
