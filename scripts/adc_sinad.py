#!/usr/bin/env python3
"""Sine-fit SINAD of the codes that the adc_power bench writes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from adcmeas.converter import read_codes, sinad_db  # noqa: E402

CONVERSIONS = 32
CYCLES = 15


def main(path):
    _, codes = read_codes(path)
    if codes.size != CONVERSIONS:
        raise SystemExit(f"{path}: {codes.size} codes, expected {CONVERSIONS}")
    print("codes: " + " ".join(str(code) for code in codes))
    print(f"sinad_db = {sinad_db(codes, CYCLES):.2f}")
    print(f"code_min = {codes.min()}")
    print(f"code_max = {codes.max()}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR", ".")
    main(os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else "codes.txt"))
