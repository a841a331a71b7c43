"""Energy ratio and decisions of the comparator energy bench."""

import os
import sys
from pathlib import Path

from adcmeas.records import read_table

COLUMNS = ("slot", "diff_lsb", "charge_c", "level", "phase", "halt", "laps", "lap_charge_c")
FINE_LSB = 0.5
COARSE_LSB = 64.0
LAP_LIMIT = 24


def read_slots(path):
    """Rows of the bench's slot file as dicts of floats, in slot order."""
    rows = read_table(path, COLUMNS)
    if not rows:
        raise ValueError(f"{path}: no slots")
    if [row["slot"] for row in rows] != list(range(len(rows))):
        raise ValueError(f"{path}: slots missing or out of order")
    return rows


def decide(row, vdd):
    """Bit of one slot: phase when the lap limit fired, else the settled level."""
    source = row["phase"] if row["halt"] > vdd / 2 else row["level"]
    return int(source > vdd / 2)


def summarize(rows, vdd):
    """Energy ratio (worst fine over worst coarse) and the decision of every slot."""
    if vdd <= 0:
        raise ValueError("supply must be positive")
    fine = [row["charge_c"] * vdd for row in rows if abs(row["diff_lsb"]) == FINE_LSB]
    coarse = [row["charge_c"] * vdd for row in rows if abs(row["diff_lsb"]) == COARSE_LSB]
    for name, diffs in (("fine", FINE_LSB), ("coarse", COARSE_LSB)):
        signs = {row["diff_lsb"] > 0 for row in rows if abs(row["diff_lsb"]) == diffs}
        if signs != {True, False}:
            raise ValueError(f"{name} cases need both signs")
    if min(fine + coarse) <= 0:
        raise ValueError("a comparison drew no charge from the supply")

    # Energy a lap from whole laps of each fine slot, and what the slot spent beyond
    # its limited laps. The larger of the two signs is kept for each.
    lap_energy = []
    fixed_energy = []
    for row in rows:
        if abs(row["diff_lsb"]) != FINE_LSB:
            continue
        if row["laps"] < 1 or row["lap_charge_c"] <= 0:
            raise ValueError(f"slot {int(row['slot'])}: no whole laps measured")
        per_lap = row["lap_charge_c"] * vdd / row["laps"]
        lap_energy.append(per_lap)
        fixed_energy.append(row["charge_c"] * vdd - LAP_LIMIT * per_lap)

    bits = [decide(row, vdd) for row in rows]
    expected = [int(row["diff_lsb"] > 0) for row in rows]
    return {
        "energy_ratio": min(fine) / max(coarse),
        "energy_fine_fj": min(fine) * 1e15,
        "energy_coarse_fj": max(coarse) * 1e15,
        "energy_lap_fj": max(lap_energy) * 1e15,
        "energy_fixed_fj": max(fixed_energy) * 1e15,
        "bits": bits,
        "bit_errors": sum(bit != want for bit, want in zip(bits, expected)),
    }


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "comparator_energy.csv"
    vdd = float(os.environ["SIGNOFF_VDD"]) if len(argv) < 3 else float(argv[2])
    rows = read_slots(path)
    result = summarize(rows, vdd)

    print(f"energy_ratio = {result['energy_ratio']:.4g}")
    print(f"energy_fine_fj = {result['energy_fine_fj']:.4g}")
    print(f"energy_coarse_fj = {result['energy_coarse_fj']:.4g}")
    print(f"energy_lap_fj = {result['energy_lap_fj']:.4g}")
    print(f"energy_fixed_fj = {result['energy_fixed_fj']:.4g}")
    for row, bit in zip(rows, result["bits"]):
        print(f"bit_slot{int(row['slot'])} = {bit}")
    print(f"bit_errors = {result['bit_errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
