import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from adcmeas.records import read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi")
TOLERANCE = 0.005
LAP_LIMIT = 24
BENCH_COLUMNS = ("slot", "diff_lsb", "charge_c", "level", "phase", "halt", "laps", "lap_charge_c")
DATA = "energy_split.data"

GROUPS = [
    ("cells", "cell pull-ups"),
    ("nand", "NAND pull-ups"),
    ("reset", "reset and hold-high"),
    ("run", "run driver"),
    ("runb", "runb stage"),
    ("hold", "hold driver"),
    ("armb", "armb inverter"),
    ("arm_i", "arm_i inverter"),
    ("foot", "foot pull-up"),
    ("taps", "tap inverters"),
    ("wiring", "wiring capacitance to vdd"),
    ("sampler", "sampler"),
]
LABELS = dict(GROUPS)

# Group of each net that a device can pull up; ring nodes s0..s15 are split by the gate.
# The y1 and y2 reset devices share their nets and gate with the NAND start pull-ups, so
# they count as NAND pull-ups.
NET_GROUPS = {
    "y1": "nand", "y2": "nand",
    "run": "run", "runb": "runb",
    "hold": "hold", "hmid": "hold",
    "armb": "armb", "arm_i": "arm_i",
    "foot": "foot",
    "ty": "taps", "tx": "taps", "tap_x": "taps", "tap_y": "taps",
}
RING_NODE = re.compile(r"^(s\d+|y1|y2)$")
MOSFET = re.compile(r"sg13_lv_[np]mos$")


# NETLIST READING

def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Subcircuits of a netlist as name -> (ports, body lines), names and nets in lower case."""
    found = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if any("=" in token for token in tokens[2:]):
                raise ValueError(f"subcircuit {tokens[1]} has parameters, which are not handled")
            current = tokens[1].lower()
            found[current] = ([port.lower() for port in tokens[2:]], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def model_of(tokens):
    """Last token that is not a parameter: the model or subcircuit of an X line."""
    names = [token for token in tokens[1:] if "=" not in token]
    return names[-1].lower()


def flatten(cells, name="epc_ring"):
    """Elements of one subcircuit with every instance of a defined subcircuit expanded.

    Each element is (name, nets, model, parameters). Internal nets of an instance are named
    after it (xc3_mid), as the extraction names them.
    """
    ports, _ = cells[name]
    elements = []

    def expand(subckt, prefix, mapping):
        for line in cells[subckt][1]:
            tokens = line.split()
            kind = tokens[0][0].lower()
            if kind == "x":
                model = model_of(tokens)
                count = [token.lower() for token in tokens].index(model)
                nets = [local(net, prefix, mapping) for net in tokens[1:count]]
                parameters = tokens[count + 1:]
                if model in cells:
                    inner_ports = cells[model][0]
                    if len(inner_ports) != len(nets):
                        raise ValueError(f"{tokens[0]}: {len(nets)} nets for {len(inner_ports)} ports of {model}")
                    expand(model, f"{prefix}{tokens[0].lower()}_", dict(zip(inner_ports, nets)))
                    continue
                elements.append((element_name(tokens[0], prefix), nets, model, parameters))
            elif kind in "crl":
                nets = [local(net, prefix, mapping) for net in tokens[1:3]]
                elements.append((element_name(tokens[0], prefix), nets, None, tokens[3:]))
            else:
                raise ValueError(f"element {tokens[0]} of {subckt} is not handled")

    expand(name, "", {port: port for port in ports})
    return ports, elements


def local(net, prefix, mapping):
    net = net.lower()
    if net in mapping:
        return mapping[net]
    if net == "0":
        return net
    return prefix + net


def element_name(name, prefix):
    if not prefix:
        return name
    return name[0] + prefix[1:] + name[1:]


# GROUPING

def device_group(nets, vdd="vdd"):
    """Group of a MOSFET (drain, gate, source, bulk) that touches vdd, or None."""
    drain, gate, source, bulk = nets
    if vdd not in (drain, source, bulk):
        return None
    pulled = [net for net in (drain, source) if net != vdd]
    if not pulled:
        raise ValueError(f"device with drain and source on {vdd}")
    groups = set()
    for net in pulled:
        if re.match(r"^s\d+$", net):
            groups.add("cells" if RING_NODE.match(gate) else "reset")
        elif net in NET_GROUPS:
            groups.add(NET_GROUPS[net])
        else:
            raise ValueError(f"no group for a device that pulls up {net}")
    if len(groups) != 1:
        raise ValueError(f"device pulls up nets of several groups: {sorted(groups)}")
    return groups.pop()


def split_ring(cells_text, vdd="vdd"):
    """Flat ring with its vdd terminals moved onto group ports, and the groups' device counts."""
    cells = subcircuits(cells_text)
    ports, elements = flatten(cells)
    counts = {key: 0 for key, _ in GROUPS}
    lines = []
    for name, nets, model, parameters in elements:
        if model is not None and MOSFET.search(model):
            group = device_group(nets, vdd)
            if group:
                counts[group] += 1
                nets = [f"vdd_{group}" if net == vdd else net for net in nets]
        elif model is None and name[0].lower() == "c" and vdd in nets:
            counts["wiring"] += 1
            nets = ["vdd_wiring" if net == vdd else net for net in nets]
        if vdd in nets:
            raise ValueError(f"{name} stays on {vdd} and would go unmeasured")
        lines.append(" ".join([name, *nets, *([model] if model else []), *parameters]))
    used = [key for key, _ in GROUPS if key != "sampler" and counts[key]]
    header = " ".join([".subckt epc_ring", *ports, *(f"vdd_{key}" for key in used)])
    body = "\n".join([header, *lines, ".ends epc_ring"])
    pattern = re.compile(r"^\.subckt\s+epc_ring\b.*?^\.ends\b[^\n]*", re.M | re.S | re.I)
    if not pattern.search(cells_text):
        raise ValueError("no epc_ring subcircuit")
    return pattern.sub(lambda _: body, cells_text, count=1), used, counts


def split_deck(deck, used, ring_ports, sampler_ports):
    """Bench deck with the ring and sampler on group ammeters, writing every group's current."""
    lines = deck.splitlines()
    ring = [index for index, line in enumerate(lines)
            if line[:1].lower() == "x" and model_of(line.split()) == "epc_ring"]
    sampler = [index for index, line in enumerate(lines)
               if line[:1].lower() == "x" and model_of(line.split()) == "epc_sampler"]
    if len(ring) != 1 or len(sampler) != 1:
        raise ValueError("the deck needs exactly one ring and one sampler")
    ring_tokens = lines[ring[0]].split()
    supply = ring_tokens[1 + ring_ports.index("vdd")].lower()
    sampler_tokens = lines[sampler[0]].split()
    position = 1 + sampler_ports.index("vdd")
    if sampler_tokens[position].lower() != supply:
        raise ValueError("ring and sampler are not on the same supply")
    sampler_tokens[position] = "grp_sampler"
    lines[sampler[0]] = " ".join(sampler_tokens)
    nodes = [f"grp_{key}" for key in used]
    count = len(ring_ports) + 1
    lines[ring[0]] = " ".join(ring_tokens[:count] + nodes + ring_tokens[count:])

    meters = [f"Vgrp_{key}" for key in [*used, "sampler"]]
    bench = [line.split()[0] for line in lines
             if line[:1].lower() == "v" and len(line.split()) > 2 and line.split()[2].lower() == supply]
    if len(bench) != 1:
        raise ValueError(f"no single ammeter into {supply}")
    lines[ring[0] + 1:ring[0] + 1] = [f"{meter} {supply} grp_{meter[5:]} 0" for meter in meters]

    currents = " ".join(f"i({name})" for name in [bench[0], *meters])
    saved = tran = None
    for index, line in enumerate(lines):
        head = line.strip().split()[0].lower() if line.strip() else ""
        if head == "save" and saved is None:
            saved = index
        if head == "tran" and tran is None:
            tran = index
    if saved is None or tran is None:
        raise ValueError("the deck's control block has no save or tran line")
    lines[saved] += " " + " ".join(f"i({name})" for name in meters)
    lines[tran + 1:tran + 1] = ["set wr_singlescale", "set wr_vecnames",
                                f"wrdata {DATA} {currents} v(start) v(lap)"]
    return "\n".join(lines) + "\n", bench[0]


# BENCH SETTINGS

def bench_settings(deck):
    """Supply, slot timing, inputs and lap edges, read from the bench's deck."""
    params = re.findall(r"^\.param\s+vdd=([\d.eE+-]+)", deck, re.M)
    diffs = {int(k): float(v) for k, v in re.findall(r"^let diffs\[(\d+)\] = (\S+)", deck, re.M)}
    opening = re.search(r"^let t_open = ([\d.]+)n \+ k\*([\d.]+)n", deck, re.M)
    shut = re.search(r"^let t_shut = t_open \+ ([\d.]+)n", deck, re.M)
    begin = re.search(r"lap_begin when v\(lap\)=\$&half rise=(\d+)", deck)
    end = re.search(r"lap_end when v\(lap\)=\$&half rise=(\d+)", deck)
    if not (params and diffs and opening and shut and begin and end):
        raise ValueError("the deck is not the comparator_energy bench")
    return {
        "vdd": float(params[-1]),
        "diffs": [diffs[k] for k in sorted(diffs)],
        "first_ns": float(opening.group(1)),
        "slot_ns": float(opening.group(2)),
        "window_ns": float(shut.group(1)),
        "lap_rises": (int(begin.group(1)), int(end.group(1))),
    }


# INTEGRATION

def read_data(path):
    with open(path) as handle:
        names = handle.readline().split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def cumulative(time, current):
    charge = np.zeros_like(time)
    charge[1:] = np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))
    return charge


def crossings(time, value, level, after, rising=True):
    """Times of the crossings of a level after a time, interpolated."""
    above = value > level
    edge = np.nonzero(above[1:] != above[:-1])[0]
    edge = edge[above[edge + 1] == rising]
    t0, t1 = time[edge], time[edge + 1]
    v0, v1 = value[edge], value[edge + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times[times > after]


def split_charges(data, settings, groups):
    """Charge of each group over every slot, its ten laps and the phases of the slot."""
    time = data["time"]
    totals = {key: cumulative(time, data[f"i(vgrp_{key})"]) for key in groups}
    totals["bench"] = cumulative(time, data[settings["bench_meter"]])

    def over(start, stop):
        return {key: float(np.interp(stop, time, total) - np.interp(start, time, total))
                for key, total in totals.items()}

    vdd = settings["vdd"]
    half = data["v(lap)"].max() / 2
    slots = []
    for index, diff in enumerate(settings["diffs"]):
        opening = (settings["first_ns"] + index * settings["slot_ns"]) * 1e-9
        shut = opening + settings["window_ns"] * 1e-9
        following = opening + settings["slot_ns"] * 1e-9
        slot = {"slot": index, "diff_lsb": diff, "charge": over(opening, following)}

        falls = crossings(time, data["v(start)"], vdd / 2, opening, rising=False)
        falls = falls[falls < following]
        if falls.size:
            slot["start_fall_ns"] = float(falls[0] * 1e9)
            slot["race"] = over(opening, falls[0])
            slot["return"] = over(falls[0], following)

        if abs(diff) < 1:
            rises = crossings(time, data["v(lap)"], half, opening)
            first, last = settings["lap_rises"]
            if rises.size >= last and rises[last - 1] < shut:
                slot["laps"] = last - first
                slot["lap_charge"] = over(rises[first - 1], rises[last - 1])
        slots.append(slot)
    return slots


def check(slots, groups, bench_rows, label):
    """Largest share by which the groups' sum misses a bench charge, and the lines to print."""
    if len(slots) != len(bench_rows):
        raise ValueError(f"{label}: {len(bench_rows)} bench slots against {len(slots)}")
    worst = 0.0
    lines = []
    for slot, row in zip(slots, bench_rows):
        pairs = [("slot", sum(slot["charge"][key] for key in groups), row["charge_c"])]
        if "lap_charge" in slot and row["laps"] > 0:
            pairs.append(("laps", sum(slot["lap_charge"][key] for key in groups), row["lap_charge_c"]))
        for what, total, bench in pairs:
            share = abs(total - bench) / abs(bench)
            worst = max(worst, share)
            lines.append(f"{label} slot {slot['slot']} {what}: groups {total * 1e15:.2f} fC, "
                         f"Vcmp {bench * 1e15:.2f} fC, {100 * share:.3f}%")
    return worst, lines


# TABLE

def summary(slots, groups, vdd):
    """Energy per group in fJ for the comparisons the bench scores, with the slot of each."""
    def energy(charges):
        return {key: charges[key] * vdd * 1e15 for key in [*groups, "bench"]}

    def largest(chosen):
        return max(chosen, key=lambda slot: slot["charge"]["bench"])

    fine = [slot for slot in slots if abs(slot["diff_lsb"]) == 0.5]
    columns = {}
    for slot in sorted(fine, key=lambda slot: -slot["diff_lsb"]):
        columns[f"{slot['diff_lsb']:+g} LSB (slot {slot['slot']})"] = energy(slot["charge"])
    coarse = largest(slot for slot in slots if abs(slot["diff_lsb"]) == 64)
    columns[f"64 LSB (slot {coarse['slot']})"] = energy(coarse["charge"])
    full = largest(slot for slot in slots if abs(slot["diff_lsb"]) > 100)
    columns[f"{full['diff_lsb']:+g} LSB (slot {full['slot']})"] = energy(full["charge"])

    timed = [slot for slot in fine if "lap_charge" in slot]
    if timed:
        lapped = max(timed, key=lambda slot: slot["lap_charge"]["bench"] / slot["laps"])
        columns[f"a lap (slot {lapped['slot']})"] = {
            key: value / lapped["laps"] for key, value in energy(lapped["lap_charge"]).items()}
        fixed = max(timed, key=lambda slot: slot["charge"]["bench"]
                    - LAP_LIMIT * slot["lap_charge"]["bench"] / slot["laps"])
        columns[f"F (slot {fixed['slot']})"] = {
            key: energy(fixed["charge"])[key] - LAP_LIMIT * energy(fixed["lap_charge"])[key] / fixed["laps"]
            for key in [*groups, "bench"]}
        if "return" in fixed:
            columns[f"F after start falls (slot {fixed['slot']})"] = energy(fixed["return"])
    if "race" in coarse:
        columns[f"64 LSB race (slot {coarse['slot']})"] = energy(coarse["race"])
        columns[f"64 LSB return (slot {coarse['slot']})"] = energy(coarse["return"])
    return columns


def figure(value):
    text = f"{value:.1f}"
    return "0.0" if text == "-0.0" else text


def table(columns, groups):
    names = list(columns)
    lines = ["| group | " + " | ".join(f"{name} (fJ)" for name in names) + " |",
             "|---|" + "---|" * len(names)]
    for key in groups:
        lines.append(f"| {LABELS[key]} | " + " | ".join(figure(columns[name][key]) for name in names) + " |")
    lines.append("| sum | " + " | ".join(figure(sum(columns[name][key] for key in groups)) for name in names) + " |")
    lines.append("| Vcmp | " + " | ".join(figure(columns[name]["bench"]) for name in names) + " |")
    return "\n".join(lines)


# RUN

def prepare(run, work):
    """Work folder with the split deck and cells, and the settings to score it."""
    work.mkdir(parents=True, exist_ok=True)
    deck = (run / "run.sp").read_text()
    cells_text = (run / "cells.spice").read_text()
    cells = subcircuits(cells_text)
    new_cells, used, counts = split_ring(cells_text)
    new_deck, meter = split_deck(deck, used, cells["epc_ring"][0], cells["epc_sampler"][0])
    (work / "cells.spice").write_text(new_cells)
    (work / "run.sp").write_text(new_deck)
    for entry in run.iterdir():
        if entry.is_symlink():
            target = work / entry.name
            if target.is_symlink() or target.exists():
                target.unlink()
            os.symlink(os.readlink(entry), target)
    # The run folder loads the kit's device models through sign-off's own setup, so the copy
    # gets a .spiceinit that loads them.
    if (run / ".spiceinit").exists():
        shutil.copy(run / ".spiceinit", work / ".spiceinit")
    else:
        (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
            f"osdi {OSDI / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    settings = bench_settings(deck)
    settings["bench_meter"] = f"i({meter.lower()})"
    return settings, [*used, "sampler"], counts


def simulate(work):
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (work / DATA).exists() or not (work / "comparator_energy.csv").exists():
        raise RuntimeError(f"{work}: ngspice failed, see run.log")


def main(argv):
    parser = argparse.ArgumentParser(description="Supply charge of the comparator_energy bench split by group.")
    parser.add_argument("run", help="finished comparator_energy run folder (run.sp and cells.spice)")
    parser.add_argument("--out", help="work folder (default build/energy_split/NAME)")
    parser.add_argument("--reuse", action="store_true", help="score the work folder's last simulation")
    args = parser.parse_args(argv)
    run = Path(args.run).resolve()
    work = Path(args.out or ROOT / "build" / "energy_split" / run.name).resolve()

    settings, groups, counts = prepare(run, work)
    if not (args.reuse and (work / DATA).exists()):
        simulate(work)
    slots = split_charges(read_data(work / DATA), settings, groups)

    rows = read_table(work / "comparator_energy.csv", BENCH_COLUMNS)
    worst, lines = check(slots, groups, rows, "split deck")
    original = run / "comparator_energy.csv"
    if original.exists():
        against, more = check(slots, groups, read_table(original, BENCH_COLUMNS), "bench run")
        worst = max(worst, against)
        lines += more
    else:
        lines.append(f"bench run: {original} not found, not checked")
    columns = summary(slots, groups, settings["vdd"])

    (work / "energy_split.json").write_text(json.dumps(
        {"run": str(run), "vdd": settings["vdd"], "devices": counts, "slots": slots,
         "columns": columns, "worst_share": worst}, indent=1))
    print(f"run {run}, vdd {settings['vdd']} V")
    print("devices: " + ", ".join(f"{LABELS[key]} {counts[key]}" for key in groups if key != "sampler"))
    print(table(columns, groups))
    print("\n".join(lines))
    verdict = "met" if worst <= TOLERANCE else "NOT met"
    print(f"sum of groups against Vcmp: worst {100 * worst:.3f}%, limit {100 * TOLERANCE:.1f}%, {verdict}")
    return 0 if worst <= TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
