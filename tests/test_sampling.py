import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import sampling

ROOT = Path(__file__).resolve().parents[1]
INPUTS = np.array([-0.9, 0.9, -0.45, 0.45, 0.0])


def record(holds, step, inputs=INPUTS):
    lines = [f"hold {frame} {value:.9g} {held:.9g}" for frame, (value, held) in enumerate(zip(inputs, holds), 1)]
    lines.append("step " + " ".join(f"{value:.9g}" for value in step))
    return "\n".join(lines) + "\n"


def linear_case(gain, span):
    """Held levels and an MSB step for a top plate of this gain and a converter of this span."""
    holds = gain * INPUTS + 0.002
    msb = gain * span / 2
    return holds, (0.001, 0.001 - msb, 0.001 - msb)


def test_exact_span_reads_zero():
    holds, step = linear_case(0.9, 1.0)
    result = sampling.figures(INPUTS, holds, step)
    assert result["span_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["charge_nonlinearity_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_short_and_long_spans_have_their_signs():
    short = sampling.figures(INPUTS, *linear_case(0.9, 0.981))
    long = sampling.figures(INPUTS, *linear_case(0.9, 1.02))
    assert short["span_error_pct"] == pytest.approx(-1.9, abs=1e-6)
    assert long["span_error_pct"] == pytest.approx(2.0, abs=1e-6)


def test_span_does_not_depend_on_top_plate_gain():
    first = sampling.figures(INPUTS, *linear_case(0.95, 1.005))
    second = sampling.figures(INPUTS, *linear_case(0.475, 1.005))
    assert first["span_error_pct"] == pytest.approx(second["span_error_pct"], abs=1e-9)


def test_bow_is_read_in_input_lsb():
    gain = 0.8
    holds, step = linear_case(gain, 1.0)
    bump = 0.5 * gain * sampling.INPUT_LSB_V
    holds = holds + np.where(INPUTS == 0.0, bump, 0.0)
    result = sampling.figures(INPUTS, holds, step)
    # least-squares line through five points moves by a fifth of a lone bump
    assert result["charge_nonlinearity_lsb"] == pytest.approx(0.4, abs=1e-6)


def test_largest_deviation_is_taken_in_either_order():
    gain = 0.8
    holds, step = linear_case(gain, 1.0)
    lsb = gain * sampling.INPUT_LSB_V
    first = holds + np.array([0.0, 0.0, 0.3 * lsb, -0.1 * lsb, 0.0])
    second = holds + np.array([0.0, 0.0, -0.1 * lsb, 0.3 * lsb, 0.0])
    one = sampling.figures(INPUTS, first, step)["charge_nonlinearity_lsb"]
    other = sampling.figures(INPUTS, second, step)["charge_nonlinearity_lsb"]
    assert one == pytest.approx(other, rel=1e-3)
    assert 0.2 < one < 0.3


def test_settling_is_read_against_the_msb_lsb():
    holds, (base, _, final) = linear_case(0.9, 1.0)
    lsb = (base - final) / 256
    result = sampling.figures(INPUTS, holds, (base, final + 0.05 * lsb, final))
    assert result["dac_settling_lsb"] == pytest.approx(0.05, abs=1e-6)


def test_reversed_msb_step_fails():
    holds, (base, settled, final) = linear_case(0.9, 1.0)
    with pytest.raises(ValueError):
        sampling.figures(INPUTS, holds, (final, settled, base))


def test_inverted_top_plate_fails():
    holds, step = linear_case(0.9, 1.0)
    with pytest.raises(ValueError):
        sampling.figures(INPUTS, -holds, step)


def test_record_round_trip():
    holds, step = linear_case(0.9, 1.0)
    inputs, read_holds, read_step = sampling.read_record(record(holds, step))
    assert np.allclose(inputs, INPUTS) and np.allclose(read_holds, holds)
    assert read_step == pytest.approx(step)


@pytest.mark.parametrize("text", [
    "",
    "hold 1 -0.9 -0.8\nhold 2 0.9 0.8\nstep 0 -0.4 -0.4\n",
    record(*linear_case(0.9, 1.0)).replace("step", "hold 9 0.1 nan\nstep"),
    record(*linear_case(0.9, 1.0)).replace("hold 3 -0.45", "hold 3 x"),
    record(*linear_case(0.9, 1.0)) + "step 0 -0.4 -0.4\n",
    record(*linear_case(0.9, 1.0)).splitlines()[0] * 5,
])
def test_missing_or_garbled_record_fails(text):
    with pytest.raises(ValueError):
        sampling.figures(*sampling.read_record(text))


def test_script_prints_figures(tmp_path):
    path = tmp_path / "sampling.txt"
    path.write_text(record(*linear_case(0.9, 1.004)))
    result = subprocess.run([sys.executable, str(ROOT / "scripts/sampling.py"), str(path)],
                            capture_output=True, text=True, check=True)
    assert "span_error_pct = 0.4000" in result.stdout
    assert "charge_nonlinearity_lsb = 0.0000" in result.stdout


def test_script_fails_without_record(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/sampling.py"), str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
