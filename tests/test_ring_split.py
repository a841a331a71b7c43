import numpy as np
import pytest

import ring_split

CELL = """.subckt epc_cell in out vin foot vdd vss
XMP out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u    ; pull-up
XMN out in mid vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0315p pd=0.88u ps=0.57u
XMS mid vin foot vss sg13_lv_nmos w=0.76u l=0.87u ad=0.128p as=0.22p pd=1.03u ps=2.1u
.ends epc_cell"""


def test_class_sigma_follows_the_kit_law():
    sigma_vt, sigma_beta = ring_split.class_sigma("nmos", 0.15, 0.13)
    assert sigma_vt == pytest.approx(3.9e-3 / np.sqrt(0.15 * 0.13), rel=1e-9)
    assert sigma_vt == pytest.approx(27.9e-3, abs=0.1e-3)
    # the width delta alone gives 2.7% on a 0.15 um device
    assert sigma_beta > 0.004 / 0.15
    wide_vt, _ = ring_split.class_sigma("nmos", 0.6, 0.13)
    assert wide_vt == pytest.approx(sigma_vt / 2, rel=1e-9)
    pmos_vt, _ = ring_split.class_sigma("pmos", 0.15, 0.13)
    assert pmos_vt < sigma_vt


def test_device_size_and_resize():
    assert ring_split.device_size(CELL, "XMS") == ("nmos", 0.76, 0.87)
    assert ring_split.device_size(CELL, "XMP") == ("pmos", 0.6, 0.13)
    body = ring_split.resized(CELL, "XMN", 0.6, 0.13)
    assert ring_split.device_size(body, "XMN") == ("nmos", 0.6, 0.13)
    assert ring_split.device_size(body, "XMS") == ("nmos", 0.76, 0.87)
    with pytest.raises(ValueError):
        ring_split.device_size(CELL, "XMX")


def test_probe_puts_a_source_on_one_gate_only():
    body = ring_split.probed(CELL, "XMN", 0.005, 0.0)
    assert "Vprobe gate_probe in 0.005" in body
    assert "XMN out gate_probe mid vss" in body
    assert "XMP out in vdd vdd" in body
    wider = ring_split.probed(CELL, "XMS", 0.0, 0.02)
    assert ring_split.device_size(wider, "XMS")[1] == pytest.approx(0.7752)


def test_netlist_renames_the_probed_instance():
    ring = ".subckt epc_ring a b\nXc3 s2 s3 vinp foot vdd vss epc_cell\nXc4 s3 s4 vinm foot vdd vss epc_cell\n.ends"
    cells = {"epc_cell": CELL, "epc_ring": ring}
    text = ring_split.netlist(cells, ("switching", "epc_cell", "Xc3", "XMN", 16), 0.005)
    assert "Xc3 s2 s3 vinp foot vdd vss epc_cell_probe" in text
    assert "Xc4 s3 s4 vinm foot vdd vss epc_cell\n" in text
    assert ".subckt epc_cell_probe" in text


def write_taps(path, drift, lap=2e-9, laps=14, vdd=1.2):
    # tap_y rises a quarter lap after tap_x falls; the gap at tap_y grows by the drift and
    # the gap at tap_x shrinks by it
    time = np.arange(0, 6.2e-9 + laps * lap, 1e-12)
    tap_x = np.full(time.size, vdd)
    tap_y = np.full(time.size, vdd)
    for k in range(laps):
        fall = 6.5e-9 + k * lap
        tap_x[(time > fall) & (time < fall + 0.5 * lap - k * drift)] = 0
        tap_y[(time > fall + 0.25 * lap) & (time < fall + 0.75 * lap + k * drift)] = 0
    np.savetxt(path, np.column_stack([time, tap_x, tap_y]), header="time v(tap_x) v(tap_y)", comments="")


def test_drift_known_answer_and_sign(tmp_path):
    for drift in (2e-12, -3e-12):
        path = tmp_path / "taps.data"
        write_taps(path, drift)
        measured, laps, lap_time = ring_split.drift(path, 1.2)
        assert measured == pytest.approx(drift, rel=0.05)
        assert lap_time == pytest.approx(2e-9, rel=0.01)
        assert laps >= 10


def test_drift_fails_on_missing_or_short_record(tmp_path):
    with pytest.raises(OSError):
        ring_split.drift(tmp_path / "none.data", 1.2)
    path = tmp_path / "short.data"
    write_taps(path, 1e-12, laps=2)
    with pytest.raises(ValueError):
        ring_split.drift(path, 1.2)
