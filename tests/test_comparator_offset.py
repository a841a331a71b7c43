import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from comparator_offset import measure, read_slots, read_waves

VDD = 1.2
LSB = 1.0 / 512
LAP = 1.56e-9
SLOPE = 6.5e-12 / LSB       # drift per lap and volt
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "comparator_offset.py"
SLOTS = "slot,diff_lsb,t_open,t_close\n0,-1,30e-9,92.5e-9\n1,1,123.75e-9,186.25e-9\n"


def square(time, edges, high_first=True):
    """A wave with 20 ps edges at the given times, starting high or low."""
    points, level = [(0.0, VDD if high_first else 0.0)], high_first
    for edge in edges:
        points += [(edge - 10e-12, VDD * level), (edge + 10e-12, VDD * (not level))]
        level = not level
    knots = np.array(points)
    return np.interp(time, knots[:, 0], knots[:, 1])


def ring_edges(start, drift, laps):
    """Falls and rises of both taps: the gap at tap_y moves by `drift` a lap, at tap_x the other way."""
    lap = np.arange(laps)
    fall_y = start + 0.7e-9 + lap * (LAP - 0.5 * drift)
    rise_y = fall_y + 0.5 * LAP + lap * drift
    fall_x = rise_y - 0.45 * LAP
    rise_x = fall_x + 0.5 * LAP - lap * drift
    return np.sort(np.r_[fall_x, rise_x]), np.sort(np.r_[fall_y, rise_y])


def write_case(folder, offset):
    time = np.arange(0, 190e-9, 2e-12)
    tap_x, tap_y = [], []
    for start, diff in ((31.25e-9, -LSB), (125e-9, LSB)):
        x, y = ring_edges(start, SLOPE * (diff - offset), 20)
        tap_x += list(x)
        tap_y += list(y)
    start = square(time, [31.25e-9, 93.75e-9, 125e-9, 160e-9], high_first=False)
    data = np.column_stack([time, square(time, tap_x), square(time, tap_y), start, 0 * time])
    (folder / "waves.data").write_text(
        " time v(tap_x) v(tap_y) v(start) v(halt)\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in data))
    (folder / "slots.csv").write_text(SLOTS)
    return folder / "slots.csv", folder / "waves.data"


@pytest.mark.parametrize("offset", [2.93e-3, -4.4e-3])
def test_known_offset_and_sign(tmp_path, offset):
    slots, waves = write_case(tmp_path, offset)
    result = measure(read_slots(slots), read_waves(waves), VDD)
    assert result["offset_mv"] == pytest.approx(offset * 1e3, abs=0.05)
    assert result["drift_low_ps"] == pytest.approx(SLOPE * (-LSB - offset) * 1e12, abs=0.1)
    assert result["drift_high_ps"] == pytest.approx(SLOPE * (LSB - offset) * 1e12, abs=0.1)
    assert result["lap_time_ns"] == pytest.approx(LAP * 1e9, rel=1e-3)


def test_script_prints_offset(tmp_path):
    slots, waves = write_case(tmp_path, 1.0e-3)
    done = subprocess.run([sys.executable, str(SCRIPT), str(slots), str(waves), str(VDD)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "offset_mv = 1" in done.stdout


def test_missing_or_garbled_input_fails(tmp_path):
    slots, waves = write_case(tmp_path, 1.0e-3)
    done = subprocess.run([sys.executable, str(SCRIPT), str(slots), str(tmp_path / "absent.data"), str(VDD)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    slots.write_text("slot,diff_lsb,t_open,t_close\n0,1,30e-9,92.5e-9\n1,1,123.75e-9,186.25e-9\n")
    with pytest.raises(ValueError):
        read_slots(slots)
    waves.write_text(" time v(tap_y)\n0 0\n1 1\n")
    with pytest.raises(ValueError):
        read_waves(waves)


def test_ring_that_never_ran_fails(tmp_path):
    slots, waves = write_case(tmp_path, 0.0)
    data = np.loadtxt(waves, skiprows=1)
    data[:, 1:3] = VDD
    waves.write_text(" time v(tap_x) v(tap_y) v(start) v(halt)\n" + "\n".join(" ".join(map(str, row)) for row in data))
    with pytest.raises(ValueError):
        measure(read_slots(slots), read_waves(waves), VDD)
