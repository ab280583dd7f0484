import json
import os

import pytest

from sacram_tools import wake
from sacram_tools.waves import Waves, WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases")
RELEASE_NS = 160.575   # pd crosses 50% in every wake case


def case(name):
    return os.path.join(CASES, name)


def wake_entry():
    with open(case("wake.json")) as handle:
        return json.load(handle)["wake"]


def judge(name):
    return wake.judge(Waves.read(case(name)), wake_entry(), 4, 1.0)


def test_right_reads_after_ready():
    # ready rises at 250 ns: the edges at 280, 320 and 360 ns accept, and q is right at 291 ns
    figures = judge("wake_right.txt")
    assert figures["accepted_reads"] == 3
    assert figures["wrong_reads"] == 0
    assert figures["hold_lost"] == 0
    assert figures["wake_ns"] == pytest.approx(291.0 - RELEASE_NS, abs=1e-6)


def test_reads_while_ready_is_low_do_not_count():
    # the reads at 200 and 240 ns leave the old word on q, with ready still low
    accepted, wrong = wake.accepted_reads(Waves.read(case("wake_right.txt")),
                                          wake_entry()["reads"], 0b0110, 4, 1.0)
    assert accepted == [280.0, 320.0, 360.0]
    assert wrong == 0


def test_wrong_read_then_right_reads():
    # ready at 210 ns accepts the read at 240 ns, whose strobe at 279 ns still shows the old word
    figures = judge("wake_wrong_then_right.txt")
    assert figures["accepted_reads"] == 4
    assert figures["wrong_reads"] == 1
    assert figures["wake_ns"] == pytest.approx(291.0 - RELEASE_NS, abs=1e-6)


def test_right_read_then_wrong_read():
    # q is right at 251 ns, back to the old word at 291 ns and right again at 331 ns
    figures = judge("wake_right_then_wrong.txt")
    assert figures["accepted_reads"] == 4
    assert figures["wrong_reads"] == 1
    assert figures["wake_ns"] == pytest.approx(331.0 - RELEASE_NS, abs=1e-6)


def test_ready_rising_before_the_sample_accepts_the_edge():
    # ready is up at 278.5 ns, ahead of the 279 ns sample, and q only changes at 330 ns
    figures = judge("wake_ready_before_sample.txt")
    assert figures["accepted_reads"] == 3
    assert figures["wrong_reads"] == 1


def test_ready_rising_just_before_the_edge_is_not_an_acceptance():
    figures = judge("wake_ready_before_edge.txt")
    assert figures["accepted_reads"] == 2
    assert figures["wrong_reads"] == 0


def test_ready_rising_just_after_the_edge_is_not_an_acceptance():
    figures = judge("wake_ready_after_edge.txt")
    assert figures["accepted_reads"] == 2
    assert figures["wrong_reads"] == 0


def test_q_losing_its_word_in_retention_is_a_wrong_read():
    figures = judge("wake_hold_lost.txt")
    assert figures["hold_lost"] == 1
    assert figures["wrong_reads"] == 1
    assert figures["accepted_reads"] == 3


def test_ready_that_never_rises_fails():
    with pytest.raises(WaveError):
        judge("wake_never_ready.txt")


def test_table_without_ready_fails():
    with pytest.raises(WaveError):
        judge("q_two_reads.txt")


def test_ready_low_before_the_writes_fails():
    data = wake_entry()
    data["accesses_ns"] = [200.0]
    with pytest.raises(WaveError):
        wake.judge(Waves.read(case("wake_right.txt")), data, 4, 1.0)


def test_pd_falling_after_the_first_read_fails():
    data = wake_entry()
    data["reads"] = data["reads"][1:]
    data["reads"][0]["edge_ns"] = 150.0
    with pytest.raises(WaveError):
        wake.judge(Waves.read(case("wake_right.txt")), data, 4, 1.0)


def test_main_prints_the_figures(capsys):
    code = wake.main([case("wake.json"), "--waves", case("wake_wrong_then_right.txt"), "--vdd", "1.0"])
    output = capsys.readouterr().out
    assert code == 0
    assert "wrong_reads = 1" in output
    assert "accepted_reads = 4" in output


def test_main_fails_on_garbled_table(capsys):
    code = wake.main([case("wake.json"), "--waves", case("q_garbled.txt"), "--vdd", "1.0"])
    assert code != 0
    assert "wrong_reads" not in capsys.readouterr().out


def test_main_fails_without_the_wake_reads(capsys):
    code = wake.main([case("q_two_reads.json"), "--waves", case("wake_right.txt"), "--vdd", "1.0"])
    assert code != 0
    assert "wrong_reads" not in capsys.readouterr().out


def pending_entry():
    with open(case("wake_pending.json")) as handle:
        return json.load(handle)["pending"]


def pending(name):
    return wake.pending_write(Waves.read(case(name)), pending_entry(), 1.0)


def test_pending_write_into_its_own_word_after_ready():
    # ready rises at 120 ns, so the edge at 140 ns accepts and word 1 takes the data at 145 ns
    figures = pending("wake_pending_right.txt")
    assert figures["accept_ns"] == 140.0
    assert figures["pending_write_errors"] == 0


def test_word_written_before_the_accepting_edge_counts():
    figures = pending("wake_pending_early.txt")
    assert (figures["early_writes"], figures["stray_writes"], figures["write_lost"]) == (1, 0, 0)
    assert figures["pending_write_errors"] == 1


def test_other_word_changed_after_the_accepting_edge_counts():
    figures = pending("wake_pending_stray.txt")
    assert (figures["early_writes"], figures["stray_writes"], figures["write_lost"]) == (0, 1, 0)


def test_write_that_never_lands_counts():
    figures = pending("wake_pending_lost.txt")
    assert (figures["early_writes"], figures["stray_writes"], figures["write_lost"]) == (0, 0, 1)


def test_pending_write_without_ready_fails():
    with pytest.raises(WaveError):
        pending("wake_pending_never_ready.txt")


def test_pending_write_with_unlisted_cells_fails():
    data = pending_entry()
    del data["cells"]["0"]
    with pytest.raises(WaveError):
        wake.pending_write(Waves.read(case("wake_pending_right.txt")), data, 1.0)


def test_floating_levels_by_group():
    names = ["time", "v(xdut.rbl0)", "v(xdut.rblb0)", "v(xdut.wbl0)", "v(xdut.wblb0)", "v(xdut.vddp)"]
    columns = [[0.0, 1e-7], [0.2, 0.4], [0.1, 0.3], [0.5, 0.5], [0.6, 0.8], [0.0, 0.02]]
    nodes = {"rbl0": "xdut.rbl0", "rblb0": "xdut.rblb0", "wbl0": "xdut.wbl0", "wblb0": "xdut.wblb0",
             "vddp": "xdut.vddp"}
    levels, summary = wake.floating_levels(Waves(names, columns), nodes, 50.0)
    assert levels["rbl0"] == pytest.approx(300.0)
    assert summary["rbl_low_mv"] == pytest.approx(200.0)
    assert summary["rbl_high_mv"] == pytest.approx(300.0)
    assert summary["wbl_high_mv"] == pytest.approx(700.0)
    assert summary["vddp_mv"] == pytest.approx(10.0)
    assert "rbl_rep_mv" not in summary
    with pytest.raises(WaveError):
        wake.floating_levels(Waves(names, columns), nodes, 150.0)


def test_main_prints_the_pending_write_figures(tmp_path, capsys):
    with open(case("wake.json")) as handle:
        data = json.load(handle)
    data["pending"] = pending_entry()
    path = tmp_path / "wake.json"
    path.write_text(json.dumps(data))
    code = wake.main([str(path), "--waves", case("wake_right.txt"), "--cells", case("wake_pending_stray.txt"),
                      "--vdd", "1.0"])
    output = capsys.readouterr().out
    assert code == 0
    assert "wrong_reads = 0" in output
    assert "pending_write_errors = 1" in output
