import json
import os
from pathlib import Path

import pytest

from sacram_tools import seq_spice, seq_stimulus
from sacram_tools.waves import WaveError, Waves

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
RTL = ROOT / "rtl" / "sacram_seq.sv"
STIM = ROOT / "benches" / "stim"
PERIOD, FIRST, RESET_AHEAD, PD_AHEAD, WAKE_PD_AHEAD = 40.0, 20.0, 39.0, 20.0, 39.0
WAKE = [[0, 1, 0]] * 2 + [[1, 1, 0]] * 3 + [[1, 0, 0]] * 5
STATES = {"R": [0, 0, 0, 0], "W": [1, 1, 0, 0], "A": [1, 1, 1, 1], "D": [1, 1, 0, 1]}


def waves_for(levels, vdd=1.0):
    """A table that holds each edge's levels from 1 ns after it to 1 ns before the next."""
    time, columns = [0.0], [[0.0] for _ in seq_spice.OUTPUTS]
    for index, level in enumerate(levels):
        for when in (FIRST + index * PERIOD + 1, FIRST + (index + 1) * PERIOD - 0.5):
            time.append(when * 1e-9)
            for column, bit in zip(columns, level):
                column.append(bit * vdd)
    return Waves(["time"] + [f"v({name})" for name in seq_spice.OUTPUTS], [time] + columns)


def write_waves(waves, path):
    lines = [" ".join(waves.names)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(*waves.columns)]
    path.write_text("\n".join(lines) + "\n")


def stimulus_json(path, **changes):
    data = {"period_ns": 40, "first_edge_ns": 20, "reset_ahead_ns": 39, "pd_ahead_ns": 20,
            "cycles": [[0, 1, 0], [1, 1, 0], [1, 1, 1], [1, 0, 1]]}
    data.update(changes)
    for key in [key for key, value in changes.items() if value is None]:
        del data[key]
    path.write_text(json.dumps(data))
    return path


def test_rtl_wakes_on_the_third_edge_after_pd_falls():
    # pd falls ahead of edge 5 (E1 takes it): WAKE after edge 6, ACTIVE after edge 7
    expected = seq_spice.rtl_outputs(RTL, PERIOD, FIRST, WAKE, RESET_AHEAD, PD_AHEAD)
    assert expected[:6] == [[0, 0, 0, 0]] * 6
    assert expected[6] == [1, 1, 0, 0]
    assert expected[7:] == [[1, 1, 1, 1]] * 3


def test_outputs_where_the_rtl_puts_them():
    expected = [[0, 0, 0, 0], [1, 1, 0, 0], [1, 1, 1, 1], [1, 1, 0, 1]]
    assert seq_spice.output_errors(waves_for(expected), expected, PERIOD, FIRST, 1.0) == 0


def test_late_output_counts_each_edge():
    expected = [[0, 0, 0, 0], [1, 1, 0, 0], [1, 1, 1, 1], [1, 1, 1, 1]]
    late = [[0, 0, 0, 0], [0, 0, 0, 0], [1, 1, 0, 0], [1, 1, 1, 1]]
    assert seq_spice.output_errors(waves_for(late), expected, PERIOD, FIRST, 1.0) == 2
    assert seq_spice.output_errors(waves_for(expected), late, PERIOD, FIRST, 1.0) == 2


def test_half_level_is_an_error():
    expected = [[0, 0, 0, 0], [1, 1, 0, 0]]
    waves = waves_for(expected)
    ready = waves.names.index("v(pre_en)")
    waves.columns[ready] = [0.5 if value else value for value in waves.columns[ready]]
    assert seq_spice.output_errors(waves, expected, PERIOD, FIRST, 1.0) == 1


def test_short_table_fails():
    expected = [[0, 0, 0, 0]] * 3
    with pytest.raises(WaveError, match="outside"):
        seq_spice.output_errors(waves_for(expected[:2]), expected, PERIOD, FIRST, 1.0)


def test_garbled_stimulus_fails(tmp_path):
    broken = tmp_path / "stimulus.json"
    stimulus_json(broken, cycles=[[1, 2, 0]])
    with pytest.raises(WaveError, match="rst_n, pd, settle"):
        seq_spice.load_stimulus(broken)
    broken.write_text('{"period_ns": 40')
    with pytest.raises(WaveError):
        seq_spice.load_stimulus(broken)
    stimulus_json(broken, reset_ahead_ns=None)
    with pytest.raises(WaveError, match="no reset_ahead_ns"):
        seq_spice.load_stimulus(broken)
    stimulus_json(broken, reset_ahead_ns=45)
    with pytest.raises(WaveError, match="within the cycle"):
        seq_spice.load_stimulus(broken)


def test_missing_or_garbled_pd_phase_fails(tmp_path):
    broken = tmp_path / "stimulus.json"
    stimulus_json(broken, pd_ahead_ns=None)
    with pytest.raises(WaveError, match="no pd_ahead_ns"):
        seq_spice.load_stimulus(broken)
    stimulus_json(broken, pd_ahead_ns="rising")
    with pytest.raises(WaveError, match="pd_ahead_ns is not a number"):
        seq_spice.load_stimulus(broken)
    for ahead in (0, 40, -1, 41):
        stimulus_json(broken, pd_ahead_ns=ahead)
        with pytest.raises(WaveError, match="pd_ahead_ns .* within the cycle"):
            seq_spice.load_stimulus(broken)
    stimulus_json(broken, pd_ahead_ns=39)
    assert seq_spice.load_stimulus(broken).pd_ahead == 39.0


def test_missing_waves_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert seq_spice.main([str(ROOT / "benches" / "stim" / "seq_spice.json")]) == 2


def test_rtl_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "sacram_seq.sv"
    broken.write_text("module sacram_seq(;\n")
    with pytest.raises(WaveError, match="RTL run failed"):
        seq_spice.rtl_outputs(broken, PERIOD, FIRST, WAKE, RESET_AHEAD, PD_AHEAD)


def test_rtl_bench_moves_pd_with_its_phase(tmp_path):
    # The stand-in copies pd to arr_on 10 ns after each rising edge. pd that moves 1 ns after the
    # edge is the next cycle's there, and pd that moves at the falling edge is still this cycle's.
    probe = tmp_path / "sacram_seq.sv"
    probe.write_text(
        "`timescale 1ns / 1ps\n"
        "module sacram_seq(input logic clk, rst_n, pd, input logic [1:0] settle,\n"
        "                  output logic arr_on = 1'b0, output logic pre_en = 1'b0,\n"
        "                  output logic ready = 1'b0, output logic run = 1'b0);\n"
        "    always @(posedge clk) #10 arr_on = pd;\n"
        "endmodule\n")
    cycles = [[1, pd, 0] for pd in (1, 0, 0, 1, 0, 1, 1, 0)]
    pds = [cycle[1] for cycle in cycles]
    late = seq_spice.rtl_outputs(probe, PERIOD, FIRST, cycles, RESET_AHEAD, 39.0)
    assert [levels[0] for levels in late] == pds[1:] + pds[-1:]
    falling = seq_spice.rtl_outputs(probe, PERIOD, FIRST, cycles, RESET_AHEAD, 20.0)
    assert [levels[0] for levels in falling] == pds


def test_pd_phase_leaves_the_table_of_seq_spice():
    sequence = seq_stimulus.cycles()
    assert (seq_spice.rtl_outputs(RTL, PERIOD, FIRST, sequence, RESET_AHEAD, 39.0)
            == seq_spice.rtl_outputs(RTL, PERIOD, FIRST, sequence, RESET_AHEAD, 20.0))


# SETTLE CODES

@pytest.fixture(scope="module")
def wake():
    stimulus = seq_spice.load_stimulus(STIM / "seq_wake.json")
    expected = seq_spice.rtl_outputs(RTL, stimulus.period, stimulus.first, stimulus.cycles,
                                     stimulus.reset_ahead, stimulus.pd_ahead)
    return stimulus, expected


def segment_of(stimulus, settle):
    return next(segment for segment in stimulus.segments if segment["settle"] == settle)


def judge(stimulus, expected, seen):
    wrong = seq_spice.wrong_edges(waves_for(seen), expected, PERIOD, FIRST, 1.0)
    return wrong, seq_spice.failing_codes(wrong, stimulus.segments)


def test_right_table_fails_no_code(wake):
    stimulus, expected = wake
    assert judge(stimulus, expected, expected) == ([], [])


def test_late_active_counts_its_code_once(wake):
    stimulus, expected = wake
    segment = segment_of(stimulus, 2)
    reached = next(index for index in range(segment["first"], segment["last"] + 1)
                   if expected[index] == STATES["A"])
    seen = [list(levels) for levels in expected]
    seen[reached] = STATES["W"]
    assert judge(stimulus, expected, seen) == ([reached], [2])


def test_drop_out_of_active_with_pd_low_counts(wake):
    stimulus, expected = wake
    segment = segment_of(stimulus, 1)
    held = [index for index in range(segment["first"], segment["last"] + 1) if expected[index] == STATES["A"]]
    assert stimulus.cycles[held[5]][1] == 0
    seen = [list(levels) for levels in expected]
    seen[held[5]] = STATES["R"]
    assert judge(stimulus, expected, seen) == ([held[5]], [1])


def test_two_bad_edges_in_one_code_count_one_code(wake):
    stimulus, expected = wake
    segment = segment_of(stimulus, 3)
    seen = [list(levels) for levels in expected]
    for index in (segment["first"] + 10, segment["first"] + 11):
        seen[index] = STATES["D"]
    wrong, codes = judge(stimulus, expected, seen)
    assert len(wrong) == 2 and codes == [3]
    seen[segment_of(stimulus, 0)["first"] + 9] = STATES["R"]
    assert judge(stimulus, expected, seen)[1] == [0, 3]


def test_edges_at_a_segment_bound_count_for_their_own_code(wake):
    stimulus, expected = wake
    first, second = stimulus.segments[:2]
    assert second["first"] == first["last"] + 1
    for index, code in ((first["last"], first["settle"]), (second["first"], second["settle"])):
        seen = [list(levels) for levels in expected]
        seen[index] = STATES["A"]
        assert judge(stimulus, expected, seen) == ([index], [code])


def test_missing_or_garbled_segments_fail(tmp_path):
    with pytest.raises(WaveError, match="no settle segments"):
        seq_spice.failing_codes([3], None)
    with pytest.raises(WaveError, match="no settle segments"):
        seq_spice.failing_codes([3], [])
    broken = tmp_path / "stimulus.json"
    garbled = [
        ([], "list of settle codes"),
        ("0-3", "list of settle codes"),
        ([{"settle": 0, "first": 0}], "settle, first, last"),
        ([{"settle": 0, "first": 0, "last": "1"}], "settle, first, last"),
        ([{"settle": 0, "first": 0, "last": 1, "code": 0}], "settle, first, last"),
        ([{"settle": 0, "first": 0, "last": 4}], "outside the 4 cycles"),
        ([{"settle": 0, "first": 1, "last": 0}], "out of order"),
        ([{"settle": 1, "first": 2, "last": 3}, {"settle": 0, "first": 0, "last": 1}], "out of order"),
        ([{"settle": 0, "first": 0, "last": 1}, {"settle": 0, "first": 2, "last": 2}], "repeats"),
        ([{"settle": 4, "first": 0, "last": 1}], "none of 0 to 3"),
        ([{"settle": 0, "first": 0, "last": 2}], "another settle code"),
    ]
    for segments, message in garbled:
        stimulus_json(broken, segments=segments)
        with pytest.raises(WaveError, match=message):
            seq_spice.load_stimulus(broken)
    stimulus_json(broken, segments=[{"settle": 0, "first": 0, "last": 1}, {"settle": 1, "first": 2, "last": 3}])
    assert [segment["settle"] for segment in seq_spice.load_stimulus(broken).segments] == [0, 1]
    stimulus_json(broken)
    assert seq_spice.load_stimulus(broken).segments is None


def test_main_prints_failing_codes_only_where_segments_are_listed(wake, tmp_path, capsys):
    stimulus, expected = wake
    seen = [list(levels) for levels in expected]
    seen[segment_of(stimulus, 0)["first"] + 8] = STATES["W"]
    table = tmp_path / "seq.txt"
    write_waves(waves_for(seen), table)
    assert seq_spice.main([str(STIM / "seq_wake.json"), "--waves", str(table), "--vdd", "1.0"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert f"checked_edges = {len(expected)}" in printed
    assert "output_errors = 1" in printed and "failing_codes = 1" in printed

    plain = stimulus_json(tmp_path / "plain.json", cycles=stimulus.cycles, pd_ahead_ns=39)
    assert seq_spice.main([str(plain), "--waves", str(table), "--vdd", "1.0"]) == 0
    printed = capsys.readouterr().out
    assert "output_errors = 1" in printed and "failing_codes" not in printed

    garbled = stimulus_json(tmp_path / "garbled.json", cycles=stimulus.cycles, pd_ahead_ns=39, segments=[])
    assert seq_spice.main([str(garbled), "--waves", str(table), "--vdd", "1.0"]) == 2
    assert "=" not in capsys.readouterr().out


# STIMULUS

def test_committed_stimulus_is_current(tmp_path):
    seq_stimulus.main([str(tmp_path)])
    for name in ("seq_spice.spice", "seq_spice.json", "seq_wake.spice", "seq_wake.json"):
        assert (tmp_path / name).read_text() == (STIM / name).read_text()


def test_inputs_move_at_the_falling_edge_and_reset_after_the_rising_edge():
    text = seq_stimulus.spice(seq_stimulus.cycles())
    seen = set()
    for line in text.splitlines():
        if line.startswith(("vrst", "vpd", "vsettle")):
            # Rising edges at 20 ns + 40k: pd and settle move at 40k, rst_n at 20 ns + 40k + 1 ns
            offset = 21.0 if line.startswith("vrst") else 0.0
            times = [float(word[:-1]) for word in line.split("(")[1].split()[::2]]
            moves = [time for time in times if time > 0]
            assert moves
            assert all(abs((time - offset) % 40) < 1e-6 or abs((time - offset) % 40 - 0.15) < 1e-6
                       for time in moves), line
            seen.add(line.split()[0])
    assert seen == {"vrst", "vpd", "vsettle1", "vsettle0"}


def test_settle_takes_every_value_and_moves_only_in_reset():
    sequence = seq_stimulus.cycles()
    assert {cycle[2] for cycle in sequence} == {0, 1, 2, 3}
    for before, after in zip(sequence, sequence[1:]):
        if before[2] != after[2]:
            assert before[0] == 0 and after[0] == 0


def test_one_cycle_pd_pulse_in_every_state():
    sequence = seq_stimulus.cycles()
    expected = seq_spice.rtl_outputs(RTL, PERIOD, FIRST, sequence, RESET_AHEAD, PD_AHEAD)
    names = {(0, 0, 0, 0): "RET", (1, 1, 0, 0): "WAKE", (1, 1, 1, 1): "ACTIVE", (1, 1, 0, 1): "DOWN"}
    for settle in range(4):
        pulsed = set()
        for index in range(1, len(sequence) - 1):
            before, now, after = sequence[index - 1], sequence[index], sequence[index + 1]
            if now[2] == settle and now[0] and before[1] == after[1] != now[1]:
                # The pulse is taken at edge index and acts at the next one, from the state after index
                pulsed.add(names[tuple(expected[index])])
        assert pulsed == {"RET", "WAKE", "ACTIVE", "DOWN"}, f"settle {settle}: {sorted(pulsed)}"


def pin_moves(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    points = [word for word in line.split("(")[1].rstrip(")").split()]
    times = [float(word[:-1]) for word in points[::2]]
    levels = [word for word in points[1::2]]
    return [(time, level) for time, level in zip(times, levels) if time > 0]


def test_wake_pd_moves_1_ns_after_a_rising_edge():
    sequence, segments = seq_stimulus.wake_cycles()
    text = seq_stimulus.spice(sequence, "seq_wake", seq_stimulus.WAKE_PD_AHEAD_NS)
    moves = pin_moves(text, "vpd")
    # Rising edges at 20 ns + 40k, so each move starts at 21 ns + 40k and ends 0.15 ns later
    starts = [time for time, _ in moves[::2]]
    assert all(abs((time - 21.0) % 40) < 1e-6 for time in starts), starts
    assert all(abs(end - start - 0.15) < 1e-6 for (start, _), (end, _) in zip(moves[::2], moves[1::2]))
    falls = [time for (time, before), (_, after) in zip(moves[::2], moves[1::2]) if before == "{vdd}"]
    assert len(falls) == len(segments) == 4
    for fall, segment in zip(falls, segments):
        # The first cycle with pd low is the seventh of the segment, after two of reset and four of RET
        assert fall == pytest.approx(FIRST + (segment["first"] + 5) * PERIOD + 1.0)
    assert seq_stimulus.expectations(sequence, seq_stimulus.WAKE_PD_AHEAD_NS, segments)["pd_ahead_ns"] == 39.0
    assert seq_stimulus.expectations(seq_stimulus.cycles())["pd_ahead_ns"] == 20.0


def test_wake_has_one_segment_per_settle_code():
    sequence, segments = seq_stimulus.wake_cycles()
    assert sorted(segment["settle"] for segment in segments) == [0, 1, 2, 3]
    assert segments[0]["first"] == 0 and segments[-1]["last"] == len(sequence) - 1
    for before, after in zip(segments, segments[1:]):
        assert after["first"] == before["last"] + 1
    for segment in segments:
        settle = segment["settle"]
        cycles = sequence[segment["first"]:segment["last"] + 1]
        assert {cycle[2] for cycle in cycles} == {settle}
        assert [cycle[0] for cycle in cycles] == [0, 0] + [1] * (len(cycles) - 2)
        assert [cycle[1] for cycle in cycles] == [1] * 6 + [0] * (settle + 13) + [1] * 4


def test_wake_settle_moves_while_reset_is_low():
    # settle moves at the falling edge, 19 ns after rst_n has fallen for the same cycle
    assert seq_stimulus.RESET_AHEAD_NS > seq_stimulus.PERIOD_NS / 2
    sequence, _ = seq_stimulus.wake_cycles()
    changes = [index for index in range(1, len(sequence)) if sequence[index][2] != sequence[index - 1][2]]
    assert len(changes) == 3
    assert all(sequence[index][0] == 0 and sequence[index + 1][0] == 0 for index in changes)


def test_wake_reaches_active_on_the_table_edge_and_holds_it(wake):
    stimulus, expected = wake
    names = {tuple(levels): name for name, levels in STATES.items()}
    for segment in stimulus.segments:
        settle = segment["settle"]
        states = "".join(names[tuple(levels)] for levels in expected[segment["first"]:segment["last"] + 1])
        # pd is taken at the seventh edge, WAKE follows and lasts settle + 1 edges, and ACTIVE holds
        # through the ten edges and the one that takes pd high again
        assert states == "R" * 7 + "W" * (settle + 1) + "A" * 12 + "DRR", f"settle {settle}: {states}"
