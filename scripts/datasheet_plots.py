#!/usr/bin/env python3
"""Datasheet plots from the run folders of a sign-off run of signoff/adc.toml.

Writes doc/model_spectrum.png, doc/model_linearity.png, doc/ramp_model.png and
doc/comparison_energy.png, and prints the figures that it reads or computes. The model's
DNL and INL come from a ramp over every code and 16 codes past each end, run here with the
parameters of one model run.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from adcmeas.model import TONE_CYCLES, build_model, code_density, convert  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")
STEPS_PER_CODE = 16
# The ramp runs this many codes past each end of the range, so that an offset or a span above
# 1.00 V moves its excess into codes 0 and 1023 and codes 1 to 1022 are each crossed whole.
OVERRANGE_CODES = 16
SIZE = (6.0, 3.4)
RAMP_LINE = re.compile(r"^input\s+(\S+)\s+V\s+code\s+(\d+)\s+model\s+(\d+)\s+ideal\s+(\d+)\s*$")


def read_parameters(path):
    parameters = {}
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        parameters[name] = float(value)
    return parameters


def spectrum(run, out):
    codes = np.loadtxt(run / "tone_codes.txt", ndmin=2)[:, 1]
    samples = codes.size
    power = np.abs(np.fft.rfft((codes - codes.mean()) / 512)) ** 2 * 2 / samples ** 2
    frequency = np.arange(power.size) / samples  # of the sample rate
    full_scale = 0.5  # power of a full-scale sine, in codes over 512 squared
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency * 1e3, 10 * np.log10(np.maximum(power[:], 1e-30) / full_scale), lw=0.6)
    axes.set_xlabel("frequency (kHz at 1 MS/s)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"model, {run.parent.name}/{run.name}, {samples} samples, tone bin {TONE_CYCLES}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=110)
    plt.close(figure)


def every_code_inputs(vref):
    """A uniform ramp of STEPS_PER_CODE inputs a code, OVERRANGE_CODES past each end of the range."""
    steps = np.arange(-OVERRANGE_CODES * STEPS_PER_CODE, (1024 + OVERRANGE_CODES) * STEPS_PER_CODE)
    return ((steps + 0.5) / STEPS_PER_CODE - 512) / 512 * vref


def linearity(run, out, work):
    work.mkdir(parents=True, exist_ok=True)
    parameters = read_parameters(run / "tone_params.txt")
    inputs = every_code_inputs(parameters["vref"])
    codes = convert(work, build_model(work), inputs, parameters, "every_code")
    dnl, inl = code_density(codes, STEPS_PER_CODE)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    index = np.arange(1, 1023)
    top.plot(index, dnl, lw=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(index, inl, lw=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"model, {run.parent.name}/{run.name} parameters, {STEPS_PER_CODE} ramp steps a code", fontsize=9)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_linearity.png", dpi=110)
    plt.close(figure)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def ramp(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    worst = {}
    for number, corner in enumerate(CORNERS):
        log = runs / "adc_ramp" / corner / "command.log"
        rows = [RAMP_LINE.match(line) for line in log.read_text().splitlines()]
        rows = np.array([[float(group) for group in match.groups()] for match in rows if match])
        if rows.shape[0] != 8:
            raise ValueError(f"{log}: {rows.shape[0]} ramp lines, expected 8")
        order = np.argsort(rows[:, 0])
        rows = rows[order]
        shift = (number - 1) * 0.01
        axes.plot(rows[:, 0] + shift, rows[:, 1] - rows[:, 3], "o", label=f"transistors, {corner}")
        axes.plot(rows[:, 0] + shift, rows[:, 2] - rows[:, 3], "x", ms=8, label=f"model, {corner}")
        worst[corner] = float(np.max(np.abs(rows[:, 1] - rows[:, 2])))
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code minus ideal code (LSB)")
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "ramp_model.png", dpi=110)
    plt.close(figure)
    return worst


def energy(runs, out):
    from comparator_energy import read_slots

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = runs / "comparator_energy" / corner
        rows = read_slots(folder / "comparator_energy.csv")
        vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", (folder / "run.sp").read_text())[1])
        points = sorted((abs(row["diff_lsb"]), row["charge_c"] * vdd * 1e12) for row in rows)
        axes.loglog(*zip(*points), "o-", label=corner)
    axes.set_xlabel("input from the trip point (LSB)")
    axes.set_ylabel("comparison energy (pJ)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "comparison_energy.png", dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default=str(ROOT / "build/signoff/adc/spec"))
    parser.add_argument("--model-run", default="model/tt_sample_1")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    runs, out = Path(arguments.runs), Path(arguments.out)
    model_run = runs / arguments.model_run

    spectrum(model_run, out)
    dnl, inl = linearity(model_run, out, ROOT / "build/work/datasheet")
    worst = ramp(runs, out)
    energy(runs, out)
    print(f"model_dnl_max_lsb = {dnl:.3f}")
    print(f"model_inl_max_lsb = {inl:.3f}")
    for corner, value in worst.items():
        print(f"model_error_{corner}_lsb = {value:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
