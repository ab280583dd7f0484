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


def waves_for(levels, vdd=1.0):
    """A table that holds each edge's levels from 1 ns after it to 1 ns before the next."""
    time, columns = [0.0], [[0.0] for _ in seq_spice.OUTPUTS]
    for index, level in enumerate(levels):
        for when in (FIRST + index * PERIOD + 1, FIRST + (index + 1) * PERIOD - 0.5):
            time.append(when * 1e-9)
            for column, bit in zip(columns, level):
                column.append(bit * vdd)
    return Waves(["time"] + [f"v({name})" for name in seq_spice.OUTPUTS], [time] + columns)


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


# STIMULUS

def test_committed_stimulus_is_current(tmp_path):
    seq_stimulus.main([str(tmp_path)])
    for name in ("seq_spice.spice", "seq_spice.json"):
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

