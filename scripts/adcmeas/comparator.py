"""Comparator figures: trip point from the phase drift, and the lap-limited noise estimate."""

import numpy as np


def drift_per_lap(rise_times, fall_times, first=1):
    """Change per lap of the gap between the two edges at one tap, in seconds.

    Each edge pair passes the tap once per lap, one edge making it rise and the other fall.
    A least-squares slope over the laps from `first` on removes the start-up lap.
    """
    rise = np.asarray(rise_times, dtype=float)
    fall = np.asarray(fall_times, dtype=float)
    laps = min(rise.size, fall.size)
    if laps - first < 3:
        raise ValueError(f"need at least {first + 3} laps of both edges, got {laps}")
    gap = (fall[:laps] - rise[:laps])[first:]
    if not np.all(np.isfinite(gap)):
        raise ValueError("edge times are not finite")
    lap = np.arange(gap.size)
    slope, _ = np.polyfit(lap, gap, 1)
    return float(slope)


def trip_point(input_low, drift_low, input_high, drift_high):
    """Input at which the drift is zero, from two inputs either side of it."""
    if input_high == input_low:
        raise ValueError("the two inputs are equal")
    if drift_high == drift_low:
        raise ValueError("the drift does not change with the input")
    return float(input_low - drift_low * (input_high - input_low) / (drift_high - drift_low))


def averaged_variance(frequency, density, window):
    """Variance of a noise voltage averaged over `window` seconds.

    `density` is the one-sided spectral density in V^2/Hz at each `frequency`; the window
    weights it by sinc^2, so white noise S gives S / (2 window).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ValueError("frequency and density must be matching vectors")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("frequency must increase and density be finite and non-negative")
    if window <= 0:
        raise ValueError("window must be positive")
    weight = np.sinc(frequency * window) ** 2
    return float(np.trapezoid(density * weight, frequency))


def lap_limited_noise(cell_variance, cells_per_edge, laps):
    """Input-referred rms noise of a decision integrated over `laps` laps, in volts.

    Each edge is timed by `cells_per_edge` starved falls of its own input. A differential
    input moves the gap by the delay sensitivity of 2N half-inputs, while the noise of the 2N
    falls adds in power, so one lap gives 2 var / N and L independent laps divide that by L.
    """
    if cell_variance < 0 or cells_per_edge < 1 or laps < 1:
        raise ValueError("variance must be non-negative and counts positive")
    return float(np.sqrt(2.0 * cell_variance / (cells_per_edge * laps)))
