import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from comparator_offset import closest_pair, measure, read_comparisons, read_waves

VDD = 1.2
LSB = 1.0 / 512
LAP = 1.44e-9
SLOPE = 17.4e-12 / LSB      # drift per lap and volt
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "comparator_offset.py"
HEADER = "comparison,diff_v,drift_s,lap_s,edges\n"
START = 4e-9


def square(time, edges, high_first=True):
    """A wave with 20 ps edges at the given times, starting high or low."""
    points, level = [(0.0, VDD if high_first else 0.0)], high_first
    for edge in edges:
        points += [(edge - 10e-12, VDD * level), (edge + 10e-12, VDD * (not level))]
        level = not level
    knots = np.array(points)
    return np.interp(time, knots[:, 0], knots[:, 1])


def ring_edges(drift, laps):
    """Falls and rises of both taps: the gap at tap_y moves by `drift` a lap, at tap_x the other way."""
    lap = np.arange(laps)
    fall_y = START + 0.7e-9 + lap * (LAP - 0.5 * drift)
    rise_y = fall_y + 0.5 * LAP + lap * drift
    fall_x = rise_y - 0.45 * LAP
    rise_x = fall_x + 0.5 * LAP - lap * drift
    return np.sort(np.r_[fall_x, rise_x]), np.sort(np.r_[fall_y, rise_y])


def write_comparison(folder, index, drift, laps=14):
    time = np.arange(0, START + (laps + 1.5) * LAP, 2e-12)
    tap_x, tap_y = ring_edges(drift, laps)
    start = square(time, [START], high_first=False)
    data = np.column_stack([time, square(time, tap_x), square(time, tap_y), start])
    (folder / f"comparator_offset_{index}").write_text(
        " time v(tap_x) v(tap_y) v(start)\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in data))


def write_search(folder, diffs, drift_of, laps=None):
    rows = []
    for index, diff in enumerate(diffs):
        drift = drift_of(diff)
        write_comparison(folder, index, drift, 14 if laps is None else laps[index])
        rows.append(f"{index},{diff:.9g},{drift:.6g},{LAP:.6g},13\n")
    (folder / "comparator_offset.csv").write_text(HEADER + "".join(rows))
    return folder / "comparator_offset.csv"


def run(table):
    rows = read_comparisons(table)
    return measure(rows, [read_waves(table.parent / f"comparator_offset_{int(r['comparison'])}") for r in rows], VDD)


@pytest.mark.parametrize("offset", [2.93e-3, -4.4e-3])
def test_known_offset_and_sign(tmp_path, offset):
    diffs = [0.0, offset * 1.6, offset * 0.95, offset * 1.02]
    result = run(write_search(tmp_path, diffs, lambda diff: SLOPE * (diff - offset)))
    assert result["offset_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    assert result["gain_ps_lsb"] == pytest.approx(17.4, rel=0.01)
    assert result["lap_time_ns"] == pytest.approx(LAP * 1e9, rel=1e-3)
    assert result["bracketed"] == 1
    assert result["laps"] >= 10


def test_pair_nearest_the_trip_point_is_used(tmp_path):
    # drift flattens away from the trip point at -24 mV; the pilot at 0 would put it at about -51 mV
    offset = -24e-3
    def drift_of(diff):
        x = (diff - offset) / LSB
        return 8.7e-12 * np.sign(x) * abs(x) ** 0.6
    diffs = [0.0, -20e-3, -23.8e-3, -24.1e-3]
    result = run(write_search(tmp_path, diffs, drift_of))
    assert result["offset_mv"] == pytest.approx(-24.0, abs=0.03)
    extrapolated = trip_from(0.0, drift_of(0.0), -20e-3, drift_of(-20e-3))
    assert abs(extrapolated * 1e3 + 24.0) > 1.0


def trip_from(input_a, drift_a, input_b, drift_b):
    return input_a - drift_a * (input_b - input_a) / (drift_b - drift_a)


def test_early_collapse_of_the_pilot_is_left_out(tmp_path):
    offset = 30e-3
    diffs = [0.0, 25e-3, 30.2e-3, 29.9e-3]
    result = run(write_search(tmp_path, diffs, lambda diff: SLOPE * (diff - offset), laps=[2, 14, 14, 14]))
    assert result["short_comparisons"] == 1
    assert result["offset_mv"] == pytest.approx(30.0, abs=0.01)


def test_collapse_near_the_end_fails(tmp_path):
    table = write_search(tmp_path, [0.0, 1e-3, 2e-3, 2.1e-3], lambda diff: SLOPE * (diff - 2e-3),
                         laps=[14, 14, 14, 2])
    with pytest.raises(ValueError):
        run(table)


def test_closest_pair_prefers_both_sides():
    points = [{"drift": -1.0}, {"drift": 0.2}, {"drift": 0.1}, {"drift": -3.0}]
    low, high, bracketed = closest_pair(points)
    assert (low["drift"], high["drift"], bracketed) == (-1.0, 0.1, True)
    low, high, bracketed = closest_pair([{"drift": 2.0}, {"drift": 0.5}, {"drift": 1.0}])
    assert (low["drift"], high["drift"], bracketed) == (0.5, 1.0, False)


def test_script_prints_offset(tmp_path):
    table = write_search(tmp_path, [0.0, 1.5e-3, 0.9e-3, 1.02e-3], lambda diff: SLOPE * (diff - 1e-3))
    done = subprocess.run([sys.executable, str(SCRIPT), str(table), str(VDD)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "offset_mv = 1" in done.stdout
    assert "gain_ps_lsb = 17.4" in done.stdout


def test_missing_or_garbled_input_fails(tmp_path):
    table = write_search(tmp_path, [0.0, 1.5e-3, 0.9e-3, 1.02e-3], lambda diff: SLOPE * (diff - 1e-3))
    (tmp_path / "comparator_offset_2").unlink()
    done = subprocess.run([sys.executable, str(SCRIPT), str(table), str(VDD)], capture_output=True, text=True)
    assert done.returncode != 0
    table.write_text(HEADER + "0,0,1e-12,1.4e-9,13\n2,1e-3,1e-12,1.4e-9,13\n")
    with pytest.raises(ValueError):
        read_comparisons(table)
    table.write_text(HEADER + "0,0,1e-12,1.4e-9,13\n")
    with pytest.raises(ValueError):
        read_comparisons(table)
    table.write_text(HEADER + "0,0,abc,1.4e-9,13\n1,1e-3,1e-12,1.4e-9,13\n")
    with pytest.raises(ValueError):
        read_comparisons(table)
    waves = tmp_path / "comparator_offset_0"
    waves.write_text(" time v(tap_y)\n0 0\n1 1\n")
    with pytest.raises(ValueError):
        read_waves(waves)


def test_ring_that_never_ran_fails(tmp_path):
    table = write_search(tmp_path, [0.0, 1e-3], lambda diff: SLOPE * (diff - 0.5e-3))
    for index in range(2):
        path = tmp_path / f"comparator_offset_{index}"
        data = np.loadtxt(path, skiprows=1)
        data[:, 1:3] = VDD
        path.write_text(" time v(tap_x) v(tap_y) v(start)\n" + "\n".join(" ".join(map(str, row)) for row in data))
    with pytest.raises(ValueError):
        run(table)
