import numpy as np
import pytest

from adcmeas.comparator import (averaged_variance, crossings, decision_noise, drift_per_lap,
                                early_laps, lap_averaged_variance, lap_limited_noise,
                                mirror_drift, tap_gaps, trip_point)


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


def test_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    rise, fall = crossings(time, value, 0.3)
    assert rise == pytest.approx([0.25])
    assert fall == pytest.approx([2.75])


def test_crossings_reject_garbled_wave():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_tap_gaps_pair_each_fall_with_next_rise():
    fall = [1.0, 3.0, 5.0]
    rise = [0.5, 1.7, 3.8, 5.9]
    assert tap_gaps(rise, fall) == pytest.approx([0.7, 0.8, 0.9])
    assert tap_gaps([0.5, 1.7], fall) == pytest.approx([0.7])


def test_early_laps_stop_where_the_gap_has_moved():
    gaps = 780e-12 + 20e-12 * np.arange(20)
    assert early_laps(gaps, 1.56e-9).size == 11
    assert early_laps(780e-12 - 20e-12 * np.arange(20), 1.56e-9).size == 11
    assert early_laps(np.full(20, 780e-12), 1.56e-9).size == 20


def test_mirror_drift_cancels_lap_time_change():
    laps = np.arange(16)
    lap_time = 1.56e-9 + 2e-12 * laps
    gaps_y = 0.5 * lap_time - 5e-12 * laps
    gaps_x = lap_time - gaps_y
    assert mirror_drift(gaps_x, gaps_y) == pytest.approx(-5e-12, rel=1e-6)
    assert mirror_drift(gaps_y, gaps_x) == pytest.approx(5e-12, rel=1e-6)


def test_lap_averaged_white_noise_known_case():
    # 1e-16 V2/Hz over 50 ps falls and 24 laps: 1e-16 / (2 * 50e-12 * 24)
    frequency = np.geomspace(1e3, 1e12, 181)
    density = np.full_like(frequency, 1e-16)
    variance = lap_averaged_variance(frequency, density, 50e-12, 1.56e-9, 24)
    assert variance == pytest.approx(1e-16 / (2 * 50e-12 * 24), rel=0.01)
    assert lap_averaged_variance(frequency, density, 50e-12, 1.56e-9, 6) == pytest.approx(4 * variance, rel=0.01)

    # sqrt(2 var / 8) is the lap-limited estimate of the same white noise
    expected = lap_limited_noise(averaged_variance(frequency, density, 50e-12), 8, 24)
    assert decision_noise(variance, 8) == pytest.approx(expected, rel=0.01)
    assert decision_noise(4.0e-8, 8) == pytest.approx(1e-4, rel=1e-9)


def test_slow_noise_is_not_averaged_by_laps():
    # 1e-16 V2/Hz up to 1 MHz, far below one tooth of the comb, and almost nothing above
    frequency = np.geomspace(1e3, 1e12, 181)
    density = np.where(frequency < 1.05e6, 1e-16, 1e-30)
    variance = lap_averaged_variance(frequency, density, 50e-12, 1.56e-9, 24)
    assert variance == pytest.approx(1e-16 * 1e6, rel=0.1)


def test_lap_averaged_variance_rejects_garbled_input():
    frequency = np.geomspace(1e3, 1e12, 10)
    with pytest.raises(ValueError):
        lap_averaged_variance(frequency, np.full(9, 1e-16), 50e-12, 1.56e-9, 24)
    with pytest.raises(ValueError):
        lap_averaged_variance(frequency, np.full(10, -1e-16), 50e-12, 1.56e-9, 24)
    with pytest.raises(ValueError):
        lap_averaged_variance(frequency, np.full(10, 1e-16), 2e-9, 1.56e-9, 24)


def test_race_drift_known_answer_both_signs():
    from adcmeas.comparator import race_drift
    time = np.arange(0, 40e-9, 1e-12)
    for drift in (3e-12, -2e-12):
        tap_x = np.ones(time.size)
        tap_y = np.ones(time.size)
        for k in range(14):
            fall = 6.5e-9 + k * 2e-9
            tap_x[(time > fall) & (time < fall + 1e-9 - k * drift)] = 0
            tap_y[(time > fall + 0.5e-9) & (time < fall + 1.5e-9 + k * drift)] = 0
        measured, laps, lap_time = race_drift(time, tap_x, tap_y, 0.5, 6e-9, time[-1])
        assert measured == pytest.approx(drift, rel=0.05)
        assert lap_time == pytest.approx(2e-9, rel=0.01)
        with pytest.raises(ValueError):
            race_drift(time, tap_x, tap_y, 0.5, 6e-9, 10e-9)
