from pathlib import Path

from sacram_tools import cell_floor

CASES = Path(__file__).parent / "cases"


def cells():
    return cell_floor.read_cells(CASES / "cell_floor.lib")


def test_liberty_cells_pins_and_state():
    read = cells()
    gate = read["sky130_fd_sc_hd__a21oi_1"]
    assert gate["state"] is None
    assert gate["pins"]["Y"] == {"direction": "output", "function": "(!A1&!B1) | (!A2&!B1)"}
    assert gate["pins"]["A1"]["direction"] == "input"
    flop = read["sky130_fd_sc_hd__dfrtp_1"]["state"]
    assert flop["kind"] == "ff" and flop["vars"] == ["IQ", "IQ_N"]
    assert flop["clear"] == "!RESET_B" and flop["preset"] is None
    assert read["sky130_fd_sc_hd__dlxtn_1"]["state"]["enable"] == "!GATE_N"


def test_liberty_precedence():
    # ! binds tightest, then AND (also a space), then XOR, then OR
    assert cell_floor.evaluate("!A&B", {"A": 1, "B": 1}) == 0
    assert cell_floor.evaluate("A B", {"A": 1, "B": 0}) == 0
    assert cell_floor.evaluate("A^B&C", {"A": 1, "B": 1, "C": 0}) == 1
    assert cell_floor.evaluate("!(A+B)", {"A": 0, "B": 0}) == 1
    assert cell_floor.evaluate("(!A1&!A2) | (!B1)", {"A1": 0, "A2": 1, "B1": 1}) == 0
    assert cell_floor.evaluate("A'", {"A": 1}) == 1


def test_cells_without_logic_and_dont_use_left_out():
    chosen = cell_floor.chosen_cells(cells(), ["sky130_fd_sc_hd__dlygate*"])
    assert chosen == ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlxtn_1"]


def test_combinational_plan_walks_every_vector():
    plan = cell_floor.combinational_plan("a21oi", cells()["sky130_fd_sc_hd__a21oi_1"])
    assert len(plan["checks"]) == 9
    expected = [check[2]["Y"] for check in plan["checks"]]
    assert expected == [1, 1, 1, 0, 0, 0, 0, 0, 1]


def test_flop_plan_follows_data_and_clear():
    plan = cell_floor.sequential_plan("dfrtp", cells()["sky130_fd_sc_hd__dfrtp_1"], seed=1)
    clock = plan["drive"]["CLK"]
    assert clock[:3] == [(0.0, 0), (cell_floor.CLOCK_RISE_NS, 1), (cell_floor.CLOCK_FALL_NS, 0)]
    data = dict(plan["drive"]["D"])
    reset = dict(plan["drive"]["RESET_B"])
    for index, (_, _, expected) in enumerate(plan["checks"]):
        start = index * cell_floor.PERIOD_NS
        assert expected["Q"] == (data[start] if reset[start] else 0)
    assert reset[0.0] == 0


def test_latch_enable_low_is_pulsed_low():
    plan = cell_floor.sequential_plan("dlxtn", cells()["sky130_fd_sc_hd__dlxtn_1"], seed=1)
    assert plan["drive"]["GATE_N"][:3] == [(0.0, 1), (cell_floor.CLOCK_RISE_NS, 0), (cell_floor.CLOCK_FALL_NS, 1)]


def test_judge_counts_wrong_and_between_levels():
    plan = {"outputs": ["Y"], "checks": [(19.0, 0.0, {"Y": 1}), (39.0, 20.0, {"Y": 0}), (59.0, 40.0, {"Y": 1})]}
    waves = {"time": [0.0, 18e-9, 20e-9, 25e-9, 40e-9, 60e-9], "v(y)": [0.9, 0.9, 0.9, 0.0, 0.0, 0.45]}
    wrong, slowest = cell_floor.judge(plan, waves, lambda pin: pin.lower(), 0.9)
    assert wrong == 1
    assert 2.0 < slowest < 5.0


def test_extracted_library_joins_the_cells_and_refuses_a_missing_one(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "sky130_fd_sc_hd__inv_1.spice").write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    (folder / "sky130_fd_sc_hd__nand2_1.spice").write_text(".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    library = cell_floor.extracted_library(folder, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"],
                                           tmp_path / "out" / "cells.spice")
    ports = cell_floor.spice_ports(library)
    assert ports["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert ports["sky130_fd_sc_hd__inv_1"][0] == "A"
    try:
        cell_floor.extracted_library(folder, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1"], tmp_path / "x.spice")
    except RuntimeError as error:
        assert "dfrtp_1" in str(error)
    else:
        raise AssertionError("a cell without its extracted netlist was accepted")
