from pathlib import Path

import pytest

import ring_wiring

CASE = Path(__file__).parent / "cases" / "ring_wiring_small.spice"


def test_coupling_counts_on_both_nets():
    total, pairs = ring_wiring.wiring(CASE)
    assert total["run"] == pytest.approx(3.75)
    assert total["arm_i"] == pytest.approx(1.5)
    assert total["s0"] == pytest.approx(0.525)
    assert total["s1"] == pytest.approx(0.025)
    assert total["hold"] == pytest.approx(0.3)
    assert pairs[("arm_i", "run")] == pytest.approx(1.5)


def test_units_and_devices():
    assert ring_wiring.farads("2.5e-17") == pytest.approx(2.5e-17)
    assert ring_wiring.farads("0.5f") == pytest.approx(0.5e-15)
    assert ring_wiring.farads("300a") == pytest.approx(3e-16)
    total, _ = ring_wiring.wiring(CASE)
    assert "X0" not in total
    with pytest.raises(ValueError):
        ring_wiring.farads("1x")
