import json
from pathlib import Path

import pytest

from sacram_tools import flow_figures

CASES = Path(__file__).parent / "cases"


def test_worst_slack_over_corners():
    setup, hold = flow_figures.worst_slacks((CASES / "finish.rpt").read_text())
    assert setup == pytest.approx(3.50)
    assert hold == pytest.approx(-0.12)


def test_worst_slack_in_either_order():
    text = (CASES / "finish.rpt").read_text()
    blocks = text.split("Startpoint:")
    reordered = "Startpoint:".join([blocks[0]] + blocks[:0:-1])
    assert flow_figures.worst_slacks(reordered) == flow_figures.worst_slacks(text)


def test_missing_corner_fails():
    text = (CASES / "finish.rpt").read_text().replace("Corner: fast", "Corner: slow")
    with pytest.raises(flow_figures.ReportError, match="fast"):
        flow_figures.worst_slacks(text)


def test_garbled_slack_fails():
    text = (CASES / "finish.rpt").read_text().replace("3.50   slack (MET)", "slack (MET)")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.worst_slacks(text)


def test_route_markers_and_metric():
    report = "violation type: Short\n  srcs: a b\nviolation type: Cut spacing\n"
    assert flow_figures.route_violations(report, json.dumps({"detailedroute__route__drc_errors": 0})) == 2
    assert flow_figures.route_violations("", json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations("", "{}")


def test_antenna_takes_the_last_check():
    log = "[INFO ANT-0002] Found 4 net violations.\n...\n[INFO ANT-0002] Found 1 net violations.\n"
    assert flow_figures.antenna_violations(log) == 1
    with pytest.raises(flow_figures.ReportError):
        flow_figures.antenna_violations("[INFO GRT-0012] Found 0 antenna violations.\n")


def test_missing_run_fails(tmp_path):
    assert flow_figures.main([str(tmp_path), str(tmp_path / "netlist.json")]) == 1


def delay_case():
    return json.loads((CASES / "delay_cells.json").read_text())


def test_delay_cells_into_registers():
    # Between registers, on an input through a buffer, and a hold buffer; not the one on an output
    assert flow_figures.delay_cells(delay_case()) == 3


def test_delay_cell_on_an_output_only_does_not_count():
    netlist = delay_case()
    cells = netlist["modules"]["sacram_seq"]["cells"]
    del cells["loop_delay"], cells["input_delay"], cells["hold7"]
    assert flow_figures.delay_cells(netlist) == 0
    cells["output_delay"]["connections"]["X"] = [10]
    assert flow_figures.delay_cells(netlist) == 1


def test_delay_cells_need_directions_and_registers():
    netlist = delay_case()
    del netlist["modules"]["sky130_fd_sc_hd__dlygate4sd3_1"]
    with pytest.raises(flow_figures.ReportError, match="no direction"):
        flow_figures.delay_cells(netlist)
    netlist = delay_case()
    cells = netlist["modules"]["sacram_seq"]["cells"]
    for name in [name for name in cells if "DFF" in name]:
        del cells[name]
    with pytest.raises(flow_figures.ReportError, match="no register"):
        flow_figures.delay_cells(netlist)
    with pytest.raises(flow_figures.ReportError, match="no module"):
        flow_figures.delay_cells({"modules": {}})
