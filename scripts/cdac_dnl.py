#!/usr/bin/env python3
"""Max |DNL| at the major carries from the CDAC weights printed by benches/cdac_weights.sp."""

import os
import re
import sys
from pathlib import Path

import numpy as np

GROUPS = 17
BITS = 10
CODES = 2 ** BITS

# The major carries are the transitions at multiples of 128 (127->128, 255->256 ... 895->896),
# where one of the three MSBs changes. Both codes beside each one are judged (127 and 128, ...).
CARRY_CODES = sorted({code for step in range(128, CODES, 128) for code in (step - 1, step)})

WEIGHT_LINE = re.compile(r"^\s*weight_([pn])(\d+)\s*=\s*(\S+)\s*$")


def parse_weights(text):
    """Return the p and n weights in LSB, bot0 to bot16, from a run log."""
    found = {}
    for line in text.splitlines():
        match = WEIGHT_LINE.match(line)
        if match:
            side, group, value = match.group(1), int(match.group(2)), float(match.group(3))
            found[(side, group)] = value
    weights = {}
    for side in "pn":
        missing = [group for group in range(GROUPS) if (side, group) not in found]
        if missing:
            raise ValueError(f"weight_{side} missing for groups {missing}")
        weights[side] = np.array([found[(side, group)] for group in range(GROUPS)])
        if not np.all(np.isfinite(weights[side])) or np.any(weights[side] <= 0):
            raise ValueError(f"weight_{side} not finite and positive")
    return weights["p"], weights["n"]


def slot_steps(weight_p, weight_n):
    """Differential top-plate move of each slot for bit 1 (down) and bit 0 (up)."""
    down = np.empty(BITS - 1)
    up = np.empty(BITS - 1)
    for slot in range(8):
        down[slot] = weight_p[2 * slot] + weight_n[2 * slot + 1]
        up[slot] = weight_p[2 * slot + 1] + weight_n[2 * slot]
    down[8] = weight_n[16]
    up[8] = weight_p[16]
    return down, up


def transitions(weight_p, weight_n):
    """Input (LSB, differential) of every transition from code c to c + 1, c = 0 .. 1022."""
    down, up = slot_steps(weight_p, weight_n)
    levels = np.empty(CODES - 1)
    for code in range(CODES - 1):
        trailing_ones = 0
        while (code >> trailing_ones) & 1:
            trailing_ones += 1
        deciding_slot = BITS - 1 - trailing_ones
        moved = 0.0
        for slot in range(deciding_slot):
            bit = (code >> (BITS - 1 - slot)) & 1
            moved += -down[slot] if bit else up[slot]
        levels[code] = -moved
    return levels


def dnl(levels):
    """DNL of codes 1 .. 1022 against the average code width, indexed by code."""
    widths = np.diff(levels)
    average = (levels[-1] - levels[0]) / (len(levels) - 1)
    result = np.full(CODES, np.nan)
    result[1:CODES - 1] = widths / average - 1.0
    return result


def carry_dnl_max(weight_p, weight_n):
    values = dnl(transitions(weight_p, weight_n))
    return float(np.max(np.abs(values[CARRY_CODES])))


def main():
    if len(sys.argv) > 1:
        log = Path(sys.argv[1])
    else:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    weight_p, weight_n = parse_weights(log.read_text())
    print(f"dnl_max_lsb = {carry_dnl_max(weight_p, weight_n):.4f}")


if __name__ == "__main__":
    main()
