#!/usr/bin/env python3
"""Mid-scale and range-end figures from the inputs and codes that the adc_ends bench writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from adcmeas.records import record_path  # noqa: E402
from adcmeas.converter import CODES, ideal_error, report  # noqa: E402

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


if __name__ == "__main__":
    report(record_path(sys.argv, "codes.txt"), figures, "g")
