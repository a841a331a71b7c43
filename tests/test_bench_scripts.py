import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from adcmeas.converter import code_centre, ideal_code

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
RAMP_CODES = [64, 960, 192, 832, 320, 704, 448, 576]
LSB = 1.0 / 512
ENDS_INPUTS = [0.5 * LSB, -0.5 * LSB, float(code_centre(2)), float(code_centre(1021))]


def run(script, path):
    return subprocess.run([sys.executable, str(SCRIPTS / script), str(path)],
                          capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


def write_pairs(path, first, second):
    path.write_text("".join(f"{a:.9g} {b}\n" for a, b in zip(first, second)))


def tone_inputs(phase=0.0):
    return 0.8913 * np.sin(2 * np.pi * 4 * np.arange(9) / 9 + phase)


def test_power_script_on_ideal_tone(tmp_path):
    inputs = tone_inputs()
    write_pairs(tmp_path / "codes.txt", inputs, ideal_code(inputs))
    result = run("adc_power.py", tmp_path / "codes.txt")
    assert result.returncode == 0, result.stderr
    assert 58 < figure(result.stdout, "sinad_db") < 68
    assert figure(result.stdout, "fit_code_error_lsb") <= 1
    assert figure(result.stdout, "midscale_sample_lsb") == pytest.approx(0, abs=0.2)


def test_power_script_sees_a_code_off_by_four(tmp_path):
    inputs = tone_inputs(0.01)
    codes = ideal_code(inputs)
    codes[3] += 4
    write_pairs(tmp_path / "codes.txt", inputs, codes)
    result = run("adc_power.py", tmp_path / "codes.txt")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "fit_code_error_lsb") >= 2
    assert figure(result.stdout, "sinad_db") < 55
    # 0.01 rad from the zero crossing is 4.6 LSB
    assert figure(result.stdout, "midscale_sample_lsb") == pytest.approx(4.56, abs=0.3)


def test_power_script_midscale_follows_the_codes_not_the_inputs(tmp_path):
    # codes of a tone taken 0.02 rad late, recorded against the nominal instants
    inputs = tone_inputs()
    write_pairs(tmp_path / "codes.txt", inputs, ideal_code(tone_inputs(-0.02)))
    result = run("adc_power.py", tmp_path / "codes.txt")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "midscale_sample_lsb") == pytest.approx(9.1, abs=0.3)


def test_power_script_fails_on_short_record(tmp_path):
    inputs = tone_inputs()[:8]
    write_pairs(tmp_path / "codes.txt", inputs, ideal_code(inputs))
    assert run("adc_power.py", tmp_path / "codes.txt").returncode != 0


def test_power_script_fails_on_missing_file(tmp_path):
    assert run("adc_power.py", tmp_path / "absent.txt").returncode != 0


def test_ramp_figures_ideal_and_bowed(tmp_path):
    from adc_ramp import figures

    inputs = code_centre(RAMP_CODES)
    result = figures(inputs, np.array(RAMP_CODES))
    assert result["ramp_error_lsb"] == 0
    assert result["ramp_ideal_error_lsb"] == 0

    # a bow of 3 codes at the middle point
    codes = np.array(RAMP_CODES)
    codes[7] += 3
    assert figures(inputs, codes)["ramp_error_lsb"] == pytest.approx(3, abs=0.01)


def test_ramp_figures_need_eight_conversions():
    from adc_ramp import figures

    with pytest.raises(ValueError):
        figures(code_centre(RAMP_CODES[:7]), np.array(RAMP_CODES[:7]))


def test_ramp_record_fails_on_garbled_line(tmp_path):
    from adcmeas.converter import read_codes

    (tmp_path / "codes.txt").write_text("0.1 512\n0.2 five\n")
    with pytest.raises(ValueError):
        read_codes(tmp_path / "codes.txt")


def test_ramp_command_fails_outside_signoff(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "adc_ramp.py")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"}, cwd=tmp_path)
    assert result.returncode != 0
    assert "not run by sign-off" in result.stderr


def test_ends_script_ideal(tmp_path):
    write_pairs(tmp_path / "codes.txt", ENDS_INPUTS, [512, 511, 2, 1021])
    result = run("adc_ends.py", tmp_path / "codes.txt")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "midscale_error_lsb") == 0
    assert figure(result.stdout, "end_error_lsb") == 0
    assert figure(result.stdout, "end_codes_at_rail") == 0


@pytest.mark.parametrize("codes, midscale, ends, rail", [
    ([511, 511, 2, 1023], 1, 2, 1),
    ([512, 512, 0, 1016], 1, 5, 1),
    ([513, 511, 7, 1021], 1, 5, 0),
])
def test_ends_script_errors(tmp_path, codes, midscale, ends, rail):
    write_pairs(tmp_path / "codes.txt", ENDS_INPUTS, codes)
    result = run("adc_ends.py", tmp_path / "codes.txt")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "midscale_error_lsb") == midscale
    assert figure(result.stdout, "end_error_lsb") == ends
    assert figure(result.stdout, "end_codes_at_rail") == rail


def test_ends_script_fails_on_extra_conversion(tmp_path):
    write_pairs(tmp_path / "codes.txt", ENDS_INPUTS + [0.0], [512, 511, 2, 1021, 512])
    assert run("adc_ends.py", tmp_path / "codes.txt").returncode != 0
