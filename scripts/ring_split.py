"""Offset of the comparator ring split by device class, from gate-offset and width sensitivities.

One device of a class at a time gets a small source in series with its gate, or a slightly
wider channel, and the drift per lap at zero input is compared with the drift that a small
differential input gives. Each class's share of the offset sigma is then the input-referred
sensitivity times that class's sigma from the kit's mismatch law, added over its devices.
"""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from adcmeas.comparator import race_drift  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
LSB_V = 1.0 / 512
VCM = 0.65

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "dio_tt", 27, 1.2),
    "slow_cold": ("mos_ss", "res_wcs", "cap_wcs", "dio_ss", -40, 1.08),
    "fast_hot": ("mos_ff", "res_bcs", "cap_bcs", "dio_ff", 85, 1.32),
    "crossing": ("mos_ff", "res_bcs", "cap_bcs", "dio_ff", 85, 1.08),
}

# Kit mismatch law for sg13_lv: threshold and current factor over sqrt(W L), and width and
# length deltas that do not shrink with area.
A_VT = {"nmos": 3.9e-3, "pmos": 2.2e-3}      # V um
A_BETA = {"nmos": 0.005, "pmos": 0.0033}     # um
DELTA_W_UM = 0.004
DELTA_L_UM = 0.002

# One probe device a class: (class, subcircuit, instance in the ring, device, devices of the
# class that time the race).
PROBES = [
    ("starving", "epc_cell", "Xc3", "XMS", 16),
    ("switching", "epc_cell", "Xc3", "XMN", 16),
    ("pull-up", "epc_cell", "Xc3", "XMP", 16),
    ("NAND input pull-up", "epc_nand", "Xnand1", "XMPA", 2),
    ("NAND start pull-up", "epc_nand", "Xnand1", "XMPS", 2),
    ("NAND input stack", "epc_nand", "Xnand1", "XMNA", 2),
    ("NAND start stack", "epc_nand", "Xnand1", "XMNS", 2),
    ("tap first stage NMOS", "epc_ring", "", "XMTy1n", 2),
    ("tap first stage PMOS", "epc_ring", "", "XMTy1p", 2),
    ("reset pull-up", "epc_ring", "", "XMRs3", 8),
    ("reset pull-down", "epc_ring", "", "XMRs2", 8),
]

DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")


def header(corner):
    mos, res, cap, dio, temp, vdd = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]), vdd


def subcircuits(text):
    """Subcircuit bodies of a netlist by name, with their .subckt and .ends lines."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\w+).*?^\.ends.*?$", text, re.M | re.S | re.I):
        found[match.group(1)] = match.group(0)
    return found


def device_size(body, device):
    for line in body.splitlines():
        match = DEVICE.match(line.strip())
        if match and match.group(1) == device:
            width = float(re.search(r"\bw=([\d.]+)u", match.group(7)).group(1))
            length = float(re.search(r"\bl=([\d.]+)u", match.group(7)).group(1))
            return match.group(6)[-4:], width, length
    raise ValueError(f"no device {device}")


def probed(body, device, gate_offset, width_share):
    """Body with a series gate source and a wider channel on one device."""
    lines = []
    for line in body.splitlines():
        match = DEVICE.match(line.strip())
        if match and match.group(1) == device:
            name, drain, gate, source, bulk, model, rest = match.groups()
            width = float(re.search(r"\bw=([\d.]+)u", rest).group(1)) * (1 + width_share)
            rest = re.sub(r"\bw=[\d.]+u", f"w={width:.6g}u", rest)
            lines.append(f"Vprobe gate_probe {gate} {gate_offset}")
            lines.append(f"{name} {drain} gate_probe {source} {bulk} {model} {rest}")
        else:
            lines.append(line)
    return "\n".join(lines)


def resized(body, device, width, length):
    """Body with one device at a new size, its junctions scaled with the width."""
    lines = []
    for line in body.splitlines():
        match = DEVICE.match(line.strip())
        if match and match.group(1) == device:
            head = " ".join(match.groups()[:6])
            comment = line.split(";", 1)[1] if ";" in line else ""
            area, perimeter = width * 0.29, 2 * (width + 0.29)
            line = (f"{head} w={width:g}u l={length:g}u ad={area:.4g}p as={area:.4g}p "
                    f"pd={perimeter:.4g}u ps={perimeter:.4g}u" + (f"    ;{comment}" if comment else ""))
        lines.append(line)
    return "\n".join(lines)


def apply_sizes(cells, sizes):
    """Cells with the devices named as SUBCKT.DEVICE set to (W, L) in um."""
    cells = dict(cells)
    for name, (width, length) in sizes.items():
        subckt, device = name.split(".")
        device_size(cells[subckt], device)
        cells[subckt] = resized(cells[subckt], device, width, length)
    return cells


def netlist(cells, probe=None, gate_offset=0.0, width_share=0.0):
    """Ring, cells and sampler, with one device probed."""
    parts = dict(cells)
    if probe:
        _, subckt, instance, device, _ = probe
        if subckt == "epc_ring":
            parts["epc_ring"] = probed(parts["epc_ring"], device, gate_offset, width_share)
        else:
            copy = probed(parts[subckt], device, gate_offset, width_share)
            parts[subckt + "_probe"] = re.sub(rf"^\.subckt\s+{subckt}\b", f".subckt {subckt}_probe",
                                              copy, flags=re.I)
            parts["epc_ring"] = re.sub(rf"^({instance}\s.*\s){subckt}\s*$", rf"\g<1>{subckt}_probe",
                                       parts["epc_ring"], flags=re.M)
    return "\n\n".join(parts.values())


DECK = """ring split
{header}
.include {kit}
{cells}

Vdig vdd_dig 0 {{vdd}}
Vsup vdd_src 0 {{vdd}}
Rsup vdd_src vdd_cmp 1
Vinp srcp 0 {vinp}
Vinm srcm 0 {vinm}
Rinp srcp top_p 50
Rinm srcm top_n 50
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
Xring top_p top_n arm start tap_x tap_y vdd_cmp 0 epc_ring
Xsampler tap_x tap_y start phase level lap vdd_cmp 0 epc_sampler
Cphase phase 0 5f
Clevel level 0 5f
Clap lap 0 5f

.control
set num_threads=1
option method=gear reltol=1e-3
save v(tap_x) v(tap_y)
tran 10p {stop}n 0 {step}p
set wr_singlescale
set wr_vecnames
wrdata {data} v(tap_x) v(tap_y)
.endc
.end
"""


def drift(data, vdd, start=6.2e-9):
    """Drift per lap, laps used and lap time from the two taps."""
    table = np.loadtxt(data, skiprows=1, ndmin=2)
    time, tap_x, tap_y = table[:, 0], table[:, 1], table[:, 2]
    return race_drift(time, tap_x, tap_y, vdd / 2, start, time[-1] + 1.0, least=4)


def run_case(folder, name, corner, cells, diff_v, probe=None, gate_offset=0.0, width_share=0.0,
             laps=12, step_ps=5):
    text, vdd = header(corner)
    data = folder / f"{name}.data"
    lap_guess = {"tt": 1.5, "slow_cold": 2.3, "fast_hot": 1.3, "crossing": 1.5}[corner]
    deck = DECK.format(header=text, kit=folder / "kit_cells.spice",
                       cells=netlist(cells, probe, gate_offset, width_share),
                       vinp=VCM + diff_v / 2, vinm=VCM - diff_v / 2,
                       stop=6 + laps * lap_guess, step=step_ps, data=data)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"{folder / name}: ngspice failed")
    return drift(data, vdd)


def class_sigma(kind, width, length):
    """Threshold sigma and relative current-factor sigma of one device, from the kit's law."""
    area = width * length
    sigma_vt = A_VT[kind] / np.sqrt(area)
    sigma_beta = np.sqrt((A_BETA[kind] / np.sqrt(area)) ** 2 + (DELTA_W_UM / width) ** 2
                         + (DELTA_L_UM / length) ** 2)
    return sigma_vt, sigma_beta


def load_cells(sizes=None, folder=None):
    cells = {}
    for name in ("epc_cell", "epc_nand", "epc_ring", "epc_sampler"):
        path = Path(folder or ROOT / "analog") / f"{name}.spice"
        if not path.exists():
            path = ROOT / "analog" / f"{name}.spice"
        cells.update(subcircuits(path.read_text()))
    cells = {name: cells[name] for name in ("epc_cell", "epc_nand", "epc_ring", "epc_sampler")}
    return apply_sizes(cells, sizes or {})


def split(corner, folder, jobs=2, gate_offset=0.005, width_share=0.02, sizes=None, probes=None,
          cells_folder=None):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    (folder / "kit_cells.spice").write_text(kit.read_text())
    osdi = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    cells = load_cells(sizes, cells_folder)
    (folder / "cells.spice").write_text(netlist(cells))
    chosen = [probe for probe in PROBES if probes is None or probe[0] in probes]

    cases = {"plus": (0.5 * LSB_V, None, 0.0, 0.0), "minus": (-0.5 * LSB_V, None, 0.0, 0.0),
             "zero": (0.0, None, 0.0, 0.0)}
    for index, probe in enumerate(chosen):
        cases[f"p{index}_vt"] = (0.0, probe, gate_offset, 0.0)
        cases[f"p{index}_w"] = (0.0, probe, 0.0, width_share)
    with ThreadPoolExecutor(jobs) as pool:
        futures = {name: pool.submit(run_case, folder, name, corner, cells, *case)
                   for name, case in cases.items()}
        results = {name: future.result() for name, future in futures.items()}

    gain = (results["plus"][0] - results["minus"][0]) / LSB_V          # s a lap per volt
    zero = results["zero"][0]
    rows = []
    total = 0.0
    for index, (label, subckt, _, device, count) in enumerate(chosen):
        body = cells[subckt]
        kind, width, length = device_size(body, device)
        sigma_vt, sigma_beta = class_sigma(kind, width, length)
        per_volt = (results[f"p{index}_vt"][0] - zero) / gate_offset / gain
        per_share = (results[f"p{index}_w"][0] - zero) / width_share / gain
        sigma = np.sqrt(count) * np.hypot(per_volt * sigma_vt, per_share * sigma_beta)
        total += sigma ** 2
        rows.append({"class": label, "device": device, "size": f"{width:g}/{length:g}", "count": count,
                     "sigma_vt_mv": sigma_vt * 1e3, "sigma_beta_pct": sigma_beta * 100,
                     "input_per_vt": per_volt, "input_per_beta_mv_pct": per_share * 1e3 / 100,
                     "sigma_mv": sigma * 1e3})
    return {"corner": corner, "gain_ps_per_lsb": gain * LSB_V * 1e12, "zero_drift_ps": zero * 1e12,
            "lap_time_ns": results["zero"][2] * 1e9, "laps": results["zero"][1],
            "total_sigma_mv": float(np.sqrt(total) * 1e3), "rows": rows}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow_cold", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/ring_split")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--sizes", help="JSON file of {\"SUBCKT.DEVICE\": [W, L]} in um")
    parser.add_argument("--cells", help="folder whose epc_*.spice files replace those of analog/")
    parser.add_argument("--classes", help="comma-separated classes to probe (default: all)")
    args = parser.parse_args(argv)
    sizes = json.loads(Path(args.sizes).read_text()) if args.sizes else None
    probes = args.classes.split(",") if args.classes is not None else None
    result = split(args.corner, Path(args.out) / args.corner, args.jobs, sizes=sizes, probes=probes,
                   cells_folder=args.cells)
    print(json.dumps(result, indent=1))
    print(f"| class | device | W/L (um) | devices | sigma Vt (mV) | sigma beta (%) | input per Vt (V/V) | "
          f"input per beta (mV/%) | share of sigma (mV) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in result["rows"]:
        print(f"| {row['class']} | {row['device']} | {row['size']} | {row['count']} | {row['sigma_vt_mv']:.1f} | "
              f"{row['sigma_beta_pct']:.2f} | {row['input_per_vt']:.3f} | {row['input_per_beta_mv_pct']:.3f} | "
              f"{row['sigma_mv']:.2f} |")
    print(f"total {result['total_sigma_mv']:.2f} mV, gain {result['gain_ps_per_lsb']:.2f} ps a lap per LSB, "
          f"lap {result['lap_time_ns']:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
