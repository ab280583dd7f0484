import filecmp
import os
import subprocess
import sys

import pytest

from sacram_tools import stimulus

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_pattern_checks_288_bits():
    reads = stimulus.pattern().reads()
    assert len(reads) * stimulus.BITS == 288


def test_checkerboard_word_is_a2_xor_a0():
    for address in range(stimulus.WORDS):
        expected = 0b1111 if ((address >> 2) ^ address) & 1 else 0
        assert stimulus.checkerboard(address >> 2, address & 3) == expected


def test_address_data_changes_with_every_address_bit():
    for address in range(stimulus.WORDS):
        for bit in range(6):
            assert stimulus.address_data(address) != stimulus.address_data(address ^ (1 << bit))
    assert len({stimulus.address_data(a) for a in range(stimulus.WORDS)}) == 16


def test_access_reads_flip_every_q_both_ways():
    words = [stimulus.ACCESS_WORDS[a] for a in stimulus.ACCESS_ORDER]
    for bit in range(stimulus.BITS):
        levels = [(w >> bit) & 1 for w in words]
        pairs = list(zip(levels, levels[1:]))
        assert (0, 1) in pairs and (1, 0) in pairs


def test_inputs_move_at_the_falling_edge():
    sequence = stimulus.Sequence("t")
    sequence.idle(period_ns=40.0)
    sequence.write(5, 0b1001, period_ns=40.0)
    assert sequence.waveform("a0")[1:] == [(60.0, 0), (60.0 + stimulus.EDGE_NS, 1)]
    assert sequence.waveform("a1") == [(0.0, 0)]
    assert sequence.waveform("d3")[1][0] == 60.0


def test_committed_stimulus_is_current(tmp_path):
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_stimulus.py"), str(tmp_path)], check=True)
    committed = os.path.join(ROOT, "benches", "stim")
    names = sorted(os.listdir(tmp_path))
    assert names == sorted(os.listdir(committed))
    match, mismatch, errors = filecmp.cmpfiles(tmp_path, committed, names, shallow=False)
    assert not mismatch and not errors


def test_tile_cells_are_flat_nets_of_the_tile():
    assert stimulus.cell_node(0, 0, "q") == "xdut.xcore.xtile.xcell_r0c0_q"
    assert stimulus.cell_node(3, 1, "qb") == "xdut.xcore.xtile.xcell_r3c1_qb"
    assert stimulus.cell_node(4, 0, "q") == "xdut.xcore.xcell_4_0.q"
    assert stimulus.cell_node(0, 2, "qb") == "xdut.xcore.xcell_0_2.qb"


def test_unknown_cell_node_fails():
    with pytest.raises(ValueError):
        stimulus.cell_node(0, 0, "m")


def test_retention_probes_follow_the_tile():
    sequence = stimulus.retention()
    cells = sequence.extra["cells"]
    assert len(cells) == stimulus.ROWS * stimulus.ROWS
    tile = [cell for cell in cells if ".xtile." in cell["q"]]
    assert len(tile) == stimulus.TILE_ROWS * stimulus.TILE_COLUMNS
    text = sequence.spice("test")
    assert "xtile.xcell_r0c0_q)" in text and "xtile.xcell_r0c0.q" not in text
    assert "xcell_r2c1_q)={1*vret} v(xdut.xcore.xtile.xcell_r2c1_qb)={0*vret}" in text


def test_energy_windows_are_whole_cycles_of_one_kind():
    sequence = stimulus.energy()
    edges = sequence.edges()
    for name, window in sequence.extra["windows"].items():
        inside = [c for e, c in zip(edges, sequence.cycles) if window["from_ns"] <= e < window["to_ns"]]
        assert len(inside) == window["cycles"] == stimulus.ENERGY_CYCLES
        assert window["to_ns"] - window["from_ns"] == pytest.approx(40.0 * window["cycles"])
        kinds = {(c.cen, c.wen) for c in inside}
        assert kinds == {"idle": {(1, 1)}, "write": {(0, 0)}, "read": {(0, 1)}}[name]


def test_energy_writes_and_reads_flip_every_bit():
    sequence = stimulus.energy()
    stored = {}
    last_read = None
    window = sequence.extra["windows"]
    for edge, cycle in zip(sequence.edges(), sequence.cycles):
        if cycle.cen == 0 and cycle.wen == 0:
            if window["write"]["from_ns"] <= edge < window["write"]["to_ns"]:
                assert cycle.data ^ stored[cycle.address] == 0b1111
            stored[cycle.address] = cycle.data
        elif cycle.cen == 0:
            if window["read"]["from_ns"] <= edge < window["read"]["to_ns"]:
                assert stored[cycle.address] ^ last_read == 0b1111
            last_read = stored[cycle.address]


def test_clock_high_for_half_the_gap_when_the_period_changes():
    sequence = stimulus.Sequence("t")
    sequence.idle(period_ns=40.0)
    sequence.idle(2, period_ns=20.0)
    points = sequence.waveform("clk")
    assert points[1:5] == [(40.0, 0), (40.0 + stimulus.EDGE_NS, 1), (50.0, 1), (50.0 + stimulus.EDGE_NS, 0)]
    assert all(b[0] >= a[0] for a, b in zip(points, points[1:]))


def test_back_to_back_runs_keep_their_period():
    for period in stimulus.CYCLE_PERIODS_NS:
        sequence = stimulus.back_to_back(period)()
        edges = sequence.edges()
        reads = sequence.reads()
        assert len(reads) == 6
        gaps = {round(b - a, 6) for a, b in zip(edges[-12:], edges[-11:])}
        assert gaps == {period}


def test_stopped_cycle_has_no_clock_pulse():
    sequence = stimulus.Sequence("t")
    sequence.idle(period_ns=40.0)
    sequence.idle(period_ns=200.0, clock=False)
    sequence.idle(period_ns=40.0)
    points = sequence.waveform("clk")
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w == 1]
    assert rises == [40.0, 280.0]
    assert (60.0 + stimulus.EDGE_NS, 0) in points


def test_retention_windows_sit_in_retention():
    sequence = stimulus.retention()
    states = sequence.extra["states"]
    assert [state["name"] for state in states] == ["low", "high", "alternate"]
    edges = [e for e, c in zip(sequence.edges(), sequence.cycles) if c.clock]
    pd = sequence.waveform("pd")
    rise, fall = pd[-3][0], pd[-1][0]
    for state in states:
        running, stopped = state["windows"]["running"], state["windows"]["stopped"]
        inside = [e for e in edges if running["from_ns"] <= e < running["to_ns"]]
        assert len(inside) == running["cycles"] and running["cycles"] % 2 == 0
        assert running["to_ns"] - running["from_ns"] == pytest.approx(40.0 * running["cycles"])
        assert running["to_ns"] in edges
        assert not [e for e in edges if stopped["from_ns"] - 100.0 < e < stopped["to_ns"] + 100.0]
        assert rise < running["from_ns"] and stopped["to_ns"] < fall
    first = states[0]["windows"]["running"]
    assert rise < first["from_ns"] - 40.0 * stimulus.RETENTION_SETTLE + 40.0
    assert fall < sequence.extra["ready_ns"][-1] - 4 * 40.0


def level_at(sequence, pin, when):
    level = None
    for time, value in sequence.waveform(pin):
        if time <= when:
            level = value
    return level


def test_retention_pins_hold_each_state_over_its_windows():
    sequence = stimulus.retention()
    for state in sequence.extra["states"]:
        assert set(state["pins"]) == set(stimulus.BUS_PINS)
        start = state["windows"]["running"]["from_ns"] - 40.0 * stimulus.STATE_SETTLE - 20.0 + stimulus.EDGE_NS
        stop = state["windows"]["stopped"]["to_ns"]
        for pin, level in state["pins"].items():
            changes = [t for t, _ in sequence.waveform(pin) if start < t <= stop]
            assert not changes, (state["name"], pin)
            assert level_at(sequence, pin, start) == level


def test_retention_states_cover_low_high_and_alternate():
    states = {state["name"]: state["pins"] for state in stimulus.retention().extra["states"]}
    assert set(states["low"].values()) == {0}
    assert set(states["high"].values()) == {1}
    levels = [states["alternate"][pin] for pin in stimulus.BUS_PINS]
    assert all(a != b for a, b in zip(levels, levels[1:]))


def test_bus_stays_idle_until_retention_has_settled():
    # No access may be requested at the edge that samples pd
    sequence = stimulus.retention()
    entry = next(index for index, cycle in enumerate(sequence.cycles) if cycle.pd)
    assert all(cycle.cen == 1 and cycle.wen == 1 for cycle in sequence.cycles[entry:entry + 4])
    assert sequence.cycles[-1].cen == 1 and sequence.cycles[-1].address == 0


def test_bus_levels_pack_address_and_data():
    levels = {pin: 0 for pin in stimulus.BUS_PINS}
    levels.update({"cen": 1, "a5": 1, "a0": 1, "d2": 1})
    assert stimulus.bus_levels(levels) == {"cen": 1, "wen": 0, "address": 0b100001, "data": 0b0100}


def test_preload_puts_each_bit_four_columns_apart():
    sequence = stimulus.Sequence("preload")
    stimulus.preload(sequence, {0b000101: 0b0110})
    # word 5: row 1, select 1, so its bits sit in columns 1, 5, 9 and 13
    assert sequence.ic == [
        ".ic v(xdut.xcore.xtile.xcell_r1c1_q)={0*vret} v(xdut.xcore.xtile.xcell_r1c1_qb)={1*vret}",
        ".ic v(xdut.xcore.xcell_1_5.q)={1*vret} v(xdut.xcore.xcell_1_5.qb)={0*vret}",
        ".ic v(xdut.xcore.xcell_1_9.q)={1*vret} v(xdut.xcore.xcell_1_9.qb)={0*vret}",
        ".ic v(xdut.xcore.xcell_1_13.q)={0*vret} v(xdut.xcore.xcell_1_13.qb)={1*vret}",
    ]


def test_access_deck_writes_nothing_and_reads_the_preloaded_words():
    sequence = stimulus.access()
    assert not any(cycle.cen == 0 and cycle.wen == 0 for cycle in sequence.cycles)
    assert [read["expect"] for read in sequence.reads()] == [stimulus.ACCESS_WORDS[a] for a in stimulus.ACCESS_ORDER]
    assert len(sequence.ic) == 4 * len(stimulus.ACCESS_WORDS)


def test_preload_of_the_true_node_alone():
    sequence = stimulus.Sequence("preload")
    stimulus.preload(sequence, {0: 0b0001}, true_node_only=True)
    assert sequence.ic == [
        ".ic v(xdut.xcore.xtile.xcell_r0c0_q)={1*vret}",
        ".ic v(xdut.xcore.xcell_0_4.q)={0*vret}",
        ".ic v(xdut.xcore.xcell_0_8.q)={0*vret}",
        ".ic v(xdut.xcore.xcell_0_12.q)={0*vret}",
    ]


def test_wakeup_starts_in_retention_with_every_word_preloaded():
    sequence = stimulus.wakeup()
    assert level_at(sequence, "pd", 0.0) == 1 and level_at(sequence, "rst_n", 0.0) == 0
    cells = [line for line in sequence.ic if line.startswith(".ic") and "xcore" in line]
    assert len(cells) == stimulus.WORDS * stimulus.BITS
    latches = [line for line in sequence.ic if "xctrl.ql" in line]
    assert len(latches) == stimulus.BITS
    assert ".ic v(xdut.arr_on)=0 v(xdut.pre_en)=0 v(ready)=0 v(xdut.run)=0" in sequence.ic
    wake = sequence.extra["wake"]
    assert wake["held"] == stimulus.WAKE_WORD ^ 0b1111
    assert wake["held_from_ns"] < wake["reads"][0]["edge_ns"]


def test_both_wakeups_release_pd_just_after_an_edge():
    sequence = stimulus.wakeup()
    falls = [time for (time, level), (_, new) in zip(sequence.waveform("pd"), sequence.waveform("pd")[1:])
             if level == 1 and new == 0]
    firsts = [sequence.extra["wake"]["reads"][0]["edge_ns"], sequence.extra["pending"]["edges_ns"][0]]
    assert falls == [first - 39.0 for first in firsts]
    assert all(fall - 1.0 in sequence.edges() for fall in falls)


def test_pending_write_is_on_the_pins_only_after_ready_has_fallen():
    sequence = stimulus.wakeup()
    pending = sequence.extra["pending"]
    edges = sequence.edges()
    release = edges.index(pending["edges_ns"][0]) - 1
    entry = max(i for i in range(release) if level_at(sequence, "pd", edges[i] - 1.0) == 0) + 1
    present = [i for i in range(len(edges)) if level_at(sequence, "cen", edges[i] - 1.0) == 0
               and level_at(sequence, "wen", edges[i] - 1.0) == 0]
    # pd is taken at the entry edge and ready falls at the next, so the write may stand from the one after
    assert min(present) >= entry + 2
    assert min(present) < release
    for index in range(min(present), len(edges)):
        assert level_at(sequence, "cen", edges[index] - 1.0) == 0
        assert sum(level_at(sequence, f"a{bit}", edges[index] - 1.0) << bit for bit in range(6)) == pending["address"]
        assert sum(level_at(sequence, f"d{bit}", edges[index] - 1.0) << bit for bit in range(4)) == pending["data"]


def test_pending_write_changes_its_word_and_names_every_cell_once():
    pending = stimulus.wakeup().extra["pending"]
    assert pending["words"][str(pending["address"])] != pending["data"]
    nodes = [node for word in pending["cells"].values() for pair in word for node in pair]
    assert len(nodes) == len(set(nodes)) == 2 * stimulus.WORDS * stimulus.BITS


def test_settle_run_holds_retention_for_five_microseconds():
    sequence = stimulus.wakeup_settle()
    wake = sequence.extra["wake"]
    release = wake["reads"][0]["edge_ns"] - 39.0
    entry = max(time for (time, level), (_, new) in zip(sequence.waveform("pd"), sequence.waveform("pd")[1:])
                if level == 0 and new == 1)
    assert release - entry >= 5000.0
    assert sequence.extra["floating"] == stimulus.wakeup().extra["floating"]
