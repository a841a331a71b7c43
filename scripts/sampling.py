#!/usr/bin/env python3
"""Span and sampled-charge nonlinearity from the held top-plate levels of benches/sampling.sp."""

import os
import sys
from pathlib import Path

import numpy as np

NOMINAL_SPAN_V = 1.00
INPUT_LSB_V = 2 * NOMINAL_SPAN_V / 1024
MSB_LSB = 256
MIN_HOLDS = 4


def read_record(text):
    """Sampled inputs, held levels and the MSB step (base, settled, final) from the bench's file."""
    inputs, holds, steps = [], [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"line {number}: not a number in {line!r}") from None
        if fields[0] == "hold" and len(values) == 3:
            inputs.append(values[1])
            holds.append(values[2])
        elif fields[0] == "step" and len(values) == 3:
            steps.append(values)
        else:
            raise ValueError(f"line {number}: unexpected {line!r}")
    if len(inputs) < MIN_HOLDS:
        raise ValueError(f"{len(inputs)} held levels, at least {MIN_HOLDS} needed")
    if len(steps) != 1:
        raise ValueError(f"{len(steps)} MSB steps, exactly one expected")
    values = np.array(inputs + holds + steps[0])
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds a value that is not finite")
    if np.ptp(inputs) < 0.5 * NOMINAL_SPAN_V:
        raise ValueError("inputs cover less than half the span")
    return np.array(inputs), np.array(holds), tuple(steps[0])


def figures(inputs, holds, step):
    """Span error (percent), charge nonlinearity (input LSB) and DAC settling (LSB) of one run."""
    gain, offset = np.polyfit(inputs, holds, 1)
    if gain <= 0:
        raise ValueError(f"held level falls with the input (gain {gain:.4g})")
    base, settled, final = step
    msb = base - final
    if msb <= 0:
        raise ValueError(f"MSB step of {-msb:.4g} V moves the held level the wrong way")
    span = 2 * msb / gain
    residue = holds - (gain * inputs + offset)
    return {
        "span_error_pct": 100 * (span / NOMINAL_SPAN_V - 1),
        "charge_nonlinearity_lsb": float(np.max(np.abs(residue))) / gain / INPUT_LSB_V,
        "dac_settling_lsb": abs(settled - final) / (msb / MSB_LSB),
    }


def main():
    if len(sys.argv) > 1:
        record = Path(sys.argv[1])
    else:
        record = Path(os.environ["SIGNOFF_DIR"]) / "sampling.txt"
    inputs, holds, step = read_record(record.read_text())
    for name, value in figures(inputs, holds, step).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
