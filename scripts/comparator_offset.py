"""Trip point of the comparator from the phase drift of the comparisons of the offset search."""

import os
import sys
from pathlib import Path

import numpy as np

from adcmeas.comparator import crossings, race_drift, trip_point
from adcmeas.records import read_table

LSB_V = 1.0 / 512
COMPARISON_COLUMNS = ("comparison", "diff_v", "drift_s", "lap_s", "edges")
WAVE_COLUMNS = ("time", "v(tap_x)", "v(tap_y)", "v(start)")
WAVE_STEM = "comparator_offset_"


def read_comparisons(path):
    rows = read_table(path, COMPARISON_COLUMNS)
    if len(rows) < 2:
        raise ValueError(f"{path}: the search made {len(rows)} comparisons, at least two are needed")
    if [row["comparison"] for row in rows] != list(range(len(rows))):
        raise ValueError(f"{path}: comparisons missing or out of order")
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


def comparison_drift(waves, vdd):
    """Drift per lap of one comparison, the laps it rests on, and the lap time."""
    time = waves["time"]
    start_up, start_down = crossings(time, waves["v(start)"], vdd / 2)
    if start_up.size != 1:
        raise ValueError(f"start rose {start_up.size} times")
    closed = start_down[start_down > start_up[0]]
    end = closed[0] if closed.size else time[-1]

    return race_drift(time, waves["v(tap_x)"], waves["v(tap_y)"], vdd / 2, start_up[0], end)


def closest_pair(points):
    """The two points of smallest drift, taken from either side of zero where both sides hold one."""
    below = sorted((p for p in points if p["drift"] < 0), key=lambda p: -p["drift"])
    above = sorted((p for p in points if p["drift"] >= 0), key=lambda p: p["drift"])
    if below and above:
        return below[0], above[0], True
    ranked = sorted(points, key=lambda p: abs(p["drift"]))
    return ranked[0], ranked[1], False


def measure(rows, wave_sets, vdd):
    """Trip point from the two comparisons nearest it.

    The comparisons far from the trip point only steer the search. One that collapsed too soon
    for a drift of its own takes no part in the figure.
    """
    if len(wave_sets) != len(rows):
        raise ValueError(f"{len(rows)} comparisons but {len(wave_sets)} waveforms")
    points, short = [], 0
    for row, waves in zip(rows, wave_sets):
        try:
            drift, laps, lap_time = comparison_drift(waves, vdd)
        except ValueError:
            if row["comparison"] >= len(rows) - 2:
                raise
            short += 1
            continue
        points.append({"diff": row["diff_v"], "drift": drift, "laps": laps, "lap_time": lap_time})
    if len(points) < 2:
        raise ValueError("fewer than two comparisons gave a drift")

    low, high, bracketed = closest_pair(points)
    if low["diff"] == high["diff"]:
        raise ValueError("the two comparisons nearest the trip point share one input")
    trip = trip_point(low["diff"], low["drift"], high["diff"], high["drift"])
    gain = (high["drift"] - low["drift"]) / (high["diff"] - low["diff"])
    if gain <= 0:
        raise ValueError("the drift falls as the input rises")
    return {
        "offset_mv": trip * 1e3,
        "laps": min(low["laps"], high["laps"]),
        "lap_time_ns": 0.5 * (low["lap_time"] + high["lap_time"]) * 1e9,
        "gain_ps_lsb": gain * LSB_V * 1e12,
        "drift_near_ps": min(abs(low["drift"]), abs(high["drift"])) * 1e12,
        "spacing_mv": abs(high["diff"] - low["diff"]) * 1e3,
        "bracketed": int(bracketed),
        "comparisons": len(rows),
        "short_comparisons": short,
    }


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = Path(argv[1]) if len(argv) > 1 else folder / "comparator_offset.csv"
    vdd = float(argv[2]) if len(argv) > 2 else float(os.environ["SIGNOFF_VDD"])
    rows = read_comparisons(table)
    wave_sets = [read_waves(table.parent / f"{WAVE_STEM}{int(row['comparison'])}") for row in rows]
    result = measure(rows, wave_sets, vdd)
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
