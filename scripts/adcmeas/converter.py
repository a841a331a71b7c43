"""Converter-level measurements: sine-fit SINAD, ramp error and supply power."""

import numpy as np

CODES = 1024


def ideal_code(vdiff, vref=1.0):
    """Ideal output code of a differential input in volts (LSB = vref/512)."""
    lsb = vref / 512.0
    code = np.floor(np.asarray(vdiff, dtype=float) / lsb) + 512
    return np.clip(code, 0, CODES - 1).astype(int)


def code_centre(code, vref=1.0):
    """Differential input at the centre of a code."""
    return (np.asarray(code, dtype=float) - 512 + 0.5) * vref / 512.0


def _check_codes(codes, least=4):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < least:
        raise ValueError(f"need a one-dimensional record of at least {least} codes")
    if not np.all(np.isfinite(codes)):
        raise ValueError("record holds a non-finite code")
    if np.any(codes < 0) or np.any(codes > CODES - 1) or np.any(codes != np.round(codes)):
        raise ValueError("record holds a code outside 0..1023")
    return codes


def sine_fit(codes, cycles):
    """Three-parameter least-squares fit of a coherent tone.

    The record holds `cycles` whole periods, so the frequency is known exactly.
    Returns (amplitude, phase, offset, residual).
    """
    codes = _check_codes(codes)
    n = codes.size
    if not 0 < cycles < n / 2:
        raise ValueError("tone must lie between dc and half the sample rate")
    theta = 2 * np.pi * cycles * np.arange(n) / n
    basis = np.column_stack([np.cos(theta), np.sin(theta), np.ones(n)])
    (a, b, c), *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ np.array([a, b, c])
    return float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(c), residual


def sinad_db(codes, cycles):
    """SINAD of a coherent record from a sine fit, in dB."""
    amplitude, _, _, residual = sine_fit(codes, cycles)
    noise = np.sqrt(np.mean(residual ** 2))
    if noise == 0:
        raise ValueError("residual is exactly zero; record cannot be judged")
    return float(20 * np.log10(amplitude / np.sqrt(2) / noise))


def fit_code_error(codes, cycles):
    """Largest distance in codes from the ideal quantizer of the fitted sine.

    The fit runs through the centres of the codes, so the ideal quantizer of the fitted
    sine is the fit rounded to the nearest code.
    """
    _, _, _, residual = sine_fit(codes, cycles)
    codes = np.asarray(codes, dtype=float)
    fitted = codes - residual
    return float(np.max(np.abs(codes - np.clip(np.round(fitted), 0, CODES - 1))))


def endpoint_error(inputs, codes):
    """Largest code error from the line through the lowest and highest input, in LSB."""
    inputs = np.asarray(inputs, dtype=float)
    codes = _check_codes(codes, least=3)
    if inputs.shape != codes.shape:
        raise ValueError("inputs and codes differ in length")
    order = np.argsort(inputs)
    x, y = inputs[order], codes[order]
    if x[-1] == x[0]:
        raise ValueError("inputs span no range")
    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    return float(np.max(np.abs(y - line)))


def ideal_error(inputs, codes, vref=1.0):
    """Largest code error against the ideal transfer, in LSB."""
    codes = _check_codes(codes, least=1)
    return float(np.max(np.abs(codes - ideal_code(inputs, vref))))


def average_power(time, currents, volts):
    """Mean power delivered by supplies over a record.

    `currents` holds one row per supply, positive into the circuit; `volts` the matching supply voltages.
    """
    time = np.asarray(time, dtype=float)
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    if time.size < 2 or currents.shape[1] != time.size or currents.shape[0] != len(volts):
        raise ValueError("time, currents and volts do not match")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    span = time[-1] - time[0]
    total = 0.0
    for current, volt in zip(currents, volts):
        total += volt * np.trapezoid(current, time) / span
    return float(total)


def read_codes(path):
    """Codes written by the converter benches: lines of 'input_v code', comments with '*' or '#'."""
    inputs, codes = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text[0] in "*#":
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'input code', got {text!r}")
            inputs.append(float(fields[0]))
            code = float(fields[1])
            if code != int(code):
                raise ValueError(f"{path}:{number}: code {fields[1]} is not whole")
            codes.append(int(code))
    if not codes:
        raise ValueError(f"{path}: no codes")
    return np.array(inputs), np.array(codes)

