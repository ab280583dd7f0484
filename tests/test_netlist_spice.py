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


# ROUTED NETLIST

def physical():
    netlist, _ = load()
    pins = netlist_spice.read_subckt_pins(CASES / "hd_physical.spice")
    devices = netlist_spice.read_subckt_devices(CASES / "hd_physical.spice")
    components = netlist_spice.def_components((CASES / "seq_final.def").read_text())
    return netlist, pins, devices, components


def test_subckt_devices_are_counted():
    devices = netlist_spice.read_subckt_devices(CASES / "hd_physical.spice")
    assert devices["sky130_fd_sc_hd__decap_3"] == 2
    assert devices["sky130_fd_sc_hd__clkbuf_1"] == 2
    assert devices["sky130_fd_sc_hd__fill_1"] == 0
    assert devices["sky130_fd_sc_hd__tapvpwrvgnd_1"] == 0


def test_def_components_with_a_wrapped_line():
    components = netlist_spice.def_components((CASES / "seq_final.def").read_text())
    assert len(components) == 6
    assert components["FILLER_0_9"] == "sky130_fd_sc_hd__fill_1"
    assert components["DECAP_3"] == "sky130_fd_sc_hd__decap_3"


def test_def_count_mismatch_fails():
    text = (CASES / "seq_final.def").read_text().replace("COMPONENTS 6 ;", "COMPONENTS 7 ;")
    with pytest.raises(netlist_spice.NetlistError, match="announces 7"):
        netlist_spice.def_components(text)
    with pytest.raises(netlist_spice.NetlistError, match="no COMPONENTS"):
        netlist_spice.def_components("VERSION 5.8 ;\n")


def test_escaped_def_names_match_the_netlist():
    text = "COMPONENTS 1 ;\n    - count\\[1\\]\\$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n"
    assert netlist_spice.def_components(text) == {"count[1]$_DFF_PN0_": "sky130_fd_sc_hd__dfrtp_1"}


def test_decap_is_kept_and_fill_and_tap_dropped():
    netlist, pins, devices, components = physical()
    module = netlist["modules"]["toy"]
    assert netlist_spice.add_physical_cells(module, components, pins, devices) == (1, 3)
    lines = netlist_spice.to_spice(netlist, pins, "toy").splitlines()
    assert "x1 vss vss vdd vdd sky130_fd_sc_hd__decap_3" in lines
    assert not any("fill" in line or "tap" in line for line in lines)


def test_netlist_cell_missing_from_def_fails():
    netlist, pins, devices, components = physical()
    del components["gate"]
    with pytest.raises(netlist_spice.NetlistError, match="not in the DEF"):
        netlist_spice.add_physical_cells(netlist["modules"]["toy"], components, pins, devices)


def test_def_cell_with_signals_missing_from_netlist_fails():
    netlist, pins, devices, components = physical()
    components["extra"] = "sky130_fd_sc_hd__clkbuf_1"
    with pytest.raises(netlist_spice.NetlistError, match="signal pins"):
        netlist_spice.add_physical_cells(netlist["modules"]["toy"], components, pins, devices)


def test_open_output_gets_its_own_node():
    netlist, _ = load()
    pins = netlist_spice.read_subckt_pins(CASES / "hd_physical.spice")
    netlist["modules"]["toy"]["cells"]["load"] = {
        "type": "sky130_fd_sc_hd__clkbuf_1", "port_directions": {"A": "input"}, "connections": {"A": [2]}}
    netlist["modules"]["sky130_fd_sc_hd__clkbuf_1"] = {
        "ports": {"A": {"direction": "input", "bits": [2]}, "X": {"direction": "output", "bits": [3]}}}
    lines = netlist_spice.to_spice(netlist, pins, "toy").splitlines()
    assert "x3 clk vss vss vdd vdd open3_x sky130_fd_sc_hd__clkbuf_1" in lines


def test_open_input_still_fails():
    netlist, pins = load()
    del netlist["modules"]["toy"]["cells"]["flop"]["connections"]["D"]
    netlist["modules"]["sky130_fd_sc_hd__dfrtp_1"] = {"ports": {"D": {"direction": "input", "bits": [2]}}}
    with pytest.raises(netlist_spice.NetlistError, match="pin D is not connected"):
        netlist_spice.to_spice(netlist, pins, "toy")


def test_port_order_is_given_and_checked():
    netlist, pins = load()
    lines = netlist_spice.to_spice(netlist, pins, "toy", ["sel1", "sel0", "clk", "q"]).splitlines()
    assert lines[0] == ".subckt toy sel1 sel0 clk q vdd vss"
    with pytest.raises(netlist_spice.NetlistError, match="not clk q"):
        netlist_spice.to_spice(netlist, pins, "toy", ["clk", "q"])


def test_net_name_starting_with_a_digit_gets_a_letter():
    netlist, pins = load()
    netlist["modules"]["toy"]["netnames"] = {"_06_": {"hide_name": 0, "bits": [6]}}
    lines = netlist_spice.to_spice(netlist, pins, "toy").splitlines()
    assert "x2 sel0 sel1 vss vss vdd vdd w06 sky130_fd_sc_hd__nand2_1" in lines
