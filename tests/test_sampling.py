import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import sampling

ROOT = Path(__file__).resolve().parents[1]
INPUTS = np.array([-0.9, 0.9, -0.45, 0.45, 0.0])
CODES = ["0000", "1111", "0100", "1011", "1000"]
SUPPLY = 1.2


def plate_lines(code):
    """ctl_p0..7 and ctl_n0..7 after the leading bits of a code, as sar_ctrl leaves them."""
    p = [0, 1, 0, 1, 0, 1, 0, 1]
    n = [0, 1, 0, 1, 0, 1, 0, 1]
    for k, bit in enumerate(code):
        if bit == "1":
            p[2 * k], n[2 * k + 1] = 1, 0
        else:
            n[2 * k], p[2 * k + 1] = 1, 0
    return SUPPLY * np.array(p + n, dtype=float)


LINE_LEVELS = np.array([plate_lines(code) for code in CODES])
DAC_VOLTS = np.array([sum((1 if bit == "1" else -1) * 0.5 ** (k + 1) for k, bit in enumerate(code)) for code in CODES])


RACING = (0.0, SUPPLY, 0.0, SUPPLY)
P_AHEAD = (SUPPLY, SUPPLY, 0.0, 0.0)
N_AHEAD = (0.0, 0.0, SUPPLY, SUPPLY)
# frame 0 races at zero residue, frames 1 to 5 collapse on the side of their residues
RACES = [(RACING, 24), (P_AHEAD, 3), (N_AHEAD, 3), (N_AHEAD, 6), (P_AHEAD, 6), (N_AHEAD, 2)]


def race_lines(races):
    text = []
    for frame, (taps, laps) in enumerate(races):
        phase = SUPPLY if taps == P_AHEAD else 0.0
        text.append(f"race {frame} " + " ".join(f"{tap:.6g}" for tap in taps) + f" {laps} {phase:.6g}")
    return text


def record(held, balance, step, inputs=INPUTS, lines=LINE_LEVELS, races=RACES):
    text = []
    for frame, (value, level, near, levels) in enumerate(zip(inputs, held, balance, lines), 1):
        text.append(f"hold {frame} {value:.9g} {level:.9g}")
        text.append(f"balance {frame} {near:.9g} " + " ".join(f"{line:.6g}" for line in levels))
    text += race_lines(races)
    text.append("step " + " ".join(f"{value:.9g}" for value in step))
    return "\n".join(text) + "\n"


def linear_case(gain, span, bow=np.zeros(5), release_bow=np.zeros(5)):
    """Held levels, near-balance levels and an MSB step for a top plate of this gain and span.

    bow is the sampled-charge error and release_bow the error that only the far reading sees,
    both in input volts."""
    held = gain * (INPUTS + bow + release_bow) + 0.002
    balance = gain * (INPUTS + bow - span * DAC_VOLTS) + 0.002
    msb = gain * span / 2
    return held, balance, LINE_LEVELS, (0.001, 0.001 - msb, 0.001 - msb)


def test_codes_sit_near_balance():
    residue = (INPUTS - DAC_VOLTS) / sampling.INPUT_LSB_V
    assert np.max(np.abs(residue)) == pytest.approx(32)


def test_bits_are_read_from_the_lines():
    bits = sampling.leading_bits(LINE_LEVELS)
    assert ["".join(str(bit) for bit in row) for row in bits] == CODES
    assert np.allclose(sampling.dac_steps(bits), 2 * DAC_VOLTS)


def test_exact_span_reads_zero():
    result = sampling.figures(INPUTS, *linear_case(0.9, 1.0))
    assert result["span_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["charge_nonlinearity_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["release_nonlinearity_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_short_and_long_spans_have_their_signs():
    short = sampling.figures(INPUTS, *linear_case(0.9, 0.981))
    long = sampling.figures(INPUTS, *linear_case(0.9, 1.02))
    assert short["span_error_pct"] == pytest.approx(-1.9, abs=1e-6)
    assert long["span_error_pct"] == pytest.approx(2.0, abs=1e-6)


def test_span_error_is_not_read_as_nonlinearity():
    result = sampling.figures(INPUTS, *linear_case(0.9, 1.0035))
    assert result["charge_nonlinearity_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_span_does_not_depend_on_top_plate_gain():
    first = sampling.figures(INPUTS, *linear_case(0.95, 1.005))
    second = sampling.figures(INPUTS, *linear_case(0.475, 1.005))
    assert first["span_error_pct"] == pytest.approx(second["span_error_pct"], abs=1e-9)


def test_sampled_bow_is_read_in_input_lsb():
    lsb = sampling.INPUT_LSB_V
    bow = np.where(INPUTS == 0.0, 0.5 * lsb, 0.0)
    result = sampling.figures(INPUTS, *linear_case(0.8, 1.004, bow=bow))
    # least-squares line through five points moves by a fifth of a lone bump
    assert result["charge_nonlinearity_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert result["release_nonlinearity_lsb"] == pytest.approx(0.4, abs=1e-3)


def test_cubic_sampled_bow_has_its_known_size():
    lsb = sampling.INPUT_LSB_V
    bow = lsb * INPUTS**3
    result = sampling.figures(INPUTS, *linear_case(0.85, 1.0035, bow=bow))
    # x^3 against its best line over these inputs leaves 0.2187 at 0.45 and 0.1094 at 0.9
    line = np.polyfit(INPUTS, INPUTS**3, 1)
    expected = np.max(np.abs(INPUTS**3 - np.polyval(line, INPUTS)))
    assert expected == pytest.approx(0.2187, abs=1e-4)
    assert result["charge_nonlinearity_lsb"] == pytest.approx(expected, rel=0.05)


def test_release_bow_stays_out_of_the_sampled_figure():
    lsb = sampling.INPUT_LSB_V
    release_bow = 2 * lsb * INPUTS**3
    result = sampling.figures(INPUTS, *linear_case(0.9, 1.0, release_bow=release_bow))
    assert result["charge_nonlinearity_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["release_nonlinearity_lsb"] == pytest.approx(0.437, abs=2e-3)


def test_dac_off_by_two_is_caught():
    held, balance, lines, (base, _, final) = linear_case(0.9, 1.0)
    msb = base - final
    halved = sampling.figures(INPUTS, held, balance, lines, (base, base - msb / 2, base - msb / 2))
    doubled = sampling.figures(INPUTS, held, balance, lines, (base, base - 2 * msb, base - 2 * msb))
    assert halved["charge_nonlinearity_lsb"] > 5
    assert doubled["charge_nonlinearity_lsb"] > 5


def test_largest_deviation_is_taken_in_either_order():
    lsb = sampling.INPUT_LSB_V
    first = sampling.figures(INPUTS, *linear_case(0.8, 1.0, bow=lsb * np.array([0, 0, 0.3, -0.1, 0])))
    second = sampling.figures(INPUTS, *linear_case(0.8, 1.0, bow=lsb * np.array([0, 0, -0.1, 0.3, 0])))
    one = first["charge_nonlinearity_lsb"]
    assert one == pytest.approx(second["charge_nonlinearity_lsb"], rel=1e-3)
    assert 0.2 < one < 0.3


def test_settling_is_read_against_the_msb_lsb():
    held, balance, lines, (base, _, final) = linear_case(0.9, 1.0)
    lsb = (base - final) / 256
    result = sampling.figures(INPUTS, held, balance, lines, (base, final + 0.05 * lsb, final))
    assert result["dac_settling_lsb"] == pytest.approx(0.05, abs=1e-6)


def test_reversed_msb_step_fails():
    held, balance, lines, (base, settled, final) = linear_case(0.9, 1.0)
    with pytest.raises(ValueError):
        sampling.figures(INPUTS, held, balance, lines, (final, settled, base))


def test_inverted_top_plate_fails():
    held, balance, lines, step = linear_case(0.9, 1.0)
    with pytest.raises(ValueError):
        sampling.figures(INPUTS, -held, balance, lines, step)


def test_bits_far_from_balance_fail():
    held, balance, lines, step = linear_case(0.9, 1.0)
    swapped = lines[[1, 0, 2, 3, 4]]
    with pytest.raises(ValueError):
        sampling.figures(INPUTS, held, balance, swapped, step)


def test_record_round_trip():
    held, balance, lines, step = linear_case(0.9, 1.0)
    inputs, read_held, read_balance, read_lines, read_step = sampling.read_record(record(held, balance, step))
    assert np.allclose(inputs, INPUTS) and np.allclose(read_held, held)
    assert np.allclose(read_balance, balance) and np.allclose(read_lines, lines)
    assert read_step == pytest.approx(step)


def test_end_states_are_read_from_the_taps():
    assert sampling.end_state(RACING, SUPPLY) == sampling.LAP_LIMIT
    assert sampling.end_state(P_AHEAD, SUPPLY) == sampling.TOP_P_AHEAD
    assert sampling.end_state(N_AHEAD, SUPPLY) == sampling.TOP_N_AHEAD
    assert sampling.end_state((0.05, 1.15, 0.1, 1.18), SUPPLY) == sampling.LAP_LIMIT


@pytest.mark.parametrize("taps", [
    (SUPPLY, SUPPLY, SUPPLY, SUPPLY),  # reset pattern, the ring never raced
    (0.0, SUPPLY, 0.0, 0.0),  # collapse inside the window
    (0.0, 0.0, 0.0, 0.0),
    (0.0, SUPPLY, 0.0, 0.5 * SUPPLY),
])
def test_taps_that_fit_no_end_state_fail(taps):
    with pytest.raises(ValueError):
        sampling.end_state(taps, SUPPLY)


def linear_record(races=RACES):
    held, balance, _, step = linear_case(0.9, 1.0)
    return record(held, balance, step, races=races)


def test_each_frame_tracks_after_the_race_before_it():
    entries = sampling.track_entries(linear_record())
    assert sorted(entries) == [1, 2, 3, 4, 5, 6]
    assert [entries[frame][0] for frame in range(1, 7)] == [
        sampling.LAP_LIMIT, sampling.TOP_P_AHEAD, sampling.TOP_N_AHEAD,
        sampling.TOP_N_AHEAD, sampling.TOP_P_AHEAD, sampling.TOP_N_AHEAD]
    assert entries[1][1] == 24 and entries[6][1] == 2
    assert entries[2][2] and not entries[3][2]


def test_record_with_races_reads_as_without():
    held, balance, lines, step = linear_case(0.9, 1.0)
    with_races = sampling.read_record(record(held, balance, step))
    without = sampling.read_record(record(held, balance, step, races=[]))
    for first, second in zip(with_races, without):
        assert np.allclose(first, second)


@pytest.mark.parametrize("races", [
    [],
    RACES[1:],  # frame 1 has no race before its track
    [(P_AHEAD, 3)] + RACES[1:],  # no lap limit before a held frame
    [RACES[0], (P_AHEAD, 3), (P_AHEAD, 3)] + RACES[3:5] + [(N_AHEAD, 2)],  # frame 2 against its residue
    RACES[:3] + [(N_AHEAD, 6), (N_AHEAD, 6), (N_AHEAD, 2)],  # frame 4 against its residue
    RACES[:5] + [(RACING[:3] + (float("nan"),), 2)],
])
def test_races_that_do_not_show_every_end_state_fail(races):
    with pytest.raises(ValueError):
        sampling.track_entries(linear_record(races))


def test_lap_limit_only_before_the_step_frame_is_not_enough():
    races = [(P_AHEAD, 3), (P_AHEAD, 3), (N_AHEAD, 3), (N_AHEAD, 6), (P_AHEAD, 6), (RACING, 24)]
    with pytest.raises(ValueError):
        sampling.track_entries(linear_record(races))


GOOD = record(*[linear_case(0.9, 1.0)[index] for index in (0, 1, 3)])
MIDWAY = LINE_LEVELS.copy()
MIDWAY[2, 5] = SUPPLY / 2
TRACKING = LINE_LEVELS.copy()
TRACKING[3] = plate_lines("")


@pytest.mark.parametrize("text", [
    "",
    "hold 1 -0.9 -0.8\nhold 2 0.9 0.8\nstep 0 -0.4 -0.4\n",
    "\n".join(line for line in GOOD.splitlines() if not line.startswith("balance")),
    "\n".join(line for line in GOOD.splitlines() if not line.startswith("balance 3")),
    GOOD.replace("step", "hold 9 0.1 nan\nstep"),
    GOOD.replace("hold 3 -0.45", "hold 3 x"),
    GOOD.replace("balance 2 ", "balance 2 0.1 "),
    GOOD.replace("balance 4 ", "balance 4 nan "),
    GOOD + "step 0 -0.4 -0.4\n",
    GOOD + GOOD.splitlines()[1] + "\n",
    GOOD.splitlines()[0] * 5,
    GOOD.replace("race 2 ", "race 2 0.1 "),
    GOOD.replace("race 3 ", "race 3 x "),
    GOOD + [line for line in GOOD.splitlines() if line.startswith("race 1")][0] + "\n",
    record(*[linear_case(0.9, 1.0)[index] for index in (0, 1, 3)], lines=MIDWAY),
    record(*[linear_case(0.9, 1.0)[index] for index in (0, 1, 3)], lines=TRACKING),
])
def test_missing_or_garbled_record_fails(text):
    with pytest.raises(ValueError):
        sampling.figures(*sampling.read_record(text))


def test_script_prints_figures(tmp_path):
    path = tmp_path / "sampling.txt"
    held, balance, _, step = linear_case(0.9, 1.004)
    path.write_text(record(held, balance, step))
    result = subprocess.run([sys.executable, str(ROOT / "scripts/sampling.py"), str(path)],
                            capture_output=True, text=True, check=True)
    assert "span_error_pct = 0.4000" in result.stdout
    assert "charge_nonlinearity_lsb = 0.0000" in result.stdout
    assert "release_nonlinearity_lsb = 0.0000" in result.stdout
    assert "frame 1 tracks after lap limit, 24 laps, phase low" in result.stdout
    assert "frame 2 tracks after collapse, top_p ahead, 3 laps, phase high" in result.stdout


def test_script_fails_when_the_races_miss_an_end_state(tmp_path):
    path = tmp_path / "sampling.txt"
    path.write_text(linear_record([(P_AHEAD, 3)] + RACES[1:]))
    result = subprocess.run([sys.executable, str(ROOT / "scripts/sampling.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "lap limit" in result.stderr


def test_script_fails_without_record(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/sampling.py"), str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
