import os

import pytest

from sacram_tools.waves import Waves, WaveError, logic_level

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_interpolates_between_points():
    waves = Waves.read(case("q_two_reads.txt"))
    assert waves.at("q3", 46e-9) == pytest.approx(0.5)
    assert waves.at("q3", 200e-9) is None


def test_crossings_keep_direction():
    waves = Waves.read(case("q_two_reads.txt"))
    rising = waves.crossings("q3", 0.5, True)
    falling = waves.crossings("q3", 0.5, False)
    assert rising == pytest.approx([46e-9])
    assert falling == pytest.approx([89e-9])


def test_levels_between_rails_are_undecided():
    assert logic_level(0.95, 1.0) == 1
    assert logic_level(0.05, 1.0) == 0
    assert logic_level(0.5, 1.0) is None
    assert logic_level(None, 1.0) is None


def test_garbled_table_fails():
    with pytest.raises(WaveError):
        Waves.read(case("q_garbled.txt"))


def test_missing_table_fails():
    with pytest.raises(WaveError):
        Waves.read(case("no_such_file.txt"))


def test_missing_vector_fails():
    waves = Waves.read(case("q_two_reads.txt"))
    with pytest.raises(WaveError):
        waves.vector("q7")


def test_repeated_time_column_is_dropped(tmp_path):
    path = tmp_path / "all.txt"
    path.write_text(" time b time c\n 0 1 0 2\n 1e-9 3 1e-9 4\n")
    waves = Waves.read(str(path))
    assert waves.names == ["time", "b", "c"]
    assert waves.vector("c") == [2.0, 4.0]


def test_other_repeated_names_fail(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(" time b b\n 0 1 2\n 1e-9 3 4\n")
    with pytest.raises(WaveError):
        Waves.read(str(path))
