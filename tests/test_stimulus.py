import filecmp
import os
import subprocess
import sys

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
