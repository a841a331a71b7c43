#!/usr/bin/env python3
"""Span, sampled-charge nonlinearity and the ring's state at each track, from the record of benches/sampling.sp."""

import os
import sys
from pathlib import Path

import numpy as np

NOMINAL_SPAN_V = 1.00
INPUT_LSB_V = 2 * NOMINAL_SPAN_V / 1024
MSB_LSB = 256
MIN_HOLDS = 4
LEADING_BITS = 4
LINES = 16  # ctl_p0..7, then ctl_n0..7
LINE_MARGIN = 0.2  # a line level within this fraction of the supply from either rail
BALANCE_LSB = 33  # residue left by four bits, plus one LSB
RACE_FIELDS = 6  # tap_x low and high, tap_y low and high, laps, phase
DECIDED_LSB = 2  # a collapse against a near-balance level beyond this is a wrong decision
LAP_LIMIT = "lap limit"
TOP_P_AHEAD = "collapse, top_p ahead"
TOP_N_AHEAD = "collapse, top_n ahead"


def parse_record(text):
    """Held, near-balance, step and race lines of the bench's file, each checked for its length."""
    holds, balances, steps, races = {}, {}, [], {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"line {number}: not a number in {line!r}") from None
        if fields[0] == "hold" and len(values) == 3 and values[0] not in holds:
            holds[values[0]] = values[1:]
        elif fields[0] == "balance" and len(values) == 2 + LINES and values[0] not in balances:
            balances[values[0]] = values[1:]
        elif fields[0] == "step" and len(values) == 3:
            steps.append(values)
        elif fields[0] == "race" and len(values) == 1 + RACE_FIELDS and values[0] not in races:
            races[values[0]] = values[1:]
        else:
            raise ValueError(f"line {number}: unexpected {line!r}")
    return holds, balances, steps, races


def read_record(text):
    """Inputs, held levels, near-balance levels, line levels and the MSB step from the bench's file."""
    holds, balances, steps, _ = parse_record(text)
    if len(holds) < MIN_HOLDS:
        raise ValueError(f"{len(holds)} held levels, at least {MIN_HOLDS} needed")
    if sorted(holds) != sorted(balances):
        raise ValueError("frames with a held level and frames with a near-balance level differ")
    if len(steps) != 1:
        raise ValueError(f"{len(steps)} MSB steps, exactly one expected")

    frames = sorted(holds)
    inputs = np.array([holds[frame][0] for frame in frames])
    held = np.array([holds[frame][1] for frame in frames])
    balance = np.array([balances[frame][0] for frame in frames])
    lines = np.array([balances[frame][1:] for frame in frames])
    if not np.all(np.isfinite(np.concatenate([inputs, held, balance, lines.ravel(), steps[0]]))):
        raise ValueError("record holds a value that is not finite")
    if np.ptp(inputs) < 0.5 * NOMINAL_SPAN_V:
        raise ValueError("inputs cover less than half the span")
    return inputs, held, balance, lines, tuple(steps[0])


def end_state(taps, supply):
    """End state of one race from the taps' lowest and highest levels just before start falls."""
    x_low, x_high, y_low, y_high = taps
    high, low = (1 - LINE_MARGIN) * supply, LINE_MARGIN * supply
    if x_low < low and x_high > high and y_low < low and y_high > high:
        return LAP_LIMIT
    if x_low > high and y_high < low:
        return TOP_P_AHEAD
    if x_high < low and y_low > high:
        return TOP_N_AHEAD
    raise ValueError(f"taps at {x_low:.3g}..{x_high:.3g} and {y_low:.3g}..{y_high:.3g} V fit no end state")


def track_entries(text):
    """End state, laps and phase of the race before each frame's track, by the frame that follows.

    The races before the frames with a held level must hold all three end states, and a collapse
    must take the side of the near-balance level of its own frame.
    """
    holds, balances, _, races = parse_record(text)
    if not races:
        raise ValueError("no race in the record")
    values = np.array(list(races.values()))
    if not np.all(np.isfinite(values)):
        raise ValueError("a race holds a value that is not finite")
    supply = np.max(values[:, [1, 3]])
    if supply <= 0:
        raise ValueError("no tap is high")

    entries = {}
    for frame, race in sorted(races.items()):
        state = end_state(race[:4], supply)
        if frame in balances and abs(balances[frame][0]) > DECIDED_LSB * INPUT_LSB_V:
            ahead = TOP_P_AHEAD if balances[frame][0] > 0 else TOP_N_AHEAD
            if state not in (LAP_LIMIT, ahead):
                raise ValueError(f"frame {frame:g}: {state} against a near-balance level of {balances[frame][0]:.4g} V")
        entries[frame + 1] = (state, int(round(race[4])), race[5] > supply / 2)

    missing = [frame for frame in holds if frame not in entries]
    if missing:
        raise ValueError(f"no race before the track of frames {missing}")
    unreached = {LAP_LIMIT, TOP_P_AHEAD, TOP_N_AHEAD} - {entries[frame][0] for frame in holds}
    if unreached:
        raise ValueError(f"no frame with a held level tracks after {' or '.join(sorted(unreached))}")
    return entries


def leading_bits(lines):
    """Bits 0 to 3 of each frame from its ctl_p0..7 and ctl_n0..7 levels, as sar_ctrl sets them."""
    supply = np.max(lines)
    if supply <= 0:
        raise ValueError("no control line is high")
    high = lines > (1 - LINE_MARGIN) * supply
    low = lines < LINE_MARGIN * supply
    if not np.all(high | low):
        raise ValueError("a control line sits between the rails")
    bits = np.zeros((len(lines), LEADING_BITS), dtype=int)
    for k in range(LEADING_BITS):
        # a bit of 1 takes ctl_p(2k) high and ctl_n(2k+1) low; a bit of 0 the mirror
        pattern = np.stack([high[:, 2 * k], high[:, 2 * k + 1], high[:, 8 + 2 * k], high[:, 9 + 2 * k]], axis=1)
        one = np.all(pattern == [True, True, False, False], axis=1)
        zero = np.all(pattern == [False, False, True, True], axis=1)
        if not np.all(one | zero):
            raise ValueError(f"bit {k} is not decided in every frame")
        bits[:, k] = one
    return bits


def dac_steps(bits):
    """DAC value of the decided bits in MSB steps, with ideal binary weights."""
    weights = 2.0 ** -np.arange(bits.shape[1])
    return (2 * bits - 1) @ weights


def msb_step(step):
    base, _, final = step
    msb = base - final
    if msb <= 0:
        raise ValueError(f"MSB step of {-msb:.4g} V moves the held level the wrong way")
    return float(msb)


def held_fit(inputs, held, step):
    """Gain and offset of the held differential level against the input, and the MSB step, in volts."""
    gain, offset = np.polyfit(inputs, held, 1)
    if gain <= 0:
        raise ValueError(f"held level falls with the input (gain {gain:.4g})")
    return float(gain), float(offset), msb_step(step)


def balance_charge(inputs, balance, lines, msb):
    """Held level near balance with the leading bits' DAC added back, in volts of the top plates.

    The DAC is counted in measured MSB steps, not in nominal volts, so the span error stays in
    the gain. With one gain for input and DAC, a 0.35 % span error reads as about 1.4 LSB.
    """
    steps = dac_steps(leading_bits(lines))
    residue_lsb = (inputs - steps * NOMINAL_SPAN_V / 2) / INPUT_LSB_V
    if np.max(np.abs(residue_lsb)) > BALANCE_LSB:
        raise ValueError(f"leading bits leave {np.max(np.abs(residue_lsb)):.0f} LSB, not near balance")
    return balance + msb * steps


def balance_fit(inputs, balance, lines, step):
    """Gain and offset of the sampled charge read near balance, and the MSB step, in volts.

    This is the gain that the comparisons see, because it includes the charge that the
    top plate's voltage-dependent load gives back as the DAC brings the plate to balance.
    """
    msb = msb_step(step)
    gain, offset = np.polyfit(inputs, balance_charge(inputs, balance, lines, msb), 1)
    if gain <= 0:
        raise ValueError(f"near-balance level falls with the input (gain {gain:.4g})")
    return float(gain), float(offset), msb


def figures(inputs, held, balance, lines, step):
    """Span error (percent), nonlinearities (input LSB) and DAC settling (LSB) of one run."""
    gain, offset, msb = held_fit(inputs, held, step)
    _, settled, final = step
    span = 2 * msb / gain
    release = held - (gain * inputs + offset)

    # NEAR BALANCE
    balance_gain, balance_offset, _ = balance_fit(inputs, balance, lines, step)
    charge = balance_charge(inputs, balance, lines, msb)
    sampled = charge - (balance_gain * inputs + balance_offset)

    return {
        "span_error_pct": 100 * (span / NOMINAL_SPAN_V - 1),
        "charge_nonlinearity_lsb": float(np.max(np.abs(sampled))) / balance_gain / INPUT_LSB_V,
        "release_nonlinearity_lsb": float(np.max(np.abs(release))) / gain / INPUT_LSB_V,
        "dac_settling_lsb": abs(settled - final) / (msb / MSB_LSB),
    }


def main():
    if len(sys.argv) > 1:
        record = Path(sys.argv[1])
    else:
        record = Path(os.environ["SIGNOFF_DIR"]) / "sampling.txt"
    text = record.read_text()
    for name, value in figures(*read_record(text)).items():
        print(f"{name} = {value:.4f}")
    for frame, (state, laps, phase) in track_entries(text).items():
        print(f"frame {frame:g} tracks after {state}, {laps} laps, phase {'high' if phase else 'low'}")


if __name__ == "__main__":
    main()
