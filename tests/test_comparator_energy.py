import pytest

from comparator_energy import read_slots, summarize

VDD = 1.2
HEADER = "slot,diff_lsb,charge_c,level,phase,halt,laps,lap_charge_c\n"


def write(tmp_path, rows):
    path = tmp_path / "slots.csv"
    path.write_text(HEADER + "".join(",".join(str(x) for x in row) + "\n" for row in rows))
    return path


def good_rows():
    # coarse charges differ by order; fine cases halted and read from phase
    return [
        (0, 64, 4.0e-13, 1.2, 0, 0, 0, 0),
        (1, -64, 5.0e-13, 0, 1.2, 0, 0, 0),
        (2, 0.5, 6.0e-12, 0, 1.2, 1.2, 10, 2.4e-12),
        (3, -0.5, 5.5e-12, 1.2, 0, 1.2, 10, 2.0e-12),
        (4, 450, 2.0e-13, 1.2, 0, 0, 0, 0),
    ]


def test_known_ratio_takes_worst_of_each(tmp_path):
    result = summarize(read_slots(write(tmp_path, good_rows())), VDD)
    assert result["energy_ratio"] == pytest.approx(5.5e-12 / 5.0e-13)
    assert result["energy_coarse_fj"] == pytest.approx(5.0e-13 * VDD * 1e15)
    assert result["bits"] == [1, 0, 1, 0, 1]
    assert result["bit_errors"] == 0


def test_worst_found_in_either_order(tmp_path):
    rows = good_rows()
    rows[0], rows[1] = (0, 64, 5.0e-13, 1.2, 0, 0, 0, 0), (1, -64, 4.0e-13, 0, 1.2, 0, 0, 0)
    rows[2], rows[3] = (2, 0.5, 5.5e-12, 0, 1.2, 1.2, 10, 2.0e-12), (3, -0.5, 6.0e-12, 1.2, 0, 1.2, 10, 2.4e-12)
    result = summarize(read_slots(write(tmp_path, rows)), VDD)
    assert result["energy_ratio"] == pytest.approx(5.5e-12 / 5.0e-13)


def test_swapped_sign_counts_as_error(tmp_path):
    rows = good_rows()
    rows[2] = (2, 0.5, 6.0e-12, 1.2, 0, 1.2, 10, 2.4e-12)    # halted, phase low for a positive input
    rows[4] = (4, 450, 2.0e-13, 0, 1.2, 0, 0, 0)             # collapsed low for a positive input
    assert summarize(read_slots(write(tmp_path, rows)), VDD)["bit_errors"] == 2


def test_missing_sign_fails(tmp_path):
    rows = [row for row in good_rows() if row[1] != -64]
    rows = [(k,) + row[1:] for k, row in enumerate(rows)]
    with pytest.raises(ValueError):
        summarize(read_slots(write(tmp_path, rows)), VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "slots.csv"
    path.write_text("slot,charge\n0,1e-13\n")
    with pytest.raises(ValueError):
        read_slots(path)
    path.write_text(HEADER + "0,64,abc,1.2,0,0,0,0\n")
    with pytest.raises(ValueError):
        read_slots(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_slots(tmp_path / "absent.csv")


def test_lap_and_fixed_energy(tmp_path):
    # 2.4 pC over 10 laps is 288 fJ a lap; the other sign leaves the larger fixed part
    result = summarize(read_slots(write(tmp_path, good_rows())), VDD)
    assert result["energy_lap_fj"] == pytest.approx(288.0)
    assert result["energy_fixed_fj"] == pytest.approx((5.5e-12 - 24 * 2.0e-13) * VDD * 1e15)


def test_lap_energy_worst_in_either_order(tmp_path):
    rows = good_rows()
    rows[2] = (2, 0.5, 5.5e-12, 0, 1.2, 1.2, 10, 2.0e-12)
    rows[3] = (3, -0.5, 6.0e-12, 1.2, 0, 1.2, 10, 2.4e-12)
    result = summarize(read_slots(write(tmp_path, rows)), VDD)
    assert result["energy_lap_fj"] == pytest.approx(2.4e-13 * VDD * 1e15)
    assert result["energy_fixed_fj"] == pytest.approx((5.5e-12 - 24 * 2.0e-13) * VDD * 1e15)


def test_fine_slot_without_laps_fails(tmp_path):
    rows = good_rows()
    rows[3] = (3, -0.5, 5.5e-12, 1.2, 0, 1.2, 0, 0)
    with pytest.raises(ValueError):
        summarize(read_slots(write(tmp_path, rows)), VDD)
