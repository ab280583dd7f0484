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


def test_sweep_from_table():
    table = failure.load_table(os.path.join(CASES, "model_margins.csv"))
    rows = failure.sweep(table, [0.6, 1.0])
    low, high = rows
    # hold at 0.6 V: 100 mV over 20 mV is 5 sigma; write at 0.6 V: 50 mV over 30 mV
    assert low["hold_snm_p"] == pytest.approx(2.8665e-7, rel=1e-3)
    assert low["write_margin_mv"] == pytest.approx(50.0)
    assert low["cell_p"] > low["write_margin_p"] > high["write_margin_p"]
    assert high["array_p"] < low["array_p"]


def test_garbled_or_missing_table_fails():
    with pytest.raises(failure.TableError):
        failure.load_table(os.path.join(CASES, "model_margins_garbled.csv"))
    with pytest.raises(failure.TableError):
        failure.load_table(os.path.join(CASES, "no_such_table.csv"))
    assert failure.main([os.path.join(CASES, "model_margins_garbled.csv")]) == 2
