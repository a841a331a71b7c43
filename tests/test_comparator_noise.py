import numpy as np
import pytest

from comparator_noise import printed, read_spectrum, run_deck

HEADER = " frequency         inoise_spectrum   onoise_spectrum\n"


def write_spectrum(path, frequency, referred, output):
    rows = "".join(f" {f:.6e} {i:.6e} {o:.6e}\n" for f, i, o in zip(frequency, referred, output))
    path.write_text(HEADER + rows)
    return path


def test_spectrum_referred_by_static_transconductance(tmp_path):
    # 100 uS up to 1 GHz, then the gate capacitance doubles the gain
    frequency = np.geomspace(1e3, 1e12, 181)
    gain = np.where(frequency < 1e9, 100e-6, 200e-6)
    output = np.full_like(frequency, 1e-12)
    path = write_spectrum(tmp_path / "noise.data", frequency, output / gain, output)
    read_frequency, density, transconductance = read_spectrum(path)
    assert transconductance == pytest.approx(100e-6, rel=1e-5)
    assert read_frequency == pytest.approx(frequency)
    assert density == pytest.approx(np.full_like(frequency, 1e-16), rel=1e-5)


def test_garbled_spectrum_fails(tmp_path):
    frequency = np.geomspace(1e3, 1e12, 181)
    path = write_spectrum(tmp_path / "noise.data", frequency, np.full(181, 1e-8), np.full(181, -1e-12))
    with pytest.raises(ValueError):
        read_spectrum(path)
    path.write_text(" frequency onoise_spectrum\n1 1\n2 1\n")
    with pytest.raises(ValueError):
        read_spectrum(path)
    with pytest.raises(OSError):
        read_spectrum(tmp_path / "absent.data")


def test_missing_figure_fails():
    assert printed("lap_time = 1.56e-09\n", "lap_time") == pytest.approx(1.56e-9)
    with pytest.raises(RuntimeError):
        printed("lap_time = 1.56e-09\n", "fall_time")


def test_failed_simulation_raises(tmp_path):
    deck = "broken deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        run_deck(tmp_path, "broken", deck)


LIBRARY = """* kit
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
"""


def test_kit_cells_adds_only_the_missing_cell():
    from comparator_noise import kit_cells

    text = kit_cells(LIBRARY, ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n", ("sg13g2_buf_1", "sg13g2_inv_1"))
    assert ".subckt sg13g2_buf_1" in text and "sg13g2_inv_1" not in text
    assert kit_cells(LIBRARY, ".SUBCKT sg13g2_buf_1 X A VDD VSS\n.ends\n", ("sg13g2_buf_1",)).strip() == ""


def test_kit_cells_fails_on_a_missing_cell():
    from comparator_noise import kit_cells

    with pytest.raises(ValueError):
        kit_cells(LIBRARY, "", ("sg13g2_nand9_1",))


SCHEMATIC_RING = """.subckt epc_ring vinp vinm arm start tap_x tap_y vdd vss
Xnand1 s15 run y1 vdd vss epc_nand
Xc0 y1 s0 vinm foot vdd vss epc_cell
Xc1 s0 s1 vinp foot vdd vss epc_cell
.ends epc_ring
"""

EXTRACTED_RING = """.subckt epc_ring vinp vinm arm start tap_x tap_y vdd vss
X28 s1 s0 xc1_mid vss sg13_lv_nmos w=0.15u l=0.13u
X64 xc1_mid vinp foot vss sg13_lv_nmos w=0.76u l=0.87u
X65 s0 y1 xc0_mid vss sg13_lv_nmos w=0.15u l=0.13u
Cw1 s1 vss 1e-16
.ends
"""


def test_ring_cell_names_follow_the_netlist():
    from comparator_noise import ring_cell

    schematic = ring_cell(SCHEMATIC_RING)
    assert schematic["source"] == "schematic" and schematic["cell_mid"] == "xc1.mid"
    extracted = ring_cell(EXTRACTED_RING)
    assert extracted["source"] == "extracted" and extracted["cell_mid"] == "xc1_mid"
    for cell in (schematic, extracted):
        assert (cell["cell_in"], cell["cell_out"], cell["vin"]) == ("s0", "s1", "vinp")
    assert ring_cell(EXTRACTED_RING, 0)["vin"] == "vinm"


def test_ring_cell_fails_without_the_ring_or_the_cell():
    from comparator_noise import ring_cell

    with pytest.raises(ValueError):
        ring_cell(".subckt epc_cell in out vin foot vdd vss\n.ends\n")
    with pytest.raises(ValueError):
        ring_cell(EXTRACTED_RING.replace("xc1_mid", "xc9_mid"))
    with pytest.raises(ValueError):
        ring_cell(SCHEMATIC_RING.replace("foot", "tail"))
