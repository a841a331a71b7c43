import numpy as np
import pytest

from adcmeas.comparator import (averaged_variance, drift_per_lap, lap_limited_noise,
                                trip_point)


def test_drift_recovers_slope_and_sign():
    laps = np.arange(12)
    rise = 1.5e-9 * laps
    fall = rise + 0.7e-9 - 3e-12 * laps
    assert drift_per_lap(rise, fall) == pytest.approx(-3e-12, rel=1e-6)
    assert drift_per_lap(fall, rise + 1.4e-9) == pytest.approx(3e-12, rel=1e-6)


def test_drift_ignores_first_lap():
    laps = np.arange(10)
    rise = 1.5e-9 * laps
    fall = rise + 0.7e-9 + 2e-12 * laps
    fall[0] += 50e-12
    assert drift_per_lap(rise, fall) == pytest.approx(2e-12, rel=1e-6)


def test_drift_needs_laps():
    with pytest.raises(ValueError):
        drift_per_lap([0, 1, 2], [0.5, 1.5, 2.5])


def test_trip_point_both_orders():
    # drift = 4 ps/mV * (v - 1.2 mV)
    assert trip_point(-1.95e-3, -12.6e-12, 1.95e-3, 3.0e-12) == pytest.approx(1.2e-3, rel=1e-3)
    assert trip_point(1.95e-3, 3.0e-12, -1.95e-3, -12.6e-12) == pytest.approx(1.2e-3, rel=1e-3)


def test_trip_point_rejects_flat_drift():
    with pytest.raises(ValueError):
        trip_point(-1e-3, 1e-12, 1e-3, 1e-12)


def test_white_noise_average():
    frequency = np.linspace(0, 1e13, 2_000_001)
    density = np.full_like(frequency, 1e-15)
    assert averaged_variance(frequency, density, 100e-12) == pytest.approx(1e-15 / 200e-12, rel=0.01)


def test_lap_limited_noise_known_case():
    # 8 cells per edge: one lap gives var/4, so 24 laps give var/96
    assert lap_limited_noise(9.6e-7, 8, 24) == pytest.approx(1e-4, rel=1e-9)
    assert lap_limited_noise(9.6e-7, 8, 6) == pytest.approx(2e-4, rel=1e-9)


def test_garbled_spectrum_fails():
    with pytest.raises(ValueError):
        averaged_variance([1, 2, 3], [1e-15, float("nan"), 1e-15], 1e-10)
    with pytest.raises(ValueError):
        averaged_variance([3, 2, 1], [1e-15] * 3, 1e-10)
