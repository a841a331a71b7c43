#!/usr/bin/env python3
"""Mid-scale and range-end figures from the inputs and codes that the adc_ends bench writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from adcmeas.converter import CODES, ideal_code, ideal_error, read_codes  # noqa: E402

MIDSCALE_POINTS = 2  # +0.5 LSB and -0.5 LSB
END_POINTS = 2  # code centres of 2 and 1021


def figures(inputs, codes):
    if inputs.size != MIDSCALE_POINTS + END_POINTS:
        raise ValueError(f"{inputs.size} conversions, expected {MIDSCALE_POINTS + END_POINTS}")
    ends = codes[MIDSCALE_POINTS:]
    return {
        "midscale_error_lsb": ideal_error(inputs[:MIDSCALE_POINTS], codes[:MIDSCALE_POINTS]),
        "end_error_lsb": ideal_error(inputs[MIDSCALE_POINTS:], ends),
        "end_codes_at_rail": int(np.sum((ends == 0) | (ends == CODES - 1))),
    }


def main(path):
    inputs, codes = read_codes(path)
    for value, code in zip(inputs, codes):
        print(f"input {value:+.6f} V  code {code}  ideal {int(ideal_code(value))}")
    for name, value in figures(inputs, codes).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR", ".")
    main(os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else "codes.txt"))
