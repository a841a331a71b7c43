import numpy as np
import pytest

from adcmeas.blocks import Corner, inline, ktc_noise
from adcmeas.converter import ideal_code
from adcmeas.model import (TONE_CYCLES, build_model, code_density, convert, model_parameters, spectrum_figures,
                           tone_inputs)

IDEAL_WEIGHTS = np.array([128.0 if group < 2 else 2.0 ** (7 - group // 2) for group in range(16)] + [1.0])
CORNER = Corner(folder=None, header="", netlist="", vdd=1.2, vref=1.0, temp=27.0, seed=3)
TRIP = {"offset_mv": 0.0, "lap_time_ns": 1.5, "gain_ps_lsb": 6.6}


def ideal_parameters(**changes):
    parameters = model_parameters(CORNER, IDEAL_WEIGHTS, IDEAL_WEIGHTS, 3e-12, TRIP, 0.0)
    parameters["ktc_noise"] = 0.0
    parameters.update(changes)
    return parameters


def test_ideal_weights_give_the_nominal_span():
    parameters = ideal_parameters()
    assert parameters["sampling_gain"] == pytest.approx(1.0)
    assert parameters["dac_scale"] == 1.0
    assert parameters["held_offset"] == 0.0


def test_sampling_fit_sets_scale_and_offset():
    # a 2% smaller MSB step and a held offset of 3 mV with the lift group moved
    weights = IDEAL_WEIGHTS.copy()
    weights[0] = 127.0
    parameters = model_parameters(CORNER, weights, IDEAL_WEIGHTS, 3e-12, TRIP, 0.0, sampled=(0.98, 0.003, 0.49))
    unit = 1.0 / 512
    assert parameters["dac_scale"] == pytest.approx(0.49 / (255 * unit))
    assert parameters["held_offset"] == pytest.approx(0.003 - parameters["dac_scale"] * (127 - 128) * unit)
    assert parameters["sampling_gain"] == 0.98


def test_ktc_noise_of_three_picofarads():
    assert ktc_noise(3e-12, 27.0) == pytest.approx(52.6e-6, rel=0.01)


def test_spectrum_of_an_ideal_quantizer():
    codes = ideal_code(tone_inputs())
    figures = spectrum_figures(codes, TONE_CYCLES)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.5)
    assert figures["sfdr_db"] > 70


def test_spectrum_sees_a_harmonic():
    samples = 4096
    phase = 2 * np.pi * 101 * np.arange(samples) / samples
    codes = np.round(512 + 400 * np.sin(phase) + 4 * np.sin(3 * phase))
    assert spectrum_figures(codes, 101)["sfdr_db"] == pytest.approx(20 * np.log10(100), abs=0.5)


def test_spectrum_rejects_a_tone_past_nyquist():
    with pytest.raises(ValueError):
        spectrum_figures(np.arange(64) % 7, 40)


def test_code_density_of_a_perfect_ramp():
    codes = np.repeat(np.arange(1024), 8)
    dnl, inl = code_density(codes, 8)
    assert np.max(np.abs(dnl)) == 0
    assert np.max(np.abs(inl)) == 0


def test_code_density_sees_a_wide_code():
    codes = np.repeat(np.arange(1024), 8)
    codes = np.concatenate([codes, [500] * 4])
    dnl, _ = code_density(codes, 8)
    assert dnl[499] == pytest.approx(0.5, abs=0.01)


def test_inline_writes_project_includes(tmp_path):
    (tmp_path / "part.inc").write_text("R1 a b 1k\n")
    deck = 'title\n.include "$ROOT/part.inc"\nsource $ROOT/codes.inc\n'
    text = inline(deck, root=tmp_path)
    assert "R1 a b 1k" in text
    assert f"source {tmp_path}/codes.inc" in text


def test_model_of_an_ideal_converter_is_the_ideal_quantizer(tmp_path):
    inputs = (np.arange(-512, 512, 37) + 0.5) / 512
    codes = convert(tmp_path, build_model(tmp_path), inputs, ideal_parameters(), "ideal")
    assert np.array_equal(codes, ideal_code(inputs))


def test_model_trip_point_shifts_the_codes(tmp_path):
    inputs = (np.arange(-500, 500, 50) + 0.5) / 512
    codes = convert(tmp_path, build_model(tmp_path), inputs, ideal_parameters(trip_point=2.0 / 512), "shifted")
    assert np.array_equal(codes, ideal_code(inputs - 2.0 / 512))
