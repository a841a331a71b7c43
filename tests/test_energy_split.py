import shutil
from pathlib import Path

import numpy as np
import pytest

import energy_split

CASE = Path(__file__).resolve().parent / "cases" / "energy_split"
VDD = 1.2
DIFFS = [64, 0.5, -0.5, 450.56]
GROUPS = ["cells", "nand", "reset", "run", "runb", "hold", "armb", "arm_i", "foot", "taps", "wiring", "sampler"]
PULSE_C = 10e-15


def ring_lines(text):
    start = text.index(".subckt epc_ring")
    return text[start:text.index(".ends epc_ring", start)].splitlines()


def test_flatten_names_internal_nets_after_the_instance():
    cells = energy_split.subcircuits((CASE / "cells.spice").read_text())
    ports, elements = energy_split.flatten(cells)
    assert ports == ["vinp", "vinm", "arm", "start", "tap_x", "tap_y", "vdd", "vss"]
    nets = {name: nets for name, nets, _, _ in elements}
    assert nets["Xc1_MN"] == ["s1", "s0", "xc1_mid", "vss"]
    assert nets["Xnand1_MNS"] == ["xnand1_mid", "run", "vss", "vss"]
    assert nets["Xarmi_P0"] == ["arm_i", "armb", "vdd", "vdd"]
    assert nets["XMTy1p"] == ["ty", "s1", "vdd", "vdd"]     # continuation joined


def test_every_vdd_device_lands_in_its_group():
    text, used, counts = energy_split.split_ring((CASE / "cells.spice").read_text())
    assert counts == {"cells": 2, "nand": 2, "reset": 2, "run": 1, "runb": 1, "hold": 2, "armb": 1,
                      "arm_i": 1, "foot": 1, "taps": 2, "wiring": 2, "sampler": 0}
    assert used == GROUPS[:-1]
    lines = ring_lines(text)
    assert lines[0].endswith("vdd vss " + " ".join(f"vdd_{key}" for key in used))
    assert "Xc0_MP s0 y1 vdd_cells vdd_cells sg13_lv_pmos w=0.8u l=0.13u" in lines
    assert "Xnand1_MPS y1 run vdd_nand vdd_nand sg13_lv_pmos w=0.4u l=0.13u" in lines
    assert "XMDs0 s0 arm_i vdd_reset vdd_reset sg13_lv_pmos w=0.15u l=0.13u" in lines
    assert "XMHps hold start hmid vdd_hold sg13_lv_pmos w=0.3u l=0.13u" in lines
    assert "Cw2 vdd_wiring run 2f" in lines
    assert "Cw3 s0 s1 1f" in lines
    assert not any(" vdd " in f" {line} " for line in lines[1:])
    # the sampler keeps its own subcircuit
    assert ".subckt epc_sampler tap_x tap_y start phase level lap vdd vss" in text


def test_grouping_refuses_what_it_cannot_place():
    assert energy_split.device_group(["s3", "s2", "xc3_mid", "vss"]) is None
    assert energy_split.device_group(["s3", "s2", "vdd", "vdd"]) == "cells"
    assert energy_split.device_group(["s3", "run", "vdd", "vdd"]) == "reset"
    with pytest.raises(ValueError):
        energy_split.device_group(["lb", "tap_x", "vdd", "vdd"])
    with pytest.raises(ValueError):
        energy_split.device_group(["vdd", "vss", "vdd", "vdd"])
    with pytest.raises(ValueError):
        energy_split.device_group(["run", "arm", "hold", "vdd"])
    text = (CASE / "cells.spice").read_text().replace("Cw3 s0 s1 1f", "Rw3 s0 vdd 1k")
    with pytest.raises(ValueError):
        energy_split.split_ring(text)


def test_deck_puts_each_group_behind_its_own_ammeter(tmp_path):
    settings, groups, _ = energy_split.prepare(CASE, tmp_path)
    deck = (tmp_path / "run.sp").read_text().splitlines()
    assert groups == GROUPS
    assert "Xsampler tap_x tap_y start phase level lap grp_sampler 0 epc_sampler" in deck
    ring = next(line for line in deck if line.startswith("Xring"))
    assert ring.split()[9:-1] == [f"grp_{key}" for key in GROUPS[:-1]]
    for key in GROUPS:
        assert f"Vgrp_{key} vdd_ring grp_{key} 0" in deck
    assert any(line.startswith("wrdata energy_split.data i(Vcmp) i(Vgrp_cells)") for line in deck)
    assert deck.index("tran 100p 405n 0 5p") < deck.index("set wr_singlescale")
    assert settings["diffs"] == DIFFS
    assert settings["lap_rises"] == (4, 14)
    assert settings["vdd"] == VDD and settings["slot_ns"] == 93.75 and settings["window_ns"] == 62.4


def synthetic(path):
    """Constant group currents, a charge pulse on the cells at every lap, start high for 40 ns."""
    time = np.round(np.arange(0, 405.05e-9, 0.1e-9), 13)
    start = np.zeros_like(time)
    lap = np.zeros_like(time)
    pulses = np.zeros_like(time)
    for index, diff in enumerate(DIFFS):
        opening = 30e-9 + index * 93.75e-9
        start = np.maximum(start, np.interp(time, opening + np.array([1, 1.1, 40, 40.1]) * 1e-9,
                                            [0, VDD, VDD, 0], left=0, right=0))
        if abs(diff) < 1:
            for k in range(20):
                edge = opening + (5 + k) * 1e-9
                lap = np.maximum(lap, np.interp(time, edge + np.array([0, 0.1, 0.5, 0.6]) * 1e-9,
                                                [0, VDD, VDD, 0], left=0, right=0))
                middle = edge + 0.5e-9
                pulses += np.interp(time, middle + np.array([-0.2, 0, 0.2]) * 1e-9,
                                    [0, PULSE_C / 0.2e-9, 0], left=0, right=0)
    currents = {key: np.full_like(time, (index + 1) * 1e-6) for index, key in enumerate(GROUPS)}
    currents["cells"] = currents["cells"] + pulses
    bench = sum(currents.values())
    names = ["time", "i(Vcmp)", *(f"i(Vgrp_{key})" for key in GROUPS), "v(start)", "v(lap)"]
    table = np.column_stack([time, bench, *currents.values(), start, lap])
    np.savetxt(path, table, header=" ".join(names), comments="")


def expected(key, seconds, pulses=0):
    return (GROUPS.index(key) + 1) * 1e-6 * seconds + (pulses * PULSE_C if key == "cells" else 0)


def test_integration_known_answer(tmp_path):
    settings, groups, _ = energy_split.prepare(CASE, tmp_path)
    synthetic(tmp_path / "energy_split.data")
    slots = energy_split.split_charges(energy_split.read_data(tmp_path / "energy_split.data"), settings, groups)
    assert [slot["diff_lsb"] for slot in slots] == DIFFS
    for slot in slots:
        fine = abs(slot["diff_lsb"]) < 1
        for key in GROUPS:
            assert slot["charge"][key] == pytest.approx(expected(key, 93.75e-9, 20 * fine), rel=1e-6)
            assert slot["race"][key] == pytest.approx(expected(key, 40.05e-9, 20 * fine), rel=1e-6)
            assert slot["return"][key] == pytest.approx(expected(key, 53.7e-9), rel=1e-6)
        assert slot["start_fall_ns"] == pytest.approx(30 + slot["slot"] * 93.75 + 40.05)
        assert ("lap_charge" in slot) == fine
        if fine:
            assert slot["laps"] == 10
            for key in GROUPS:
                assert slot["lap_charge"][key] == pytest.approx(expected(key, 10e-9, 10), rel=1e-6)

    columns = energy_split.summary(slots, groups, VDD)
    # both fine slots draw the same, so either may be taken
    lap = next(value for name, value in columns.items() if name.startswith("a lap"))
    assert lap["cells"] == pytest.approx(expected("cells", 1e-9, 1) * VDD * 1e15, rel=1e-6)
    fixed = next(value for name, value in columns.items() if name.startswith("F "))
    assert fixed["foot"] == pytest.approx(expected("foot", 93.75e-9 - 24e-9) * VDD * 1e15, rel=1e-6)
    assert fixed["cells"] == pytest.approx(expected("cells", 93.75e-9 - 24e-9, 20 - 24) * VDD * 1e15, rel=1e-6)
    after = next(value for name, value in columns.items() if name.startswith("F after"))
    assert after["nand"] == pytest.approx(expected("nand", 53.7e-9) * VDD * 1e15, rel=1e-6)
    assert sum(columns["64 LSB (slot 0)"][key] for key in groups) == pytest.approx(
        columns["64 LSB (slot 0)"]["bench"], rel=1e-9)


def write_bench(path, slots, groups, scale=1.0):
    lines = ["slot,diff_lsb,charge_c,level,phase,halt,laps,lap_charge_c"]
    for slot in slots:
        charge = sum(slot["charge"][key] for key in groups) * scale
        laps = slot.get("laps", 0)
        lap_charge = sum(slot["lap_charge"][key] for key in groups) if laps else 0
        lines.append(f"{slot['slot']},{slot['diff_lsb']},{charge},0,0,0,{laps},{lap_charge}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("scale, code", [(1.0, 0), (1.004, 0), (1.01, 1)])
def test_sum_check_sets_the_exit_code(tmp_path, capsys, scale, code):
    work = tmp_path / "work"
    settings, groups, _ = energy_split.prepare(CASE, work)
    synthetic(work / "energy_split.data")
    slots = energy_split.split_charges(energy_split.read_data(work / "energy_split.data"), settings, groups)
    write_bench(work / "comparator_energy.csv", slots, groups, scale)
    assert energy_split.main([str(CASE), "--out", str(work), "--reuse"]) == code
    printed = capsys.readouterr().out
    assert "| cell pull-ups |" in printed and "| Vcmp |" in printed
    assert ("NOT met" in printed) == bool(code)
    assert "not checked" in printed


def test_original_bench_run_is_checked_too(tmp_path, capsys):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    work = tmp_path / "work"
    settings, groups, _ = energy_split.prepare(run, work)
    synthetic(work / "energy_split.data")
    slots = energy_split.split_charges(energy_split.read_data(work / "energy_split.data"), settings, groups)
    write_bench(work / "comparator_energy.csv", slots, groups)
    write_bench(run / "comparator_energy.csv", slots, groups, 0.98)
    assert energy_split.main([str(run), "--out", str(work), "--reuse"]) == 1
    assert "bench run slot 0 slot" in capsys.readouterr().out
