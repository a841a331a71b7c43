import numpy as np
import pytest

from adcmeas import converter


def quantised_tone(amplitude_lsb, cycles=15, n=32, phase=0.3):
    t = np.arange(n)
    wave = 512 + amplitude_lsb * np.sin(2 * np.pi * cycles * t / n + phase)
    return np.clip(np.floor(wave), 0, 1023)


def test_ideal_code_signs_and_ends():
    lsb = 1.0 / 512
    assert converter.ideal_code(0.0) == 512
    assert converter.ideal_code(-0.5 * lsb) == 511
    assert converter.ideal_code(10.25 * lsb) == 522
    assert converter.ideal_code(-10.25 * lsb) == 501
    assert converter.ideal_code(2.0) == 1023
    assert converter.ideal_code(-2.0) == 0


def test_code_centre_round_trip():
    codes = np.array([3, 511, 512, 1000])
    assert np.array_equal(converter.ideal_code(converter.code_centre(codes)), codes)


def test_sine_fit_recovers_amplitude_and_offset():
    n, cycles = 32, 15
    t = np.arange(n)
    codes = np.round(500 + 300 * np.cos(2 * np.pi * cycles * t / n + 0.7))
    amplitude, phase, offset, _ = converter.sine_fit(codes, cycles)
    assert amplitude == pytest.approx(300, abs=0.5)
    assert offset == pytest.approx(500, abs=0.5)
    assert phase == pytest.approx(0.7, abs=0.01)


def test_sinad_of_ideal_quantiser_near_theory():
    # A full-scale ideal 10-bit quantiser gives 61.96 dB; at -1 dBFS about 61 dB, give or take the short record.
    codes = quantised_tone(0.891 * 511.5)
    assert 57 < converter.sinad_db(codes, 15) < 65


def test_sinad_drops_with_a_bad_sample():
    codes = quantised_tone(0.891 * 511.5)
    clean = converter.sinad_db(codes, 15)
    codes[5] += 64
    assert converter.sinad_db(codes, 15) < clean - 15


def test_sinad_halves_signal_costs_six_db():
    big = converter.sinad_db(quantised_tone(400) * 1.0, 15)
    rng = np.random.default_rng(1)
    noise = rng.integers(-3, 4, 32)
    a = converter.sinad_db(np.clip(quantised_tone(400) + noise, 0, 1023), 15)
    b = converter.sinad_db(np.clip(quantised_tone(200) + noise, 0, 1023), 15)
    assert a - b == pytest.approx(6.0, abs=1.0)
    assert big > a


def test_endpoint_error_both_orders():
    inputs = np.array([-0.5, 0.0, 0.5])
    codes = np.array([256, 515, 768])
    assert converter.endpoint_error(inputs, codes) == pytest.approx(3.0)
    assert converter.endpoint_error(inputs[::-1], codes[::-1]) == pytest.approx(3.0)
    codes = np.array([256, 509, 768])
    assert converter.endpoint_error(inputs, codes) == pytest.approx(3.0)


def test_endpoint_error_ignores_gain_but_ideal_error_does_not():
    inputs = np.linspace(-0.9, 0.9, 8)
    codes = converter.ideal_code(inputs * 0.95)
    assert converter.endpoint_error(inputs, codes) <= 1.0
    assert converter.ideal_error(inputs, codes) > 20


def test_average_power_two_supplies():
    time = np.linspace(0, 1e-6, 101)
    currents = np.vstack([np.full(101, 10e-6), np.full(101, 2e-6)])
    assert converter.average_power(time, currents, [1.2, 1.0]) == pytest.approx(14e-6)
    assert converter.average_power(time, currents[::-1], [1.0, 1.2]) == pytest.approx(14e-6)


@pytest.mark.parametrize("bad", [[1, 2, 3], [1, 2, np.nan, 4, 5], [1, 2, 3, 4, 1024], [0.5, 1, 2, 3, 4]])
def test_garbled_records_fail(bad):
    with pytest.raises(ValueError):
        converter.sinad_db(np.array(bad, dtype=float), 1)


def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("* codes\n1e-6 512\n2e-6 1023\n")
    times, codes = converter.read_codes(path)
    assert list(codes) == [512, 1023]
    path.write_text("1e-6 512 7\n")
    with pytest.raises(ValueError):
        converter.read_codes(path)
    path.write_text("# nothing\n")
    with pytest.raises(ValueError):
        converter.read_codes(path)
    with pytest.raises(FileNotFoundError):
        converter.read_codes(tmp_path / "missing.txt")
