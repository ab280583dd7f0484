import json
import os

import pytest

from sacram_tools import access, flips, readback, wake
from sacram_tools.waves import Waves, WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def expectations(reads):
    return {"bits": 4, "reads": reads}


def test_correct_reads_give_no_errors():
    waves = Waves.read(case("q_two_reads.txt"))
    errors, total = readback.count_errors(waves, readback.load_expectations(case("q_two_reads.json")), 1.0)
    assert (errors, total) == (0, 8)


def test_every_wrong_bit_counts():
    waves = Waves.read(case("q_two_reads.txt"))
    data = expectations([{"edge_ns": 40, "strobe_ns": 79, "expect": 0b0101},
                         {"edge_ns": 80, "strobe_ns": 119, "expect": 0b0111}])
    assert readback.count_errors(waves, data, 1.0) == (5, 8)


def test_bit_order_matters():
    waves = Waves.read(case("q_two_reads.txt"))
    data = expectations([{"edge_ns": 40, "strobe_ns": 79, "expect": 0b0101}])
    assert readback.count_errors(waves, data, 1.0)[0] == 4


def test_read_never_simulated_counts_as_error():
    waves = Waves.read(case("q_two_reads.txt"))
    data = expectations([{"edge_ns": 400, "strobe_ns": 439, "expect": 0}])
    assert readback.count_errors(waves, data, 1.0) == (4, 4)


def test_level_between_rails_counts_as_error():
    waves = Waves.read(case("q_two_reads.txt"))
    data = expectations([{"edge_ns": 40, "strobe_ns": 46, "expect": 0b1010}])
    assert readback.count_errors(waves, data, 1.0)[0] == 2


def test_expectations_without_reads_fail(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text(json.dumps({"bits": 4}))
    with pytest.raises(WaveError):
        readback.load_expectations(str(path))


def test_main_fails_on_missing_waves(capsys):
    code = readback.main([case("q_two_reads.json"), "--waves", case("nothing.txt"), "--vdd", "1.0"])
    assert code != 0
    assert "errors =" not in capsys.readouterr().out


def test_access_is_the_slowest_changing_bit():
    # second read: clock crosses 50% at 80.05 ns; q3 falls through 10% at 89.8 ns, q2 rises through 90% at 89.8 ns
    waves = Waves.read(case("q_two_reads.txt"))
    data = readback.load_expectations(case("q_two_reads.json"))
    delays = access.access_times(waves, data, 1.0)
    assert len(delays) == 4
    assert max(delays) == pytest.approx(89.8 - 80.05, abs=1e-3)


def test_access_uses_the_rising_clock_edge():
    waves = Waves.read(case("q_two_reads.txt"))
    assert access.clock_edge(waves, 80.0, 1.0) == pytest.approx(80.05e-9)


def test_access_fails_when_a_bit_never_settles():
    waves = Waves.read(case("q_two_reads.txt"))
    data = expectations([{"edge_ns": 40, "strobe_ns": 79, "expect": 0b1010},
                         {"edge_ns": 80, "strobe_ns": 85, "expect": 0b0101}])
    with pytest.raises(WaveError):
        access.access_times(waves, data, 1.0)


def test_access_prints_nothing_when_a_bit_is_wrong(capsys):
    code = access.main([case("q_two_reads.json"), "--waves", case("q_two_reads.txt"), "--vdd", "2.0"])
    output = capsys.readouterr().out
    assert code == 0
    assert "access_ns" not in output


def test_wake_time_from_pd_release(tmp_path):
    table = tmp_path / "wake.txt"
    table.write_text(
        " time v(pd) v(q3) v(q2) v(q1) v(q0)\n"
        " 0 1 1 0 0 1\n"
        " 10e-9 1 1 0 0 1\n"
        " 10.2e-9 0 1 0 0 1\n"
        " 150e-9 0 1 0 0 1\n"
        " 151e-9 0 0 1 1 0.5\n"
        " 152e-9 0 0 1 1 0\n"
        " 200e-9 0 0 1 1 0\n")
    waves = Waves.read(str(table))
    reads = [{"edge_ns": 40.0, "strobe_ns": 79.0}, {"edge_ns": 160.0, "strobe_ns": 199.0}]
    assert wake.wake_time(waves, reads, 0b0110, 4, 1.0) == pytest.approx(152 - 10.1, abs=1e-6)


def test_wake_fails_without_complement_before(tmp_path):
    table = tmp_path / "wake.txt"
    table.write_text(" time v(pd) v(q3) v(q2) v(q1) v(q0)\n 0 1 0 1 1 0\n 1e-8 0 0 1 1 0\n 2e-8 0 0 1 1 0\n")
    with pytest.raises(WaveError):
        wake.wake_time(Waves.read(str(table)), [{"edge_ns": 15.0, "strobe_ns": 19.0}], 0b0110, 4, 1.0)


def test_flipped_cells_counts_wrong_and_undecided():
    waves = Waves.read(case("cells_end.txt"))
    cells = [{"q": "x.c0.q", "qb": "x.c0.qb", "expect": 1},
             {"q": "x.c1.q", "qb": "x.c1.qb", "expect": 1},
             {"q": "x.c2.q", "qb": "x.c2.qb", "expect": 1}]
    assert flips.flipped_cells(waves, cells) == 2
    cells[1]["expect"] = 0
    assert flips.flipped_cells(waves, cells) == 1


# q transitions: q0 changes once in read 1, q1 pulses in read 1 though it holds 0,
# q2 rises, falls and rises in read 2, q3 falls once in read 3

def extra_case():
    return Waves.read(case("q_extra.txt")), readback.load_expectations(case("q_extra.json"))


def test_extra_transitions_known_answer():
    waves, data = extra_case()
    assert readback.extra_transitions(waves, data, 1.0) == 4


def test_glitch_on_unchanged_bit_counts_both_edges():
    waves, data = extra_case()
    data["reads"] = data["reads"][:1]
    data["reads"][0]["expect"] = 0b1001
    assert readback.extra_transitions(waves, data, 1.0) == 2


def test_changing_bit_gets_one_transition():
    waves, data = extra_case()
    data["reads"] = data["reads"][2:]
    assert readback.extra_transitions(waves, data, 1.0) == 0


def test_first_read_takes_q_at_its_edge_as_previous():
    # q3 is 1 at the first edge, so holding it in read 1 needs no transition
    waves, data = extra_case()
    data["reads"] = data["reads"][:1]
    assert readback.extra_transitions(waves, data, 1.0) == 2


def test_extra_fails_when_the_table_ends_early():
    waves, data = extra_case()
    data["reads"][-1]["strobe_ns"] = 45.0
    with pytest.raises(WaveError):
        readback.extra_transitions(waves, data, 1.0)


def test_readback_prints_q_extra(capsys):
    code = readback.main([case("q_extra.json"), "--waves", case("q_extra.txt"), "--vdd", "1.0"])
    output = capsys.readouterr().out
    assert code == 0
    assert "errors = 0" in output
    assert "q_extra = 4" in output


def test_access_prints_q_extra(capsys):
    code = access.main([case("q_extra.json"), "--waves", case("q_extra.txt"), "--vdd", "1.0"])
    output = capsys.readouterr().out
    assert code == 0
    assert "q_extra = 4" in output
    assert "access_ns = 4.13" in output


def test_garbled_table_prints_no_figure(capsys):
    for main in (readback.main, access.main):
        code = main([case("q_extra.json"), "--waves", case("q_garbled.txt"), "--vdd", "1.0"])
        captured = capsys.readouterr()
        assert code == 2
        assert "=" not in captured.out
        assert "q_garbled.txt" in captured.err


def test_missing_table_prints_no_figure(capsys):
    for main in (readback.main, access.main):
        code = main([case("q_extra.json"), "--waves", case("nothing.txt"), "--vdd", "1.0"])
        captured = capsys.readouterr()
        assert code == 2
        assert captured.out == ""


def test_wake_time_ends_at_the_last_read(tmp_path):
    # q leaves the word after the last strobe, where the run goes on with other cycles
    table = tmp_path / "wake.txt"
    table.write_text(
        " time v(pd) v(q3) v(q2) v(q1) v(q0)\n"
        " 0 1 1 0 0 1\n"
        " 10e-9 1 1 0 0 1\n"
        " 10.2e-9 0 1 0 0 1\n"
        " 52e-9 0 0 1 1 0\n"
        " 100e-9 0 0 1 1 0\n"
        " 101e-9 0 1 1 1 1\n"
        " 200e-9 0 1 1 1 1\n")
    reads = [{"edge_ns": 40.0, "strobe_ns": 79.0}, {"edge_ns": 80.0, "strobe_ns": 99.0}]
    assert wake.wake_time(Waves.read(str(table)), reads, 0b0110, 4, 1.0) == pytest.approx(52 - 10.1, abs=1e-6)
