#!/usr/bin/env python3
"""Ramp figures from the inputs and codes that the adc_ramp bench writes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from adcmeas.converter import endpoint_error, ideal_code, ideal_error, read_codes  # noqa: E402

RAMP_POINTS = 8


def figures(inputs, codes):
    if inputs.size != RAMP_POINTS:
        raise ValueError(f"{inputs.size} conversions, expected {RAMP_POINTS}")
    return {
        "ramp_error_lsb": endpoint_error(inputs, codes),
        "ramp_ideal_error_lsb": ideal_error(inputs, codes),
    }


def main(path):
    inputs, codes = read_codes(path)
    for value, code in zip(inputs, codes):
        print(f"input {value:+.6f} V  code {code}  ideal {int(ideal_code(value))}")
    for name, value in figures(inputs, codes).items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR", ".")
    main(os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else "codes.txt"))
