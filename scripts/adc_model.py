#!/usr/bin/env python3
"""SNDR and SFDR of the real-number model on a near-Nyquist tone, with this corner and sample's blocks."""

import sys

from adcmeas.blocks import array_weights, comparator_noise, comparator_trip, corner_from_environment
from adcmeas.model import TONE_CYCLES, build_model, convert, model_parameters, spectrum_figures, tone_inputs


def main():
    corner = corner_from_environment()
    weight_p, weight_n, capacitance = array_weights(corner)
    trip = comparator_trip(corner)
    noise = comparator_noise(corner)
    parameters = model_parameters(corner, weight_p, weight_n, capacitance, trip, noise["noise_uv"])

    image = build_model(corner.folder)
    codes = convert(corner.folder, image, tone_inputs(), parameters, "tone")
    figures = spectrum_figures(codes, TONE_CYCLES)

    print(f"array_capacitance_pf = {capacitance * 1e12:.4g}")
    print(f"ktc_noise_uv = {parameters['ktc_noise'] * 1e6:.4g}")
    print(f"trip_point_mv = {trip['offset_mv']:.4g}")
    print(f"comparator_noise_uv = {noise['noise_uv']:.4g}")
    print(f"lap_time_ns = {trip['lap_time_ns']:.4g}")
    print(f"drift_gain_ns_v = {parameters['drift_gain']:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"adc_model: {error}", file=sys.stderr)
        sys.exit(1)
