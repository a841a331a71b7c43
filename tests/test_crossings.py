import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import crossings

ROOT = Path(__file__).resolve().parents[1]
SWITCH = crossings.BLOCKS["switch"]
RING = crossings.BLOCKS["ring"]
HOT = crossings.CROSSINGS[2]
PASSIVE = crossings.CROSSINGS[3]


def result(block, figures, failure=""):
    return crossings.Result(block, HOT, crossings.command(block, HOT), figures=figures, failure=failure)


def write_run(folder, bench, run_log, post_log=None):
    run = folder / "spec" / bench / "fast_hot"
    run.mkdir(parents=True)
    (run / "run.log").write_text(run_log)
    if post_log is not None:
        (run / "post.log").write_text(post_log)


def test_figures_from_deck_and_post_logs(tmp_path):
    write_run(tmp_path, "comparator_energy", "lap_first           =  3.1e-07\nlap_time_ns = 1.37\n",
              "energy_ratio = 7.98\nbit_errors = 0\nnote: 3 slots\n")
    figures = crossings.collect(tmp_path, "comparator_energy")
    assert figures["lap_time_ns"] == [1.37]
    assert figures["energy_ratio"] == [7.98]
    assert figures["lap_first"] == [3.1e-07]
    assert figures["bit_errors"] == [0.0]


def test_netlists_name_the_extracted_cells(tmp_path):
    (tmp_path / "netlists").mkdir()
    with pytest.raises(ValueError):
        crossings.netlist_note(tmp_path)
    (tmp_path / "netlists" / "cdac.schematic.spice").write_text("")
    assert crossings.netlist_note(tmp_path) == "every cell from its schematic"
    (tmp_path / "netlists" / "epc_ring.spice").write_text("")
    assert crossings.netlist_note(tmp_path) == "extracted epc_ring, the rest from the schematic"


def test_run_picked_by_name_beside_an_at_row(tmp_path):
    write_run(tmp_path, "switch", "max_device_v = 1.62\n")
    other = tmp_path / "spec" / "switch" / "fast_hot_vdd_1.08"
    other.mkdir()
    (other / "run.log").write_text("max_device_v = 1.28\n")
    with pytest.raises(ValueError):
        crossings.collect(tmp_path, "switch")
    assert crossings.collect(tmp_path, "switch", "fast_hot")["max_device_v"] == [1.62]
    assert crossings.collect(tmp_path, "switch", "fast_hot_vdd_1.08")["max_device_v"] == [1.28]
    with pytest.raises(ValueError):
        crossings.collect(tmp_path, "switch", "slow_cold")


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(ValueError):
        crossings.collect(tmp_path, "switch")


def test_budget_edges_and_sign():
    droop = SWITCH.budgets[1]
    assert droop.holds(0.235)
    assert not droop.holds(0.47)
    span = crossings.BLOCKS["array"].budgets[0]
    assert span.holds(0.58)
    assert not span.holds(-0.58)
    assert not span.holds(1.16)
    assert not span.holds(float("nan"))


def test_every_value_must_hold_in_either_order():
    for values in ([0.1, 0.3], [0.3, 0.1]):
        assert result(SWITCH, {"max_device_v": [1.6], "droop_lsb": values}).misses() == [SWITCH.budgets[1]]
    assert result(SWITCH, {"max_device_v": [1.6], "droop_lsb": [0.1, 0.2]}).passed()


def test_missing_or_garbled_figure_is_a_miss():
    assert not result(SWITCH, {"max_device_v": [1.6]}).passed()
    garbled = crossings.read_figures("droop_lsb = 0.1x\nmax_device_v = 1.6\n")
    assert "droop_lsb" not in garbled
    assert not result(SWITCH, garbled).passed()


def test_failed_run_never_passes():
    assert not result(SWITCH, {"max_device_v": [1.6], "droop_lsb": [0.1]}, failure="signoff sim exited 1").passed()


def test_ring_lap_window():
    lap = RING.budgets[1]
    assert lap.holds(1.37) and not lap.holds(0.6) and not lap.holds(2.5)
    figures = {"energy_ratio": [7.98], "lap_time_ns": [1.37], "bit_errors": [0.0]}
    assert result(RING, figures).misses() == [RING.budgets[0]]


def test_commands():
    assert crossings.command(SWITCH, HOT) == [
        "signoff", "sim", "signoff/adc.toml", "switch", "--corner", "fast_hot", "--at", "vdd=1.08",
        "--out", "build/crossings/switch/ff_hot_1v08", "-j", "1"]
    words = crossings.command(SWITCH, PASSIVE)
    assert words[2] == crossings.PASSIVES_CONFIG and words[5] == "slow_cold_bcs" and "--at" not in words


def test_passive_config_swaps_passives_only():
    config = tomllib.loads((ROOT / crossings.CONFIG).read_text())
    limits = tomllib.loads((ROOT / crossings.LIMITS).read_text())
    passive = [crossing for crossing in crossings.CROSSINGS if crossing.passives]
    written = tomllib.loads(crossings.passives_config(config, limits, passive, ["switch"]))
    corners = {corner["name"]: corner for corner in written["corner"]}
    assert corners["slow_cold_bcs"]["process"] == "ss" and corners["slow_cold_bcs"]["cap"] == "bcs"
    assert corners["slow_cold_bcs"]["vdd"] == 1.08 and corners["slow_cold_bcs"]["temp"] == -40
    assert corners["fast_hot_wcs"]["process"] == "ff" and corners["fast_hot_wcs"]["res"] == "wcs"
    assert [bench["name"] for bench in written["bench"]] == ["switch"]
    assert "include" not in written and "spec" not in written
    assert written.get("cell", []) == config.get("cell", [])
    with pytest.raises(ValueError):
        crossings.passives_config(config, limits, passive, ["no_such_bench"])


def test_one_block_keeps_the_other_sections():
    old = crossings.document({
        "Sampling switch": "## Sampling switch\n\nswitch figures\n",
        "Comparator ring": "## Comparator ring\n\nold ring figures\n",
    }, "")
    new = crossings.document({"Comparator ring": "## Comparator ring\n\nnew ring figures\n"}, old)
    assert new.splitlines()[0] == crossings.HEADER
    assert "switch figures" in new and "new ring figures" in new and "old ring figures" not in new
    assert "## Capacitor array\n\nNot run yet." in new


def test_failure_is_recorded():
    text = crossings.section(SWITCH, [result(SWITCH, {}, failure="signoff sim exited 2: error")], "commit 0")
    assert "failed to run (signoff sim exited 2: error)" in text
    assert "signoff sim signoff/adc.toml switch --corner fast_hot --at vdd=1.08" in text


def test_unknown_block_is_refused():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "crossings.py"), "--blocks", "rings"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "unknown blocks" in done.stderr


def test_explanation_picks_the_missed_row():
    output = ("switch slow_cold: droop_lsb=0.0002\nrow droop, met on the schematic: 0.0002 LSB\n"
              "row device_voltage, missed on the schematic: 1.748 V (at most 1.65)\nNot a sign-off. Schematic of x\n")
    assert crossings.explanation(output).startswith("row device_voltage, missed")
    assert crossings.explanation("") == "no output"


def test_exit_with_every_figure_is_judged():
    judged = result(SWITCH, {"max_device_v": [1.748], "droop_lsb": [0.0002]})
    judged.exit = "signoff sim exited 1: row device_voltage, missed"
    text = crossings.section(SWITCH, [judged], "commit 0")
    assert "missed: device voltage (V) (signoff sim exited 1" in text and "**1.748** (missed)" in text
