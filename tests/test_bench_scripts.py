import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from adcmeas.converter import code_centre, ideal_code

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
RAMP_CODES = [2, 1021, 511, 893, 130, 638, 385, 512]
LSB = 1.0 / 512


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


def test_ramp_figures_ideal_and_bowed():
    from adc_ramp import figures

    inputs = code_centre(RAMP_CODES)
    result = figures(inputs, np.array(RAMP_CODES))
    assert result["ramp_error_lsb"] == 0
    assert result["ramp_ideal_error_lsb"] == 0
    assert result["midscale_error_lsb"] == 0
    assert result["end_error_lsb"] == 0
    assert result["end_codes_at_rail"] == 0

    # a bow of 3 codes at the point below mid-scale
    codes = np.array(RAMP_CODES)
    codes[6] += 3
    assert figures(inputs, codes)["ramp_error_lsb"] == pytest.approx(3, abs=0.01)


@pytest.mark.parametrize("changes, midscale, ends, rail", [
    ({2: -1, 1: 2}, 1, 2, 1),
    ({7: -1, 0: -2, 1: -5}, 1, 5, 1),
    ({7: 1, 0: 5}, 1, 5, 0),
    ({0: 5, 1: -3}, 0, 5, 0),
])
def test_ramp_midscale_and_end_figures(changes, midscale, ends, rail):
    from adc_ramp import figures

    codes = np.array(RAMP_CODES)
    for index, change in changes.items():
        codes[index] += change
    result = figures(code_centre(RAMP_CODES), codes)
    assert result["midscale_error_lsb"] == midscale
    assert result["end_error_lsb"] == ends
    assert result["end_codes_at_rail"] == rail


def test_ramp_figures_need_eight_conversions():
    from adc_ramp import figures

    with pytest.raises(ValueError):
        figures(code_centre(RAMP_CODES[:7]), np.array(RAMP_CODES[:7]))


def test_ramp_figures_refuse_inputs_out_of_order():
    from adc_ramp import figures

    swapped = RAMP_CODES[1:2] + RAMP_CODES[:1] + RAMP_CODES[2:]
    with pytest.raises(ValueError):
        figures(code_centre(swapped), np.array(swapped))


@pytest.mark.parametrize("model, error, equal", [
    (RAMP_CODES, 0, 8),
    ([3, 1020] + RAMP_CODES[2:], 1, 6),
    (RAMP_CODES[:7] + [510], 2, 7),
])
def test_ramp_model_agreement(model, error, equal):
    from adc_ramp import agreement

    for first, second in ((RAMP_CODES, model), (model, RAMP_CODES)):
        result = agreement(np.array(first), np.array(second))
        assert result["model_error_lsb"] == error
        assert result["model_equal_codes"] == equal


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


def frame_figures(model_shift=0.0, edge_shift=0.0):
    values = {}
    for load in ("heavy", "light"):
        for edge in ("rise", "fall"):
            values[f"kit_{load}_delay_{edge}_ps"] = 100.0
            values[f"kit_{load}_edge_{edge}_ps"] = 40.0
            values[f"model_{load}_delay_{edge}_ps"] = 100.0
            values[f"model_{load}_edge_{edge}_ps"] = 40.0
    values["model_light_delay_fall_ps"] += model_shift
    values["model_heavy_edge_rise_ps"] += edge_shift
    values.update({"input_delay_ps": 60.0, "frame_input_delay_ps": 57.0,
                   "input_capacitance_ff": 2.8, "frame_input_capacitance_ff": 3.0})
    return values


@pytest.mark.parametrize("shift", [-7.0, 7.0])
def test_frame_driver_errors_either_sign(shift):
    from frame_driver import errors

    result = errors(frame_figures(model_shift=shift, edge_shift=-shift / 2))
    assert result["driver_delay_error_ps"] == pytest.approx(7.0)
    assert result["driver_edge_error_ps"] == pytest.approx(3.5)
    assert result["input_delay_error_ps"] == pytest.approx(3.0)
    assert result["input_capacitance_error_ff"] == pytest.approx(0.2)


def test_frame_driver_figures_need_every_measure():
    from frame_driver import figures_of

    with pytest.raises(RuntimeError):
        figures_of("kit_heavy_delay_rise_ps = 100\n")


def test_sampling_inputs_moved_to_the_range_ends():
    from adcmeas.blocks import end_inputs

    deck = (SCRIPTS.parent / "benches" / "sampling.sp").read_text()
    pairs = end_inputs(deck)
    assert [old.split()[0] for old, _ in pairs] == ["Vinput_p", "Vinput_n"]
    for old, new in pairs:
        assert " 0.05 " in old and " 0.05 " not in new
        assert new.count(" 0.002441 ") == 2 and new.count(" 0.997559 ") == 2
        assert new.replace("0.002441", "0.05").replace("0.997559", "0.95") == old

    with pytest.raises(ValueError):
        end_inputs(deck.replace(" 0.95 ", " 0.9 "))
    with pytest.raises(ValueError):
        end_inputs("title\nR1 a b 1\n")


def test_frame_drivers_take_fitted_values():
    from frame_driver import FITTED, drivers_text

    text = drivers_text({name: 1e-12 for name in FITTED} | {"frame_resistance": 1500.0})
    for name in FITTED:
        assert f".param {name} = 1e-12\n" in text
    assert ".param frame_resistance = 1500\n" in text
    with pytest.raises(ValueError):
        drivers_text({"frame_missing": 1.0})
