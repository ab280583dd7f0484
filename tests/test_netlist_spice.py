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


# WIRE LOADS

def test_spef_wire_loads_land_on_their_nets():
    netlist, pins = load()
    caps = netlist_spice.spef_wire_caps((CASES / "seq_wires.spef").read_text())
    assert caps == {"clk": 0.0052, "next": 0.0011, "sel[0]": 0.0007, "sel[1]": 0.0023, "q": 0.004}
    lines = netlist_spice.to_spice(netlist, pins, "toy", wire_caps=caps).splitlines()
    assert "cw1 clk vss 5.2f" in lines
    assert "cw2 next vss 1.1f" in lines
    assert "cw4 sel0 vss 0.7f" in lines
    assert "cw5 sel1 vss 2.3f" in lines
    assert lines[-1] == ".ends"


def test_spef_in_femtofarads_is_scaled():
    text = (CASES / "seq_wires.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert netlist_spice.spef_wire_caps(text)["clk"] == pytest.approx(5.2e-6)


def test_spef_net_missing_from_netlist_fails():
    netlist, pins = load()
    caps = netlist_spice.spef_wire_caps((CASES / "seq_wires.spef").read_text())
    caps["stray"] = 0.001
    with pytest.raises(netlist_spice.NetlistError, match="stray is not in the netlist"):
        netlist_spice.to_spice(netlist, pins, "toy", wire_caps=caps)


def test_net_without_wire_fails():
    netlist, pins = load()
    caps = netlist_spice.spef_wire_caps((CASES / "seq_wires.spef").read_text())
    del caps["next"]
    with pytest.raises(netlist_spice.NetlistError, match="no wire in the SPEF, first next"):
        netlist_spice.to_spice(netlist, pins, "toy", wire_caps=caps)


def test_garbled_spef_fails():
    text = (CASES / "seq_wires.spef").read_text()
    with pytest.raises(netlist_spice.NetlistError, match="C_UNIT"):
        netlist_spice.spef_wire_caps(text.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(netlist_spice.NetlistError, match="name map"):
        netlist_spice.spef_wire_caps(text.replace("*D_NET *5 ", "*D_NET *9 "))
    with pytest.raises(netlist_spice.NetlistError, match="capacitance"):
        netlist_spice.spef_wire_caps(text.replace("*D_NET *5 0.004", "*D_NET *5 0.0x4"))
    with pytest.raises(netlist_spice.NetlistError, match="no D_NET"):
        netlist_spice.spef_wire_caps(text.split("*D_NET")[0])


# EXTRACTED CELL VIEWS

def test_unlisted_kit_cell_is_found(tmp_path):
    config = tmp_path / "views.toml"
    config.write_text('[[cell]]\nname = "sky130_fd_sc_hd__dfrtp_1"\nparasitics = "c"\n\n'
                      '[[cell]]\nname = "sky130_fd_sc_hd__nand2_1"\n')
    netlist, pins = load()
    text = netlist_spice.to_spice(netlist, pins, "toy")
    listed = netlist_spice.extracted_cells(config)
    assert listed == {"sky130_fd_sc_hd__dfrtp_1"}
    assert netlist_spice.unlisted_cells(text, listed) == ["sky130_fd_sc_hd__nand2_1"]
    assert netlist_spice.unlisted_cells(text, listed | {"sky130_fd_sc_hd__nand2_1"}) == []


def test_netlist_with_unlisted_cell_is_not_written(tmp_path):
    config = tmp_path / "views.toml"
    config.write_text('[[cell]]\nname = "sky130_fd_sc_hd__dfrtp_1"\nparasitics = "c"\n')
    out = tmp_path / "out.spice"
    assert netlist_spice.main([str(CASES / "seq_netlist.json"), str(CASES / "hd_cells.spice"), str(out),
                               "--top", "toy", "--extracted-in", str(config)]) == 1
    assert not out.exists()
    config.write_text("[[cell]\n")
    assert netlist_spice.main([str(CASES / "seq_netlist.json"), str(CASES / "hd_cells.spice"), str(out),
                               "--top", "toy", "--extracted-in", str(config)]) == 1


def test_unread_cell_output_needs_no_wire():
    netlist, pins = load()
    cells = netlist["modules"]["toy"]["cells"]
    cells["spare"] = {"type": "sky130_fd_sc_hd__nand2_1", "port_directions": {"Y": "output"},
                      "connections": {"A": [3], "B": [4], "Y": [9]}}
    caps = netlist_spice.spef_wire_caps((CASES / "seq_wires.spef").read_text())
    lines = netlist_spice.to_spice(netlist, pins, "toy", wire_caps=caps).splitlines()
    assert "x3 sel0 sel1 vss vss vdd vdd n9 sky130_fd_sc_hd__nand2_1" in lines
    assert not any(line.startswith("cw") and " n9 " in line for line in lines)
