import json
from pathlib import Path

import pytest

from sacram_tools import netlist_spice

CASES = Path(__file__).parent / "cases"


def load():
    netlist = json.loads((CASES / "seq_netlist.json").read_text())
    pins = netlist_spice.read_subckt_pins(CASES / "hd_cells.spice")
    return netlist, pins


def test_pin_order_and_power():
    netlist, pins = load()
    lines = netlist_spice.to_spice(netlist, pins, "toy").splitlines()
    assert lines[0] == ".subckt toy clk sel1 sel0 q vdd vss"
    assert "x1 clk next sel1 vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" in lines
    assert "x2 sel0 sel1 vss vss vdd vdd next sky130_fd_sc_hd__nand2_1" in lines
    assert lines[-1] == ".ends"


def test_constant_is_refused():
    netlist, pins = load()
    netlist["modules"]["toy"]["cells"]["gate"]["connections"]["B"] = ["1"]
    with pytest.raises(netlist_spice.NetlistError, match="constant"):
        netlist_spice.to_spice(netlist, pins, "toy")


def test_cell_without_model_is_refused():
    netlist, pins = load()
    netlist["modules"]["toy"]["cells"]["gate"]["type"] = "sky130_fd_sc_hd__nand2_2"
    with pytest.raises(netlist_spice.NetlistError, match="no SPICE model"):
        netlist_spice.to_spice(netlist, pins, "toy")


def test_undriven_input_is_refused():
    netlist, pins = load()
    netlist["modules"]["toy"]["cells"]["flop"]["connections"]["D"] = [9]
    with pytest.raises(netlist_spice.NetlistError, match="no driver"):
        netlist_spice.to_spice(netlist, pins, "toy")


def test_garbled_json_fails(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text('{"modules": {"toy": ')
    assert netlist_spice.main([str(broken), str(CASES / "hd_cells.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
