import os

import pytest

from model import failure

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_tail_matches_the_normal_table():
    # P(Z > 3) = 1.3499e-3, P(Z > 1) = 0.158655
    assert failure.tail_probability(30.0, 10.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert failure.tail_probability(10.0, 10.0) == pytest.approx(0.158655, rel=1e-4)
    assert failure.tail_probability(0.0, 10.0) == pytest.approx(0.5)
    assert failure.tail_probability(-10.0, 10.0) == pytest.approx(1 - 0.158655, rel=1e-4)


def test_tail_refuses_zero_sigma():
    with pytest.raises(ValueError):
        failure.tail_probability(10.0, 0.0)


def test_array_of_256_bits():
    assert failure.array_probability(1e-3) == pytest.approx(1 - (1 - 1e-3) ** 256)
    assert failure.array_probability(1e-12) == pytest.approx(2.56e-10, rel=1e-6)
    assert failure.array_probability(1.0) == 1.0


def test_interpolation_and_extension():
    points = [(0.6, 100.0), (1.0, 200.0)]
    assert failure.interpolate(points, 0.8) == pytest.approx(150.0)
    assert failure.interpolate(points, 1.2) == pytest.approx(250.0)
    assert failure.interpolate(points, 0.5) == pytest.approx(75.0)
    assert failure.interpolate([(0.7, 160.0)], 1.1) == 160.0


def test_read_failure_is_the_offset_beating_the_split():
    # split 60 mV against an offset of 10 mV mean and 10 mV sigma: 5 sigma
    assert failure.read_probability(60.0, 10.0, 10.0) == pytest.approx(2.8665e-7, rel=1e-3)
    # the sign of the mean does not help
    assert failure.read_probability(60.0, -10.0, 10.0) == pytest.approx(2.8665e-7, rel=1e-3)
    # 40 mV against 10 mV sigma, no mean: 4 sigma
    assert failure.read_probability(40.0, 0.0, 10.0) == pytest.approx(3.1671e-5, rel=1e-3)
    assert failure.read_probability(10.0, 10.0, 10.0) == pytest.approx(0.5)


def test_sweep_from_table():
    table = failure.load_table(os.path.join(CASES, "model_margins.csv"))
    rows = failure.sweep(table, [0.6, 0.8, 1.0])
    low, middle, high = rows
    # hold at 0.6 V: 100 mV over 20 mV is 5 sigma; write at 0.6 V: 50 mV over 30 mV
    assert low["hold_p"] == pytest.approx(2.8665e-7, rel=1e-3)
    assert low["write_margin_mv"] == pytest.approx(50.0)
    # read at 0.8 V: (60 - 10) / 10 is 5 sigma; at 1.0 V, 9 sigma; at 0.6 V the split is 20 mV
    assert middle["read_p"] == pytest.approx(2.8665e-7, rel=1e-3)
    assert high["read_p"] == pytest.approx(1.1286e-19, rel=1e-3)
    assert low["read_split_mv"] == pytest.approx(20.0)
    assert low["read_p"] == pytest.approx(0.158655, rel=1e-4)
    # the cell fails if any of the three fails
    hold, write, read = middle["hold_p"], middle["write_p"], middle["read_p"]
    assert middle["cell_p"] == pytest.approx(1 - (1 - hold) * (1 - write) * (1 - read), rel=1e-9)
    assert middle["cell_p"] > read
    assert high["array_p"] < middle["array_p"] < low["array_p"]


def test_garbled_or_missing_table_fails():
    for name in ("model_margins_garbled.csv", "model_margins_no_read.csv", "model_margins_read_sigma.csv",
                 "no_such_table.csv"):
        with pytest.raises(failure.TableError):
            failure.load_table(os.path.join(CASES, name))
    assert failure.main([os.path.join(CASES, "model_margins_garbled.csv")]) == 2


def test_table_with_old_columns_fails(tmp_path):
    old = tmp_path / "old.csv"
    old.write_text("margin,supply_v,mean_mv,sigma_mv\nhold_snm,0.7,158,3.4\n")
    with pytest.raises(failure.TableError):
        failure.load_table(str(old))
