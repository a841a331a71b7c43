import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
import cdac_dnl


def ideal_weights(scale=1.0):
    weights = []
    for group in range(8):
        half = 2 ** (7 - group)
        weights += [half, half]
    weights.append(1)
    array = np.array(weights, dtype=float) * scale
    return array.copy(), array.copy()


def log_text(weight_p, weight_n):
    lines = ["ngspice header"]
    for group in range(17):
        lines.append(f"weight_p{group} = {weight_p[group]:.6f}")
        lines.append(f"weight_n{group} = {weight_n[group]:.6f}")
    return "\n".join(lines) + "\n"


def test_ideal_array_has_no_dnl():
    weight_p, weight_n = ideal_weights(scale=0.987)
    assert cdac_dnl.carry_dnl_max(weight_p, weight_n) == pytest.approx(0.0, abs=1e-9)


def test_transitions_are_binary():
    levels = cdac_dnl.transitions(*ideal_weights())
    assert levels[511] == pytest.approx(0.0)
    assert levels[0] == pytest.approx(-511.0)
    assert levels[767] == pytest.approx(256.0)


def test_large_msb_widens_code_512():
    weight_p, weight_n = ideal_weights()
    weight_p[0] += 0.5
    values = cdac_dnl.dnl(cdac_dnl.transitions(weight_p, weight_n))
    assert values[512] == pytest.approx(0.5, abs=0.01)
    assert values[511] == pytest.approx(0.0, abs=0.01)
    assert cdac_dnl.carry_dnl_max(weight_p, weight_n) == pytest.approx(0.5, abs=0.01)


def test_small_msb_narrows_code_511():
    weight_p, weight_n = ideal_weights()
    weight_p[1] -= 0.5
    values = cdac_dnl.dnl(cdac_dnl.transitions(weight_p, weight_n))
    assert values[511] == pytest.approx(-0.5, abs=0.01)
    assert cdac_dnl.carry_dnl_max(weight_p, weight_n) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_worst_carry_is_picked_in_either_order(first, second):
    weight_p, weight_n = ideal_weights()
    weight_n[1] += first   # carry at 512
    weight_n[3] += second  # carry at 768 and 256 (bit-8 group)
    assert cdac_dnl.carry_dnl_max(weight_p, weight_n) == pytest.approx(max(first, second), abs=0.02)


def test_script_prints_figure(tmp_path):
    weight_p, weight_n = ideal_weights()
    weight_p[0] += 0.4
    log = tmp_path / "run.log"
    log.write_text(log_text(weight_p, weight_n))
    result = subprocess.run([sys.executable, str(ROOT / "scripts/cdac_dnl.py"), str(log)],
                            capture_output=True, text=True, check=True)
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx(0.4, abs=0.01)


def test_missing_weight_fails(tmp_path):
    weight_p, weight_n = ideal_weights()
    text = log_text(weight_p, weight_n).replace("weight_n16", "other")
    log = tmp_path / "run.log"
    log.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "scripts/cdac_dnl.py"), str(log)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_garbled_weight_fails():
    weight_p, weight_n = ideal_weights()
    text = log_text(weight_p, weight_n).replace("weight_p3 = 64.000000", "weight_p3 = nan")
    with pytest.raises(ValueError):
        cdac_dnl.parse_weights(text)
    with pytest.raises(ValueError):
        cdac_dnl.parse_weights("")
