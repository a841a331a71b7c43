from pathlib import Path

import pytest

import gen_cdac

ROOT = Path(__file__).resolve().parents[1]


def test_checked_in_array_matches_generator():
    assert (ROOT / "analog/cdac.spice").read_text() == gen_cdac.netlist()


def test_compensation_units_come_out_of_bot1():
    units = gen_cdac.group_units()
    assert len(units) == 18
    assert units[1] + units[-1] == 128
    assert units[0] == 128 and units[16] == 1
    assert sum(units) == 511


def test_every_unit_is_its_own_instance():
    text = gen_cdac.netlist()
    assert text.count("cap_cmim") == 512
    assert " m=" not in text
    assert text.splitlines()[1].split()[-2:] == ["botc", "vss"]


@pytest.mark.parametrize("count", [0, 128, -3])
def test_impossible_group_is_refused(count):
    with pytest.raises(ValueError):
        gen_cdac.group_units(count)
