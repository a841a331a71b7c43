import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from adcmeas.converter import code_centre, ideal_code

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
RAMP_CODES = [64, 960, 192, 832, 320, 704, 448, 576, 511, 512, 1, 1022]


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


def test_sinad_script_on_ideal_tone(tmp_path):
    n = np.arange(32)
    codes = ideal_code(0.891 * np.sin(2 * np.pi * 15 * n / 32 + 0.3))
    write_pairs(tmp_path / "codes.txt", n * 1e-6, codes)
    result = run("adc_sinad.py", tmp_path / "codes.txt")
    assert result.returncode == 0, result.stderr
    assert 55 < figure(result.stdout, "sinad_db") < 66


def test_sinad_script_fails_on_short_record(tmp_path):
    write_pairs(tmp_path / "codes.txt", range(31), [512] * 31)
    assert run("adc_sinad.py", tmp_path / "codes.txt").returncode != 0


def test_sinad_script_fails_on_missing_file(tmp_path):
    assert run("adc_sinad.py", tmp_path / "absent.txt").returncode != 0


def test_ramp_script_ideal_and_shifted(tmp_path):
    inputs = code_centre(RAMP_CODES)
    write_pairs(tmp_path / "ramp.txt", inputs, RAMP_CODES)
    result = run("adc_ramp.py", tmp_path / "ramp.txt")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "ramp_error_lsb") == 0
    assert figure(result.stdout, "range_end_error_lsb") == 0

    # a bow of 3 codes at the middle point, and a top end 13 codes short
    codes = list(RAMP_CODES)
    codes[7] += 3
    codes[11] -= 13
    write_pairs(tmp_path / "ramp.txt", inputs, codes)
    result = run("adc_ramp.py", tmp_path / "ramp.txt")
    assert figure(result.stdout, "ramp_error_lsb") == pytest.approx(3, abs=0.01)
    assert figure(result.stdout, "range_end_error_lsb") == 13


def test_ramp_script_fails_on_garbled_line(tmp_path):
    (tmp_path / "ramp.txt").write_text("0.1 512\n0.2 five\n")
    assert run("adc_ramp.py", tmp_path / "ramp.txt").returncode != 0
