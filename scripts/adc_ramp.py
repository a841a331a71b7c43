#!/usr/bin/env python3
"""Ramp figures of the transistor converter, and the model's codes on the same inputs.

The converter deck is benches/adc_ramp.sp, run beside the block runs. The model takes its
parameters from the block benches run here at the same corner, the sampled charge's gain
included, because benches share no results.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from adcmeas.blocks import (array_weights, comparator_noise, comparator_trip, converter_deck,  # noqa: E402
                            corner_from_environment, sampled_charge)
from adcmeas.converter import CODES, code_centre, endpoint_error, ideal_code, ideal_error, read_codes  # noqa: E402
from adcmeas.decks import child_cpu_minutes, run_decks, start_deck, stop_decks  # noqa: E402
from adcmeas.model import build_model, convert, model_parameters  # noqa: E402

RAMP_CODES = (2, 1021, 511, 893, 130, 638, 385, 512)  # code centres in the deck's order
MIDSCALE_CODES = (511, 512)  # -0.5 and +0.5 LSB
END_CODES = (2, 1021)
INPUT_TOLERANCE_LSB = 0.05


def figures(inputs, codes):
    """Ramp, mid-scale and range-end figures of the eight conversions, in the deck's order."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.size != len(RAMP_CODES) or codes.size != inputs.size:
        raise ValueError(f"{inputs.size} conversions, expected {len(RAMP_CODES)}")
    lsb = 1.0 / 512
    if np.max(np.abs(inputs - code_centre(RAMP_CODES))) > INPUT_TOLERANCE_LSB * lsb:
        raise ValueError("the conversions' inputs are not the ramp's code centres in order")
    middle = [RAMP_CODES.index(code) for code in MIDSCALE_CODES]
    ends = [RAMP_CODES.index(code) for code in END_CODES]
    return {
        "ramp_error_lsb": endpoint_error(inputs, codes),
        "ramp_ideal_error_lsb": ideal_error(inputs, codes),
        "midscale_error_lsb": ideal_error(inputs[middle], codes[middle]),
        "end_error_lsb": ideal_error(inputs[ends], codes[ends]),
        "end_codes_at_rail": int(np.sum((codes[ends] == 0) | (codes[ends] == CODES - 1))),
    }


def agreement(codes, model_codes):
    """Largest distance of the model's codes from the transistors', and how many are equal."""
    difference = np.abs(np.asarray(model_codes) - np.asarray(codes))
    return {"model_error_lsb": float(np.max(difference)), "model_equal_codes": int(np.sum(difference == 0))}


def main():
    corner = corner_from_environment()

    # TRANSISTORS
    # The converter deck runs beside the block runs, and stops when one of them fails.
    folder, deck = converter_deck(corner, "adc_ramp.sp")
    converter = start_deck(folder, "adc_ramp", deck)

    # MODEL PARAMETERS
    try:
        weight_p, weight_n, capacitance = array_weights(corner)
        trip = comparator_trip(corner)
        noise = comparator_noise(corner)
        sampled = sampled_charge(corner)
        parameters = model_parameters(corner, weight_p, weight_n, capacitance, trip, noise["noise_uv"], sampled)
        image = build_model(corner.folder)
    except BaseException:
        stop_decks([converter])
        raise

    run_decks([converter])
    inputs, codes = read_codes(folder / "codes.txt")
    ramp = figures(inputs, codes)
    model_codes = convert(corner.folder, image, inputs, parameters, "ramp")

    for value, code, model_code in zip(inputs, codes, model_codes):
        print(f"input {value:+.6f} V  code {code}  model {model_code}  ideal {int(ideal_code(value))}")
    print(f"sampling_gain = {parameters['sampling_gain']:.5f}")
    print(f"held_offset_mv = {parameters['held_offset'] * 1e3:.4g}")
    print(f"dac_scale = {parameters['dac_scale']:.5f}")
    print(f"trip_point_mv = {trip['offset_mv']:.4g}")
    for name, value in {**ramp, **agreement(codes, model_codes)}.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {child_cpu_minutes():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"adc_ramp: {error}", file=sys.stderr)
        sys.exit(1)
