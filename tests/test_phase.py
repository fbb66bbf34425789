import cmath
import math

import numpy as np
import pytest

from enkdoubler20.phase import quadrature_error_deg, signed_quadrature_error_deg, wrap_deg


def phasor(degrees, magnitude=1.0):
    return cmath.rect(magnitude, math.radians(degrees))


@pytest.mark.parametrize("angle, wrapped", [
    (0.0, 0.0), (180.0, 180.0), (-180.0, 180.0), (190.0, -170.0),
    (-190.0, 170.0), (540.0, 180.0), (-359.0, 1.0), (720.5, 0.5),
])
def test_wrap(angle, wrapped):
    assert wrap_deg(angle) == pytest.approx(wrapped)


def test_wrap_array():
    assert np.allclose(wrap_deg([270.0, -270.0, 90.0]), [-90.0, 90.0, 90.0])


@pytest.mark.parametrize("relative, error", [
    (-90.0, 0.0), (90.0, 0.0), (-80.0, 10.0), (100.0, 10.0),
    (-97.0, 7.0), (0.0, 90.0), (180.0, 90.0),
])
@pytest.mark.parametrize("lo_degrees", [0.0, -4.0, 37.0, 175.0])
def test_quadrature_error_either_polarity(relative, error, lo_degrees):
    v_lo = phasor(lo_degrees, 0.2)
    i_rf = phasor(lo_degrees + relative, 2.7e-3)

    assert quadrature_error_deg(i_rf, v_lo) == pytest.approx(error, abs=1e-9)
    assert quadrature_error_deg(-i_rf, v_lo) == pytest.approx(error, abs=1e-9)


def test_inverted_lo_wiring_does_not_read_near_180():
    # RF current lagging the drive by 91 deg, LO lagging by 4 deg, LO wired inverted
    error = quadrature_error_deg(phasor(-91.0), -phasor(-4.0))

    assert error == pytest.approx(3.0, abs=1e-9)


def test_phasor_without_phase_fails():
    with pytest.raises(ValueError, match="i_rf"):
        quadrature_error_deg(0j, 1.0)
    with pytest.raises(ValueError, match="v_lo"):
        quadrature_error_deg(1j, complex("nan"))


# signed error

@pytest.mark.parametrize("relative, error", [
    (-90.0, 0.0), (-100.0, 10.0), (-80.0, -10.0), (-97.5, 7.5), (-83.0, -7.0),
    (90.0, 0.0), (80.0, 10.0), (100.0, -10.0),
])
@pytest.mark.parametrize("lo_degrees", [0.0, -4.0, 37.0, 175.0])
def test_signed_error_keeps_the_sign_of_the_lag(relative, error, lo_degrees):
    v_lo = phasor(lo_degrees, 0.2)
    i_rf = phasor(lo_degrees + relative, 2.7e-3)

    assert signed_quadrature_error_deg(i_rf, v_lo) == pytest.approx(error, abs=1e-9)
    assert abs(signed_quadrature_error_deg(i_rf, v_lo)) == pytest.approx(quadrature_error_deg(i_rf, v_lo), abs=1e-9)


@pytest.mark.parametrize("relative, error", [(-95.0, 5.0), (-86.0, -4.0)])
def test_swapped_current_sign_reads_the_same(relative, error):
    v_lo = phasor(12.0, 0.3)
    i_rf = phasor(12.0 + relative, 1e-3)

    assert signed_quadrature_error_deg(-i_rf, v_lo) == pytest.approx(error, abs=1e-9)


def test_signed_error_without_a_phasor_fails():
    with pytest.raises(ValueError, match="i_rf"):
        signed_quadrature_error_deg(0j, 1.0)
    with pytest.raises(ValueError, match="v_lo"):
        signed_quadrature_error_deg(1j, complex("inf"))
    with pytest.raises(ValueError, match="v_lo"):
        signed_quadrature_error_deg(1j, 0j)
