#!/usr/bin/env python3
"""Ramp figures from the inputs and codes that the adc_ramp bench writes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from adcmeas.records import record_path  # noqa: E402
from adcmeas.converter import endpoint_error, ideal_error, report  # noqa: E402

RAMP_POINTS = 8


def figures(inputs, codes):
    if inputs.size != RAMP_POINTS:
        raise ValueError(f"{inputs.size} conversions, expected {RAMP_POINTS}")
    return {
        "ramp_error_lsb": endpoint_error(inputs, codes),
        "ramp_ideal_error_lsb": ideal_error(inputs, codes),
    }


if __name__ == "__main__":
    report(record_path(sys.argv, "codes.txt"), figures, ".2f")
