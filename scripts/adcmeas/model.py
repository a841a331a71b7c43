"""The real-number model: its parameters, its runs in Icarus and the figures of its records."""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from adcmeas.blocks import ROOT, ktc_noise

GROUPS = 17
LSB_OFFSET_BENCH_V = 1.0 / 512  # the LSB in which comparator_offset prints its drift gain
SAMPLES = 4096
TONE_CYCLES = 2039  # near Nyquist and prime, so every sample has its own phase
TONE_AMPLITUDE_V = 10 ** (-1 / 20)  # -1 dBFS of the 2 Vpp differential range
TONE_PHASE = 0.3


def model_parameters(corner, weight_p, weight_n, capacitance, trip, noise_uv, sampled=None):
    """Parameters of one run from its block figures.

    `sampled` holds the gain and offset of the sampled charge read near balance and the MSB step,
    from the sampling bench. Without it the span is taken as exactly 1.00 V and the held level as
    free of offset.
    """
    msb_units = weight_p[0] + weight_n[1]
    unit_v = corner.vref / 512
    if sampled is None:
        dac_scale = 1.0
        gain = 2 * msb_units * unit_v / 1.0
        offset = 0.0
    else:
        gain, fit_offset, msb = sampled
        dac_scale = msb / (msb_units * unit_v)
        # the fit is read with the lift group moved, the model counts moves from the track state
        offset = fit_offset - dac_scale * (weight_p[0] - weight_n[0]) * unit_v
    parameters = {
        "vref": corner.vref,
        "dac_scale": dac_scale,
        "sampling_gain": gain,
        "held_offset": offset,
        "ktc_noise": ktc_noise(capacitance / dac_scale, corner.temp),
        "trip_point": trip["offset_mv"] * 1e-3,
        "comparator_noise": noise_uv * 1e-6,
        "lap_time": trip["lap_time_ns"],
        "drift_gain": trip["gain_ps_lsb"] * 1e-3 / LSB_OFFSET_BENCH_V,
        "seed": corner.seed,
    }
    for group in range(GROUPS):
        parameters[f"weight_p{group}"] = float(weight_p[group])
        parameters[f"weight_n{group}"] = float(weight_n[group])
    return parameters


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.12g}\n")


def model_sources(root=ROOT):
    sources = sorted((root / "rtl").glob("*.sv")) + sorted((root / "model").glob("*.sv"))
    if not sources:
        raise RuntimeError("no RTL or model sources")
    return sources


def build_model(folder, root=ROOT):
    """Compile the recording testbench of the model with the logic as it stands in `root`."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise RuntimeError("iverilog is not installed")
    image = Path(folder).resolve() / "tb_adc_model.vvp"
    done = subprocess.run([iverilog, "-g2012", "-s", "tb_adc_model", "-o", str(image),
                           *map(str, model_sources(root))], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"model build failed: {done.stdout}{done.stderr}")
    return image


def convert(folder, image, inputs, parameters, name):
    """Codes of the model for each differential input (V), in order."""
    folder = Path(folder).resolve()
    vvp = shutil.which("vvp")
    if vvp is None:
        raise RuntimeError("vvp is not installed")
    inputs_file, codes_file, params_file = (folder / f"{name}_{kind}.txt" for kind in ("inputs", "codes", "params"))
    np.savetxt(inputs_file, np.asarray(inputs, dtype=float), fmt="%.9f")
    write_parameters(params_file, parameters)
    done = subprocess.run([vvp, "-n", str(image), f"+inputs={inputs_file}", f"+codes={codes_file}",
                           f"+model_params={params_file}"], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise RuntimeError(f"model run {name} failed, see {folder / (name + '.log')}")
    record = np.loadtxt(codes_file, ndmin=2)
    if record.shape != (len(inputs), 2):
        raise RuntimeError(f"model run {name}: {record.shape[0]} codes for {len(inputs)} inputs")
    if not np.allclose(record[:, 0], inputs, atol=1e-8):
        raise RuntimeError(f"model run {name}: codes out of order with the inputs")
    return record[:, 1].astype(int)


# TONE
def tone_inputs(samples=SAMPLES, cycles=TONE_CYCLES, amplitude=TONE_AMPLITUDE_V, phase=TONE_PHASE):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def spectrum_figures(codes, cycles):
    """SNDR and SFDR (dB) of a coherent record, from its periodogram without a window."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16 or not 0 < cycles < codes.size / 2:
        raise ValueError("need a coherent record with the tone between dc and half the rate")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    others = np.delete(power[1:], cycles - 1)
    if signal <= 0 or others.sum() <= 0:
        raise ValueError("record holds no tone or no error")
    return {
        "sndr_db": float(10 * np.log10(signal / others.sum())),
        "sfdr_db": float(10 * np.log10(signal / others.max())),
    }


# RAMP OVER EVERY CODE
def code_density(codes, steps_per_code):
    """DNL and INL (LSB) of codes 1 to 1022 from a uniform ramp with `steps_per_code` inputs a code."""
    counts = np.bincount(np.asarray(codes, dtype=int), minlength=1024)[1:1023].astype(float)
    if counts.min() == 0 and counts.mean() < 4 or abs(counts.mean() / steps_per_code - 1) > 0.2:
        raise ValueError("the ramp does not cover every code with its steps")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl
