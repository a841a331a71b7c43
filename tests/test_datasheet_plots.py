import numpy as np

from adcmeas.converter import ideal_code
from adcmeas.model import code_density
from datasheet_plots import OVERRANGE_CODES, STEPS_PER_CODE, every_code_inputs

LSB = 1.0 / 512


def test_ramp_runs_past_both_ends_of_the_range():
    inputs = every_code_inputs(1.0)
    assert inputs.size == (1024 + 2 * OVERRANGE_CODES) * STEPS_PER_CODE
    assert inputs.min() < -1.0 - (OVERRANGE_CODES - 1) * LSB
    assert inputs.max() > 1.0 + (OVERRANGE_CODES - 1) * LSB
    assert np.allclose(np.diff(inputs), LSB / STEPS_PER_CODE)


def test_an_offset_of_three_lsb_leaves_every_inner_code_whole():
    # A converter whose trip point sits 2.7 LSB below zero, as tt sample 1 of a model run did.
    codes = ideal_code(every_code_inputs(1.0) + 2.7 * LSB)
    dnl, inl = code_density(codes, STEPS_PER_CODE)
    assert np.max(np.abs(dnl)) < 0.01
    assert np.max(np.abs(inl)) < 0.01


def test_a_ramp_over_the_range_alone_loses_code_one_to_the_same_offset():
    steps = np.arange(1024 * STEPS_PER_CODE)
    inputs = ((steps + 0.5) / STEPS_PER_CODE - 512) * LSB
    counts = np.bincount(ideal_code(inputs + 2.7 * LSB), minlength=1024)
    assert counts[1] == 0
