#!/usr/bin/env python3
"""Sine-fit figures of the codes that the adc_power bench writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from adcmeas.records import record_path  # noqa: E402
from adcmeas.converter import fit_code_error, read_codes, sine_fit, sinad_db  # noqa: E402

CONVERSIONS = 9
CYCLES = 4
MIDSCALE = 511.5  # the 511 to 512 transition on the fitted code scale


def midscale_distance(codes):
    """Distance of the sample nearest mid-scale from it, on the fitted sine.

    The fit places each sample where the converter took it, tracking lag and offset included,
    which the input recorded at the track edge does not.
    """
    _, _, _, residual = sine_fit(codes, CYCLES)
    fitted = np.asarray(codes, dtype=float) - residual
    return float(np.min(np.abs(fitted - MIDSCALE)))


def figures(codes):
    if codes.size != CONVERSIONS:
        raise ValueError(f"{codes.size} codes, expected {CONVERSIONS}")
    return {
        "sinad_db": sinad_db(codes, CYCLES),
        "fit_code_error_lsb": fit_code_error(codes, CYCLES),
        "midscale_sample_lsb": midscale_distance(codes),
    }


def main(path):
    _, codes = read_codes(path)
    print("codes: " + " ".join(str(code) for code in codes))
    for name, value in figures(codes).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main(record_path(sys.argv, "codes.txt"))
