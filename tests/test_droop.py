import pytest

from sacram_tools import droop
from sacram_tools.waves import Waves, WaveError

TIMES = [0, 10e-9, 11e-9, 12e-9, 15e-9, 16e-9, 30e-9]
WORDLINE = [0, 0, 1.2, 1.2, 1.2, 0, 0]


def table(tmp_path, dips, written_end=0.0, wordline=WORDLINE, times=TIMES):
    """Every half-selected q at 1.2 V, dipping by dips[column] at 12 ns."""
    names = ["time", "v(wwl0)"] + [f"v(xcell_{c}.q)" for c in range(16)]
    rows = []
    for index, time in enumerate(times):
        row = [time, wordline[index]]
        for column in range(16):
            if column in droop.WRITTEN:
                row.append(1.2 if time < 12e-9 else written_end)
            else:
                row.append(1.2 - (dips.get(column, 0.0) if time == 12e-9 else 0.0))
        rows.append(" ".join(str(v) for v in row))
    path = tmp_path / "cells.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return Waves.read(str(path))


def test_largest_dip_wins_in_either_order(tmp_path):
    assert droop.half_select_droop(table(tmp_path, {1: 0.030, 14: 0.045})) == pytest.approx(0.045)
    assert droop.half_select_droop(table(tmp_path, {1: 0.045, 14: 0.030})) == pytest.approx(0.045)


def test_written_cells_do_not_count(tmp_path):
    assert droop.half_select_droop(table(tmp_path, {2: 0.010})) == pytest.approx(0.010)


def test_unwritten_word_fails(tmp_path):
    with pytest.raises(WaveError):
        droop.half_select_droop(table(tmp_path, {2: 0.01}, written_end=1.2))


def test_missing_wordline_pulse_fails(tmp_path):
    with pytest.raises(WaveError):
        droop.half_select_droop(table(tmp_path, {}, wordline=[0] * len(TIMES)))


def test_run_ending_inside_the_window_fails(tmp_path):
    # The wordline falls through 10% at 15.9 ns, so the window closes at 17.9 ns
    with pytest.raises(WaveError):
        droop.half_select_droop(table(tmp_path, {5: 0.02}, times=TIMES[:-1] + [17.8e-9]))
    assert droop.half_select_droop(table(tmp_path, {5: 0.02}, times=TIMES[:-1] + [18e-9])) == pytest.approx(0.02)
