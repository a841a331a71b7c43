"""Input-referred noise of the comparator, an estimate from .noise at the bias of a starved fall.

ngspice has no periodic noise analysis. Cell c1 of the ring, whichever netlist signoff hands
over (the schematic or the extracted layout), is held where its fall meets the next stage's
switching level, its drain current noise is referred to its starving gate, and the result is
averaged over the fall and over the laps that the lap limit allows.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from adcmeas.comparator import decision_noise, lap_averaged_variance
from adcmeas.decks import KIT_LIBRARY, kit_cells, printed, run_deck  # noqa: F401

VCM = 0.65
LAPS = 24
CELLS_PER_EDGE = 8
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e12
WHITE_HZ = 1e9

TIMING_DECK = """comparator noise, lap time and starved fall time in the ring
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

.control
set num_threads=1
option method=gear reltol=1e-4
save v(tap_y) v(xring.{cell_in}) v(xring.{cell_out})
tran 10p 80n
meas tran lap_begin when v(tap_y)={half} rise=3
meas tran lap_end when v(tap_y)={half} rise=8
meas tran input_rise when v(xring.{cell_in})={half} rise=3
meas tran output_fall when v(xring.{cell_out})={switch_level} fall=3
let lap_time = (lap_end - lap_begin)/5
let fall_time = output_fall - input_rise
print lap_time fall_time
.endc
.end
"""

LEVEL_DECK = """comparator noise, switching level of a cell in the ring
.include "{header}"
.include "{netlist}"
.include "{kit}"

Vsup vdd_a 0 {{vdd}}
Vdig vdd_dig 0 {{vdd}}
Vcm cm 0 {vcm}
Varm arm_src 0 {{vdd}}
Rarm arm_src arm_in 50
Xarm arm arm_in vdd_dig 0 sg13g2_buf_1
Xring cm cm arm arm tap_x tap_y vdd_a 0 epc_ring

* The cell's input and its foot are forced, which opens the ring at the cell.
Vin xring.{cell_in} 0 0
Vfoot xring.foot 0 0

.control
set num_threads=1
option method=gear reltol=1e-4
dc Vin 0 {vdd} 1m
meas dc switch_level when v(xring.{cell_out})=v(xring.{cell_in})
print switch_level
.endc
.end
"""

NOISE_DECK = """comparator noise, starved fall of a cell in the ring held at the switching level
.include "{header}"
.include "{netlist}"
.include "{kit}"

Vsup vdd_a 0 {{vdd}}
Vdig vdd_dig 0 {{vdd}}
Vcm cm 0 {vcm}
Varm arm_src 0 {{vdd}}
Rarm arm_src arm_in 50
Xarm arm arm_in vdd_dig 0 sg13g2_buf_1

* The starving gate is driven without source resistance: in a decision the top plate floats,
* and its own kT/C belongs to the sampling noise.
Vgate gate 0 dc {vcm} ac 1
Xring {gate_ports} arm arm tap_x tap_y vdd_a 0 epc_ring

* Run is high, so the reset devices are off. The cell's input is high and its foot at ground, as
* in a fall, and its output is frozen where it meets the next stage's switching level; the held
* current is read as a voltage.
Vin xring.{cell_in} 0 {{vdd}}
Vfoot xring.foot 0 0
Vhold xring.{cell_out} 0 {level}
Hsense sense 0 Vhold 1

.control
set num_threads=1
option method=gear reltol=1e-4
op
print v(xring.{cell_mid})
noise v(sense) Vgate dec 20 {start} {stop}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata comparator_noise.data inoise_spectrum onoise_spectrum
.endc
.end
"""


CELL = 1


def ring_cell(netlist_text, index=CELL):
    """Nets of ring cell `index` and whether the ring is the schematic or an extracted layout.

    Both netlists name the ring's own nets alike. The cell's inner node is xc1.mid in the
    schematic, where the cell is a subcircuit, and xc1_mid in the flat extraction.
    """
    match = re.search(r"(?ims)^\s*\.subckt\s+epc_ring\s.*?^\s*\.ends\b", netlist_text)
    if not match:
        raise ValueError("the netlist holds no epc_ring")
    ring = match[0]
    name = f"xc{index}"
    if re.search(rf"(?im)^\s*{name}\s.*\bepc_cell\s*$", ring):
        source, mid = "schematic", f"{name}.mid"
    elif re.search(rf"(?i)\s{name}_mid\s", ring):
        source, mid = "extracted", f"{name}_mid"
    else:
        raise ValueError(f"cell c{index} is not in the ring")
    driver = "y1" if index == 0 else f"s{index - 1}"
    vin = "vinp" if index % 2 else "vinm"
    for net in (driver, f"s{index}", "foot", vin):
        if not re.search(rf"(?i)\s{net}\s", ring):
            raise ValueError(f"the ring has no net {net}")
    return {"source": source, "cell_in": driver.lower(), "cell_out": f"s{index}", "cell_mid": mid.lower(), "vin": vin}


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


def noise_figures(folder, vdd, header, netlist):
    """Every figure of the estimate, from the ring in `netlist` at the corner of `header`."""
    folder = Path(folder)
    library = Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY
    netlist_text = Path(netlist).read_text()
    cell = ring_cell(netlist_text)
    kit = folder / "kit_cells.spice"
    kit.write_text(kit_cells(library.read_text(), netlist_text))
    gate_ports = "gate cm" if cell["vin"] == "vinp" else "cm gate"
    files = {"header": header, "netlist": netlist, "kit": kit, "vcm": VCM, **cell}

    level = printed(run_deck(folder, "noise_level", LEVEL_DECK.format(vdd=vdd, **files)), "switch_level")
    timing = run_deck(folder, "noise_timing", TIMING_DECK.format(switch_level=level, half=vdd / 2, **files))
    lap_time = printed(timing, "lap_time")
    fall_time = printed(timing, "fall_time")
    bias = run_deck(folder, "noise_bias", NOISE_DECK.format(level=level, start=NOISE_START_HZ, stop=NOISE_STOP_HZ,
                                                             gate_ports=gate_ports, **files))
    mid = printed(bias, rf"v\(xring\.{re.escape(cell['cell_mid'])}\)")
    frequency, density, transconductance = read_spectrum(folder / "comparator_noise.data")

    variance = lap_averaged_variance(frequency, density, fall_time, lap_time, LAPS)
    one_lap = lap_averaged_variance(frequency, density, fall_time, lap_time, 1)
    white = np.interp(np.log(WHITE_HZ), np.log(frequency), density)
    return cell, {
        "switch_level_v": level,
        "mid_v": mid,
        "lap_time_ns": lap_time * 1e9,
        "fall_time_ps": fall_time * 1e12,
        "transconductance_us": transconductance * 1e6,
        "density_1ghz_nv": np.sqrt(white) * 1e9,
        "noise_one_lap_uv": decision_noise(one_lap, CELLS_PER_EDGE) * 1e6,
        "noise_uv": decision_noise(variance, CELLS_PER_EDGE) * 1e6,
    }


def main():
    netlist = os.environ["SIGNOFF_NETLIST"]
    cell, figures = noise_figures(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]),
                                  os.environ["SIGNOFF_HEADER"], netlist)
    print(f"comparator_noise: every figure is from the {cell['source']} ring in {netlist}, "
          f"cell c{CELL} ({cell['cell_in']} to {cell['cell_out']}, starving gate on {cell['vin']})")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"comparator_noise: {error}", file=sys.stderr)
        sys.exit(1)
