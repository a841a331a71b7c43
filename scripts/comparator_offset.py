"""Trip point of the comparator from the phase drift of the offset bench."""

import os
import sys
from pathlib import Path

import numpy as np

from adcmeas.comparator import crossings, early_laps, mirror_drift, tap_gaps, trip_point
from adcmeas.records import read_table

LSB_V = 1.0 / 512
SLOT_COLUMNS = ("slot", "diff_lsb", "t_open", "t_close")
WAVE_COLUMNS = ("time", "v(tap_x)", "v(tap_y)", "v(start)")


def read_slots(path):
    rows = read_table(path, SLOT_COLUMNS)
    if len(rows) != 2 or rows[0]["diff_lsb"] == rows[1]["diff_lsb"]:
        raise ValueError(f"{path}: expected two slots at different inputs")
    return rows


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
    if tuple(names[:len(WAVE_COLUMNS)]) != WAVE_COLUMNS:
        raise ValueError(f"{path}: expected columns {' '.join(WAVE_COLUMNS)}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: no waveform")
    return {name: data[:, index] for index, name in enumerate(names)}


def slot_drift(waves, slot, vdd):
    """Drift per lap of one slot, the laps it rests on, and the lap time."""
    time = waves["time"]
    start_up, start_down = crossings(time, waves["v(start)"], vdd / 2)
    opened = start_up[(start_up >= slot["t_open"]) & (start_up < slot["t_close"])]
    if opened.size != 1:
        raise ValueError(f"slot {slot['slot']:.0f}: start rose {opened.size} times in its window")
    closed = start_down[start_down > opened[0]]
    end = closed[0] if closed.size else time[-1]

    gaps, periods = {}, []
    for tap in ("v(tap_x)", "v(tap_y)"):
        rise, fall = crossings(time, waves[tap], vdd / 2)
        rise = rise[(rise > opened[0]) & (rise < end)]
        fall = fall[(fall > opened[0]) & (fall < end)]
        if min(rise.size, fall.size) < 3:
            raise ValueError(f"slot {slot['slot']:.0f}: the ring ran fewer than three laps")
        gaps[tap] = tap_gaps(rise, fall)
        periods += [np.median(np.diff(rise)), np.median(np.diff(fall))]

    # One edge laps faster than the other by the drift, so the lap time is their mean.
    lap_time = float(np.mean(periods))
    gaps_x = early_laps(gaps["v(tap_x)"], lap_time)
    gaps_y = early_laps(gaps["v(tap_y)"], lap_time)
    laps = min(gaps_x.size, gaps_y.size)
    return mirror_drift(gaps_x[:laps], gaps_y[:laps]), laps, lap_time


def measure(slots, waves, vdd):
    results = [slot_drift(waves, slot, vdd) for slot in slots]
    low, high = sorted(zip(slots, results), key=lambda pair: pair[0]["diff_lsb"])
    trip = trip_point(low[0]["diff_lsb"] * LSB_V, low[1][0], high[0]["diff_lsb"] * LSB_V, high[1][0])
    return {
        "drift_low_ps": low[1][0] * 1e12,
        "drift_high_ps": high[1][0] * 1e12,
        "laps_low": low[1][1],
        "laps_high": high[1][1],
        "lap_time_ns": 0.5 * (low[1][2] + high[1][2]) * 1e9,
        "offset_mv": trip * 1e3,
    }


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    slots_path = Path(argv[1]) if len(argv) > 1 else folder / "comparator_offset.csv"
    waves_path = Path(argv[2]) if len(argv) > 2 else folder / "comparator_offset.data"
    vdd = float(argv[3]) if len(argv) > 3 else float(os.environ["SIGNOFF_VDD"])
    result = measure(read_slots(slots_path), read_waves(waves_path), vdd)
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
