import json
from pathlib import Path

import pytest

from sacram_tools import seq_codes

CASES = Path(__file__).parent / "cases"
FLOPS = ["arr_on", "count0", "count1", "pd_q", "pre_en", "ready", "run"]
CODES = {"RET": (0, 0, 0, 0), "WAKE": (1, 1, 0, 0), "ACTIVE": (1, 1, 1, 1), "DOWN": (1, 1, 0, 1)}


# A NETLIST MODEL

def ideal(bits, pd, settle, skip_down=False, absorbing=None):
    """Next code of the flip-flops (names as in FLOPS), as the RTL gives it."""
    arr_on, count0, count1, pd_q, pre_en, ready, run = bits
    if absorbing is not None and bits == absorbing:
        return bits
    state = (arr_on, pre_en, ready, run)
    count = count1 * 2 + count0
    phase, count_next = "RET", 0
    if state == CODES["RET"] and count == 0:
        phase = "RET" if pd_q else "WAKE"
    elif state == CODES["WAKE"] and count <= settle:
        if pd_q:
            phase = "RET"
        elif count == settle:
            phase = "ACTIVE"
        else:
            phase, count_next = "WAKE", count + 1
    elif state == CODES["ACTIVE"] and count == 0:
        phase = ("RET" if skip_down else "DOWN") if pd_q else "ACTIVE"
    arr_on, pre_en, ready, run = CODES[phase]
    return (arr_on, count_next & 1, count_next >> 1, pd, pre_en, ready, run)


def text(bits):
    return "".join(str(bit) for bit in bits)


def outputs(bits):
    return text((bits[0], bits[4], bits[5], bits[6]))


def log(**fault):
    lines = ["FLOPS " + " ".join(FLOPS), "OUTPUTS arr_on pre_en ready run"]
    for settle in range(4):
        reset = (0, 0, 0, 1, 0, 0, 0)
        lines.append(f"RESET {settle} {text(reset)} {outputs(reset)}")
        for value in range(128):
            code = tuple(int(bit) for bit in format(value, "07b"))
            for first, second in seq_codes.SEQUENCES:
                once = ideal(code, first, settle, **fault)
                twice = ideal(once, second, settle, **fault)
                lines.append(f"CODE {settle} {text(code)} {first} {second} {text(code)} {text(once)} "
                             f"{outputs(once)} {text(twice)} {outputs(twice)}")
    lines.append("DONE")
    return "\n".join(lines) + "\n"


# TABLE

def test_table_wakes_in_settle_plus_one_cycles_of_wake():
    for settle in range(4):
        state = seq_codes.Table.start
        phases = []
        for pd in [0] * (settle + 4):
            state = seq_codes.Table.step(state, pd, settle)
            phases.append(state[0])
        assert phases == ["RET"] + ["WAKE"] * (settle + 1) + ["ACTIVE", "ACTIVE"]


def test_table_power_down_keeps_active_one_edge_then_down():
    state = ("ACTIVE", 0, 0)
    phases = []
    for pd in (1, 1, 1):
        state = seq_codes.Table.step(state, pd, 0)
        phases.append(state[0])
    assert phases == ["ACTIVE", "DOWN", "RET"]


# JUDGEMENT

def test_ideal_netlist_has_no_failing_code():
    assert seq_codes.judge(log()) == (0, 512, 44)


def test_absorbing_code_fails_once_a_settle_value():
    assert seq_codes.judge(log(absorbing=(1, 0, 0, 0, 0, 0, 0))) == (4, 512, 44)


def test_skipped_down_fails_the_active_codes():
    # Both ACTIVE codes and the last WAKE code reach RET where the table goes to DOWN, within
    # two edges, and DOWN is no longer reached
    failing, codes, legal = seq_codes.judge(log(skip_down=True))
    assert (failing, codes) == (12, 512)
    assert legal == 36


def test_truncated_run_fails():
    with pytest.raises(seq_codes.CodesError, match="before its end"):
        seq_codes.judge(log().replace("DONE", ""))
    lines = log().splitlines()
    del lines[10]
    with pytest.raises(seq_codes.CodesError, match="no run"):
        seq_codes.judge("\n".join(lines))


def test_garbled_lines_fail():
    lines = log().splitlines()
    lines[10] = lines[10].rsplit(" ", 1)[0]
    with pytest.raises(seq_codes.CodesError, match="unparsed"):
        seq_codes.judge("\n".join(lines))
    with pytest.raises(seq_codes.CodesError, match="outputs"):
        seq_codes.judge(log().replace("OUTPUTS arr_on pre_en ready run", "OUTPUTS arr_on pre_en ready"))


def test_code_that_did_not_take_fails():
    lines = log().splitlines()
    words = lines[10].split()
    words[5] = "1111111" if words[2] != "1111111" else "0000000"
    lines[10] = " ".join(words)
    with pytest.raises(seq_codes.CodesError, match="was forced"):
        seq_codes.judge("\n".join(lines))


def test_unknown_output_of_an_illegal_code_fails():
    lines = log().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:3] == ["CODE", "0", "1000000"]:
            words[6] = words[8] = "x" * 7
            lines[index] = " ".join(words)
    assert seq_codes.judge("\n".join(lines))[0] == 1


# NETLIST

def netlist():
    return json.loads((CASES / "seq_codes_netlist.json").read_text())


def test_code_flops_leave_out_the_synchronizer():
    assert seq_codes.code_flops(netlist()) == ["pd_q$_DFF_PN1_", "state$_DFF_PN0_"]


def test_missing_synchronizer_fails():
    case = netlist()
    case["modules"]["sacram_seq"]["cells"]["sync_second"]["connections"]["D"] = [30]
    with pytest.raises(seq_codes.CodesError, match="follow the first"):
        seq_codes.code_flops(case)


def test_bench_forces_every_code_flop_and_no_other():
    text = seq_codes.bench(netlist())
    assert "force dut.\\pd_q$_DFF_PN1_ .Q = code[1];" in text
    assert "force dut.\\state$_DFF_PN0_ .Q = code[0];" in text
    assert "sync_" not in text
    assert "code < 4;" in text
