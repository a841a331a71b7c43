"""Input-referred noise of the comparator, an estimate from .noise at the bias of a starved fall.

ngspice has no periodic noise analysis. One starving device is held where its fall meets the
next stage's switching level, its drain current noise is referred to its gate, and the result
is averaged over the fall and over the laps that the lap limit allows.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from adcmeas.comparator import decision_noise, lap_averaged_variance

VCM = 0.75
LAPS = 24
CELLS_PER_EDGE = 8
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e12
WHITE_HZ = 1e9

TIMING_DECK = """comparator noise, lap time and starved fall time
.include "{header}"
.include "{netlist}"
.include "{kit}"

* SUPPLIES
Vsup vdd_src 0 {{vdd}}
Rsup vdd_src vdd_a 1
Vdig vdd_dig 0 {{vdd}}

* RING
Vcm cm_src 0 {vcm}
Rinp cm_src top_p 50
Rinm cm_src top_n 50
XCp1 top_p 0 cap_cmim w=21.6u l=21.6u
XCp2 top_p 0 cap_cmim w=21.6u l=21.6u
XCp3 top_p 0 cap_cmim w=21.6u l=21.6u
XCp4 top_p 0 cap_cmim w=21.6u l=21.6u
XCn1 top_n 0 cap_cmim w=21.6u l=21.6u
XCn2 top_n 0 cap_cmim w=21.6u l=21.6u
XCn3 top_n 0 cap_cmim w=21.6u l=21.6u
XCn4 top_n 0 cap_cmim w=21.6u l=21.6u
Varm arm_src 0 pulse(0 {{vdd}} 2n 100p 100p 1u 2u)
Vstart start_src 0 pulse(0 {{vdd}} 6n 100p 100p 1u 2u)
Rarm arm_src arm_in 50
Rstart start_src start_in 50
Xarm arm arm_in vdd_dig 0 sg13g2_buf_1
Xstart start start_in vdd_dig 0 sg13g2_buf_1
Xring top_p top_n arm start tap_x tap_y vdd_a 0 epc_ring
Xlevel level tap_x vdd_a 0 sg13g2_buf_1
Xlap lap tap_y vdd_a 0 sg13g2_buf_1
Clevel level 0 5f
Clap lap 0 5f

* CELL CHAIN
* The feet are tied to ground here, without the ring's shared foot device.
Vchain chain_src 0 pulse({{vdd}} 0 4n 100p 100p 1u 2u)
Rchain chain_src chain_in 50
Xdrive drive chain_in vdd_dig 0 sg13g2_buf_1
Xa drive a_out cm_src 0 vdd_a 0 epc_cell
Xb a_out b_out cm_src 0 vdd_a 0 epc_cell
Xc b_out c_out cm_src 0 vdd_a 0 epc_cell
Xd c_out d_out cm_src 0 vdd_a 0 epc_cell
Ca a_out 0 1f
Cb b_out 0 1f
Cc c_out 0 1f
Cd d_out 0 1f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(tap_y) v(a_out) v(b_out)
tran 10p 30n
meas tran lap_begin when v(tap_y)={half} rise=3
meas tran lap_end when v(tap_y)={half} rise=8
meas tran input_rise when v(a_out)={half} rise=1
meas tran output_fall when v(b_out)={switch_level} fall=1
let lap_time = (lap_end - lap_begin)/5
let fall_time = output_fall - input_rise
print lap_time fall_time
.endc
.end
"""

LEVEL_DECK = """comparator noise, switching level of a cell
.include "{header}"
.include "{netlist}"
.include "{kit}"

Vsup vdd_a 0 {{vdd}}
Vcm cm 0 {vcm}
Vin in 0 0
Xcell in out cm 0 vdd_a 0 epc_cell
Cout out 0 1f

.control
set num_threads=1
option method=gear reltol=1e-4
dc Vin 0 {vdd} 1m
meas dc switch_level when v(out)=v(in)
print switch_level
.endc
.end
"""

NOISE_DECK = """comparator noise, starved fall held at the switching level
.include "{header}"
.include "{netlist}"
.include "{kit}"

Vsup vdd_a 0 {{vdd}}
Vdig vdd_dig 0 {{vdd}}
Vlow low 0 0
Xdrive drive low vdd_dig 0 sg13g2_buf_1
Xa drive a_out cm_a 0 vdd_a 0 epc_cell
Vcm_a cm_a 0 {vcm}

* The starving gate is driven without source resistance: in a decision the top plate floats,
* and its own kT/C belongs to the sampling noise.
Vgate gate 0 dc {vcm} ac 1
Xdut a_out held gate 0 vdd_a 0 epc_cell
Ca a_out 0 1f

* The fall is frozen where it meets the next stage's switching level, and the held current is
* read as a voltage.
Vhold held 0 {level}
Hsense sense 0 Vhold 1

.control
set num_threads=1
option method=gear reltol=1e-4
noise v(sense) Vgate dec 20 {start} {stop}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata comparator_noise.data inoise_spectrum onoise_spectrum
.endc
.end
"""


KIT_CELLS = ("sg13g2_buf_1",)
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def kit_cells(library_text, netlist_text, names=KIT_CELLS):
    """Subcircuits of the kit cells that the decks use and the cell netlist does not define."""
    defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text))
    blocks = []
    for name in names:
        if name.lower() in {cell.lower() for cell in defined}:
            continue
        match = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*", library_text)
        if not match:
            raise ValueError(f"{name} is not in the kit's cell library")
        blocks.append(match[0])
    return "\n".join(blocks) + "\n"


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    trouble = re.search(r"(?im)^.*(error|failed|timestep too small|aborted|warning|not available).*$", output)
    if done.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit {done.returncode}"
        raise RuntimeError(f"{name}: {reason} (see {log})")
    return output


def printed(output, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", output)
    if not match:
        raise RuntimeError(f"{name} was not printed")
    value = float(match[1])
    if not np.isfinite(value):
        raise RuntimeError(f"{name} is not finite")
    return value


def read_spectrum(path):
    """Frequency and the drain noise referred to the gate by the low-frequency transconductance.

    Above a few GHz the gate capacitance raises the small-signal gain, and dividing by it would
    shrink the noise. The delay answers to the held current, and the input moves that current
    through the static transconductance, so that value refers every frequency.
    """
    with open(path) as handle:
        names = handle.readline().split()
    if names[:3] != ["frequency", "inoise_spectrum", "onoise_spectrum"]:
        raise ValueError(f"{path}: expected frequency, inoise_spectrum and onoise_spectrum")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 20 or data.shape[1] < 3 or not np.all(np.isfinite(data[:, :3])):
        raise ValueError(f"{path}: no usable spectrum")
    frequency, referred, output = data[:, 0], data[:, 1], data[:, 2]
    if np.any(referred <= 0) or np.any(output <= 0):
        raise ValueError(f"{path}: noise must be positive")
    transconductance = float(np.median((output / referred)[:20]))
    return frequency, (output / transconductance) ** 2, transconductance


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    library = Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY
    kit = folder / "kit_cells.spice"
    kit.write_text(kit_cells(library.read_text(), Path(netlist).read_text()))
    files = {"header": os.environ["SIGNOFF_HEADER"], "netlist": netlist, "kit": kit, "vcm": VCM}

    level = printed(run_deck(folder, "noise_level", LEVEL_DECK.format(vdd=vdd, **files)), "switch_level")
    timing = run_deck(folder, "noise_timing", TIMING_DECK.format(switch_level=level, half=vdd / 2, **files))
    lap_time = printed(timing, "lap_time")
    fall_time = printed(timing, "fall_time")
    run_deck(folder, "noise_bias", NOISE_DECK.format(level=level, start=NOISE_START_HZ, stop=NOISE_STOP_HZ, **files))
    frequency, density, transconductance = read_spectrum(folder / "comparator_noise.data")

    variance = lap_averaged_variance(frequency, density, fall_time, lap_time, LAPS)
    one_lap = lap_averaged_variance(frequency, density, fall_time, lap_time, 1)
    white = np.interp(np.log(WHITE_HZ), np.log(frequency), density)
    print(f"switch_level_v = {level:.4g}")
    print(f"lap_time_ns = {lap_time * 1e9:.4g}")
    print(f"fall_time_ps = {fall_time * 1e12:.4g}")
    print(f"transconductance_us = {transconductance * 1e6:.4g}")
    print(f"density_1ghz_nv = {np.sqrt(white) * 1e9:.4g}")
    print(f"noise_one_lap_uv = {decision_noise(one_lap, CELLS_PER_EDGE) * 1e6:.4g}")
    print(f"noise_uv = {decision_noise(variance, CELLS_PER_EDGE) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"comparator_noise: {error}", file=sys.stderr)
        sys.exit(1)
