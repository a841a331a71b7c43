#!/usr/bin/env python3
"""Ramp figures of the transistor converter, and the model's codes on the same inputs.

The converter deck is benches/adc_ramp.sp. The model takes its parameters from the block
benches run here at the same corner, the sampling gain included, because benches share no results.
"""

import os
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from adcmeas.blocks import (ROOT, array_weights, block_deck, comparator_noise, comparator_trip,  # noqa: E402
                            corner_from_environment, held_level, subfolder)
from adcmeas.converter import endpoint_error, ideal_code, ideal_error, read_codes  # noqa: E402
from adcmeas.decks import run_deck  # noqa: E402
from adcmeas.model import build_model, convert, model_parameters  # noqa: E402

RAMP_POINTS = 8


def figures(inputs, codes):
    if inputs.size != RAMP_POINTS:
        raise ValueError(f"{inputs.size} conversions, expected {RAMP_POINTS}")
    return {
        "ramp_error_lsb": endpoint_error(inputs, codes),
        "ramp_ideal_error_lsb": ideal_error(inputs, codes),
    }


def build_logic(folder):
    """The logic image for d_cosim, compiled here from the sources as they stand."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise RuntimeError("iverilog is not installed")
    image = folder / "adc_logic.vvp"
    sources = [ROOT / "rtl" / name for name in ("lap_limit.sv", "sar_ctrl.sv", "adc_logic.sv")]
    done = subprocess.run([iverilog, "-g2012", "-s", "adc_logic", "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"logic build failed: {done.stdout}{done.stderr}")
    return image


def main():
    corner = corner_from_environment()

    # MODEL PARAMETERS
    # The blocks run first, so that a failure among them ends the run before the long transient.
    weight_p, weight_n, capacitance = array_weights(corner)
    trip = comparator_trip(corner)
    noise = comparator_noise(corner)
    held = held_level(corner)
    parameters = model_parameters(corner, weight_p, weight_n, capacitance, trip, noise["noise_uv"], held)
    image = build_model(corner.folder)

    # TRANSISTORS
    folder = subfolder(corner, "converter")
    logic = build_logic(folder)
    deck = block_deck("adc_ramp.sp", corner, folder, replace=[(str(ROOT / "build" / "adc_logic.vvp"), str(logic))])
    run_deck(folder, "adc_ramp", deck)
    inputs, codes = read_codes(folder / "codes.txt")
    ramp = figures(inputs, codes)

    model_codes = convert(corner.folder, image, inputs, parameters, "ramp")

    for value, code, model_code in zip(inputs, codes, model_codes):
        print(f"input {value:+.6f} V  code {code}  model {model_code}  ideal {int(ideal_code(value))}")
    print(f"sampling_gain = {parameters['sampling_gain']:.5f}")
    print(f"held_offset_mv = {parameters['held_offset'] * 1e3:.4g}")
    print(f"dac_scale = {parameters['dac_scale']:.5f}")
    print(f"trip_point_mv = {trip['offset_mv']:.4g}")
    for name, value in ramp.items():
        print(f"{name} = {value:.2f}")
    print(f"model_error_lsb = {float(np.max(np.abs(model_codes - codes))):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"adc_ramp: {error}", file=sys.stderr)
        sys.exit(1)
