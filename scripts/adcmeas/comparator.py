"""Comparator figures: trip point from the phase drift, and the lap-limited noise estimate."""

import numpy as np


def gap_slope(gaps, first=1):
    """Least-squares change per lap of a gap series, from lap `first` on."""
    gaps = np.asarray(gaps, dtype=float)
    if gaps.size - first < 3:
        raise ValueError(f"need at least {first + 3} laps, got {gaps.size}")
    gaps = gaps[first:]
    if not np.all(np.isfinite(gaps)):
        raise ValueError("edge times are not finite")
    slope, _ = np.polyfit(np.arange(gaps.size), gaps, 1)
    return float(slope)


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
    return gap_slope(fall[:laps] - rise[:laps], first)


def crossings(time, value, level):
    """Rising and falling times at which `value` passes `level`, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise ValueError("time and value must be matching vectors")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(value)):
        raise ValueError("time must not decrease and values must be finite")
    below = value < level
    up = np.flatnonzero(below[:-1] & ~below[1:])
    down = np.flatnonzero(~below[:-1] & below[1:])

    def place(index):
        share = (level - value[index]) / (value[index + 1] - value[index])
        return time[index] + share * (time[index + 1] - time[index])

    return place(up), place(down)


def tap_gaps(rise_times, fall_times):
    """Time from each fall of a tap to the next rise, lap by lap."""
    rise = np.asarray(rise_times, dtype=float)
    fall = np.asarray(fall_times, dtype=float)
    gaps = []
    for fall_time in fall:
        later = rise[rise > fall_time]
        if later.size == 0:
            break
        gaps.append(later[0] - fall_time)
    return np.array(gaps)


def early_laps(gaps, lap_time, share=0.125):
    """Gaps of the laps before the edges have moved `share` of a lap from where lap 1 left them.

    Near a collapse the trailing edge meets cells that have not recovered, so the drift grows.
    Only the laps close to the starting gap give the drift of the input alone.
    """
    gaps = np.asarray(gaps, dtype=float)
    if gaps.size < 2 or lap_time <= 0:
        raise ValueError("need at least two laps and a positive lap time")
    moved = np.abs(gaps - gaps[1]) > share * lap_time
    end = int(np.argmax(moved)) if moved.any() else gaps.size
    return gaps[:end]


def mirror_drift(gaps_x, gaps_y, first=1):
    """Drift per lap from the two mirror taps, as half the difference of their gap slopes.

    The gap at one tap grows by as much as the other shrinks, while a change in lap time moves
    both the same way, so the difference keeps the input's part alone.
    """
    laps = min(len(gaps_x), len(gaps_y))
    return 0.5 * (gap_slope(gaps_y[:laps], first) - gap_slope(gaps_x[:laps], first))


def race_drift(time, tap_x, tap_y, level, begin, end, least=3):
    """Drift per lap, laps used and lap time of the race between begin and end.

    The gaps at both mirror taps are kept up to the lap at which they have moved by an eighth of
    a lap (early_laps), and the drift is half the difference of their slopes (mirror_drift).
    """
    gaps, periods = [], []
    for wave in (tap_x, tap_y):
        rise, fall = crossings(time, wave, level)
        rise = rise[(rise > begin) & (rise < end)]
        fall = fall[(fall > begin) & (fall < end)]
        if min(rise.size, fall.size) < least:
            raise ValueError(f"the ring ran fewer than {least} laps")
        gaps.append(tap_gaps(rise, fall))
        periods += [np.median(np.diff(rise)), np.median(np.diff(fall))]

    # One edge laps faster than the other by the drift, so the lap time is their mean.
    lap_time = float(np.mean(periods))
    gaps_x = early_laps(gaps[0], lap_time)
    gaps_y = early_laps(gaps[1], lap_time)
    laps = min(gaps_x.size, gaps_y.size)
    return mirror_drift(gaps_x[:laps], gaps_y[:laps]), laps, lap_time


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


def lap_averaged_variance(frequency, density, fall_time, lap_time, laps):
    """Variance of a noise voltage seen by one starving device over `laps` of its falls.

    The device is heard for `fall_time` once a lap, so its noise is averaged by a window of
    that length (sinc^2) repeated `laps` times at `lap_time` (a comb). White noise S gives
    S / (2 fall_time laps), while noise far below 1 / (laps lap_time) is not averaged at all.
    The density is interpolated in log-log onto a grid fine enough for the comb's teeth.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ValueError("frequency and density must be matching vectors")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and increase")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ValueError("density must be finite and positive")
    if not 0 < fall_time < lap_time or laps < 1:
        raise ValueError("need 0 < fall_time < lap_time and at least one lap")

    tooth = 1.0 / (laps * lap_time)
    low = np.geomspace(frequency[0], min(tooth, frequency[-1]), 400)
    high = np.arange(tooth, frequency[-1], tooth / 16) if frequency[-1] > tooth else np.empty(0)
    grid = np.concatenate([low, high[1:]])
    spectrum = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))

    phase = np.pi * grid * lap_time
    numerator = np.sin(laps * phase)
    denominator = laps * np.sin(phase)
    near_tooth = np.abs(denominator) < 1e-9 * laps
    comb = np.where(near_tooth, 1.0, numerator / np.where(near_tooth, 1.0, denominator)) ** 2
    weight = np.sinc(grid * fall_time) ** 2 * comb
    return float(np.trapezoid(spectrum * weight, grid))


def decision_noise(device_variance, cells_per_edge):
    """Input-referred rms noise of a decision from the variance that each starving device adds.

    As in lap_limited_noise, 2N devices add in power while the input moves the gap by N
    device sensitivities, so the input sees 2 var / N.
    """
    if device_variance < 0 or cells_per_edge < 1:
        raise ValueError("variance must be non-negative and the count positive")
    return float(np.sqrt(2.0 * device_variance / cells_per_edge))
