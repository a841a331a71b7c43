"""Block simulations that give the model its parameters, at the corner and sample that sign-off sets.

Each deck is a bench deck of the project with the corner's header, the cells' netlist and the
kit cells that it uses written in after its title line, so the same circuit is simulated as in
the bench of the same name.
"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from adcmeas.decks import KIT_LIBRARY, kit_cells, printed, run_deck

ROOT = Path(__file__).resolve().parents[2]
BOLTZMANN = 1.380649e-23
CHARGE_STEP = 1e-6 * 1.01e-9  # 1 uA for 1 ns, with 10 ps edges


@dataclass
class Corner:
    folder: Path
    header: str
    netlist: str
    vdd: float
    vref: float
    temp: float
    seed: int  # mismatch sample, or 1 for a nominal run; the model's noise draws start from it


def corner_from_environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if name not in os.environ]
    if missing:
        raise RuntimeError(f"not run by sign-off: {', '.join(missing)} unset")
    return Corner(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VREF", "1.0")),
                  float(os.environ["SIGNOFF_TEMP"]), int(os.environ.get("SIGNOFF_SEED") or 1))


def inline(text, root=ROOT):
    """The deck with the project's .include files written in and $ROOT replaced by the project's path."""
    def include(match):
        path = Path(match[1].replace("$ROOT", str(root)))
        return inline(path.read_text(), root)
    text = re.sub(r'(?im)^\s*\.include\s+"(\$ROOT/[^"]+)"\s*$', include, text)
    return text.replace("$ROOT", str(root))


def block_deck(bench, corner, folder, replace=()):
    """A bench deck of benches/ ready to run alone in `folder`."""
    text = inline((ROOT / "benches" / bench).read_text())
    for old, new in replace:
        if old not in text:
            raise ValueError(f"{bench}: {old!r} not found")
        text = text.replace(old, new)
    netlist_text = Path(corner.netlist).read_text()
    names = sorted(set(re.findall(r"\b(sg13g2_\w+)\b", text)))
    kit = folder / "kit_cells.spice"
    library = Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY
    kit.write_text(kit_cells(library.read_text(), netlist_text, names))
    title, _, body = text.partition("\n")
    return f'{title}\n.include "{corner.header}"\n.include "{corner.netlist}"\n.include "{kit}"\n{body}'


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


def converter_deck(corner, bench):
    """A converter deck of benches/ in its own folder, with the logic image built from the sources."""
    folder = subfolder(corner, "converter")
    logic = build_logic(folder)
    return folder, block_deck(bench, corner, folder, replace=[(str(ROOT / "build" / "adc_logic.vvp"), str(logic))])


def subfolder(corner, name):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ARRAYS
CAPACITANCE_DECK = """array capacitance, a known charge on one top plate
.include "{header}"
.include "{netlist}"
xarray top 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
rbias top 0 1e12
iq 0 top pwl(0 0 1n 0 1.01n 1u 2.01n 1u 2.02n 0)
.control
set num_threads=1
option method=gear reltol=1e-6 vntol=1e-9
tran 10p 3n
meas tran before find v(top) at=0.9n
meas tran after find v(top) at=2.9n
let step = after - before
print step
.endc
.end
"""


def array_weights(corner):
    """Top-plate step of every bottom-plate group of both sides (vref/512 units), and one side's capacitance."""
    from cdac_dnl import parse_weights

    folder = subfolder(corner, "weights")
    output = run_deck(folder, "cdac_weights", block_deck("cdac_weights.sp", corner, folder))
    weight_p, weight_n = parse_weights(output)
    step = printed(run_deck(folder, "capacitance", CAPACITANCE_DECK.format(header=corner.header,
                                                                          netlist=corner.netlist)), "step")
    if step <= 0:
        raise RuntimeError("a charge on the top plate gave no rise")
    return weight_p, weight_n, CHARGE_STEP / step


# COMPARATOR
def comparator_trip(corner):
    """Trip point, drift gain and lap time from the short offset search of comparator_offset."""
    from comparator_offset import WAVE_STEM, measure, read_comparisons, read_waves

    folder = subfolder(corner, "offset")
    run_deck(folder, "comparator_offset", block_deck("comparator_offset.sp", corner, folder))
    table = folder / "comparator_offset.csv"
    rows = read_comparisons(table)
    waves = [read_waves(folder / f"{WAVE_STEM}{int(row['comparison'])}") for row in rows]
    return measure(rows, waves, corner.vdd)


def comparator_noise(corner):
    from comparator_noise import noise_figures

    _, figures = noise_figures(subfolder(corner, "noise"), corner.vdd, corner.header, corner.netlist)
    return figures


# SAMPLING
END_INPUT_V = 509.5 / 512  # code centres of 2 and 1021


def end_inputs(deck_text):
    """The sampling deck's input lines with its -0.9 and 0.9 V frames moved to the range ends."""
    low, high = f"{0.5 - END_INPUT_V / 2:.6f}", f"{0.5 + END_INPUT_V / 2:.6f}"
    pairs = []
    for line in deck_text.splitlines():
        if line.startswith(("Vinput_p ", "Vinput_n ")):
            fields = [low if field == "0.05" else high if field == "0.95" else field for field in line.split(" ")]
            moved = " ".join(fields)
            if moved.count(low) != 2 or moved.count(high) != 2:
                raise ValueError(f"sampling deck: {line.split()[0]} does not hold the -0.9 and 0.9 V frames")
            pairs.append((line, moved))
    if len(pairs) != 2:
        raise ValueError("sampling deck: expected the lines Vinput_p and Vinput_n")
    return pairs


def sampled_charge(corner):
    """Gain and offset of the sampled charge read near balance, and the MSB step, from the sampling
    bench with its outer frames at the code centres of 2 and 1021."""
    from sampling import balance_fit, read_record

    folder = subfolder(corner, "sampling")
    replace = end_inputs((ROOT / "benches" / "sampling.sp").read_text())
    run_deck(folder, "sampling", block_deck("sampling.sp", corner, folder, replace=replace))
    inputs, _, balance, lines, step = read_record((folder / "sampling.txt").read_text())
    if np.min(np.abs(np.abs(inputs) - END_INPUT_V)) > 1e-5:
        raise ValueError("sampling run holds no input at the range ends")
    return balance_fit(inputs, balance, lines, step)


def ktc_noise(capacitance, temp):
    """Differential rms noise that each side's switch leaves on its array."""
    return float(np.sqrt(2 * BOLTZMANN * (temp + 273.15) / capacitance))
