#!/usr/bin/env python3
"""Sine-fit figures of the codes that the adc_power bench writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from adcmeas.converter import fit_code_error, read_codes, sinad_db  # noqa: E402

CONVERSIONS = 9
CYCLES = 4
LSB = 1.0 / 512


def figures(inputs, codes):
    if codes.size != CONVERSIONS:
        raise ValueError(f"{codes.size} codes, expected {CONVERSIONS}")
    return {
        "sinad_db": sinad_db(codes, CYCLES),
        "fit_code_error_lsb": fit_code_error(codes, CYCLES),
        "midscale_sample_lsb": float(np.min(np.abs(inputs)) / LSB),
    }


def main(path):
    inputs, codes = read_codes(path)
    print("codes: " + " ".join(str(code) for code in codes))
    for name, value in figures(inputs, codes).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR", ".")
    main(os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else "codes.txt"))
