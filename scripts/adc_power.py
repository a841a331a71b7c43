#!/usr/bin/env python3
"""Power and sine-fit figures of the transistor converter on the near-Nyquist tone.

Under sign-off the script runs benches/adc_power.sp with the corner's header and netlist. Given a
code record on the command line, it prints the sine-fit figures of that record alone.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from adcmeas.converter import fit_code_error, read_codes, sine_fit, sinad_db  # noqa: E402
from adcmeas.decks import child_cpu_minutes  # noqa: E402

CONVERSIONS = 9
CYCLES = 4
MIDSCALE = 511.5  # the 511 to 512 transition on the fitted code scale
DECK_FIGURES = ("power_vdd_uw", "power_vref_uw", "power_uw", "laps_per_conversion")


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


def run_record():
    from adcmeas.blocks import converter_deck, corner_from_environment
    from adcmeas.decks import printed, run_deck

    folder, deck = converter_deck(corner_from_environment(), "adc_power.sp")
    output = run_deck(folder, "adc_power", deck)
    _, codes = read_codes(folder / "codes.txt")
    return {name: printed(output, name) for name in DECK_FIGURES}, codes


def main(argv):
    if len(argv) > 1:
        power = {}
        _, codes = read_codes(argv[1])
    else:
        power, codes = run_record()
    print("codes: " + " ".join(str(code) for code in codes))
    for name, value in {**power, **figures(codes)}.items():
        print(f"{name} = {value:.3f}")
    if power:
        print(f"cpu_minutes = {child_cpu_minutes():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"adc_power: {error}", file=sys.stderr)
        sys.exit(1)
