"""Print the sequencer's routing, antenna, slack and delay-cell figures from a stock flow run."""

import argparse
import json
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "sacram_seq"
VARIANT = "base"
CORNERS = ("slow", "fast")

REGISTER = re.compile(r"__(df|edf|sdf|sedf|dlx|dlr|dlclkp)")
DELAY = re.compile(r"__(dlygate|dlymetal|clkdlybuf)")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def route_violations(drc_report, route_metrics):
    """Markers in the detailed router's DRC report, checked against its metric."""
    markers = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    metrics = json.loads(route_metrics)
    if "detailedroute__route__drc_errors" not in metrics:
        raise ReportError("route metrics hold no DRC count")
    return max(markers, int(metrics["detailedroute__route__drc_errors"]))


def antenna_violations(route_log):
    """Nets that the last antenna check after detailed routing reported."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log)
    if not counts:
        raise ReportError("route log holds no antenna check")
    return int(counts[-1])


def worst_slacks(finish_report):
    """Worst setup (max paths) and hold (min paths) slack over the slow and fast corners."""
    slacks = {"max": [], "min": []}
    seen = set()
    for block in re.split(r"^Startpoint:", finish_report, flags=re.MULTILINE)[1:]:
        path_type = re.search(r"^Path Type: (max|min)\s*$", block, re.MULTILINE)
        corner = re.search(r"^Corner: (\S+)", block, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", block, re.MULTILINE)
        if not (path_type and corner and slack):
            raise ReportError("a path in the finish report has no type, corner or slack")
        slacks[path_type.group(1)].append(float(slack.group(1)))
        seen.add(corner.group(1))
    for corner in CORNERS:
        if not re.search(rf"^Corner: {corner}\s*$", finish_report, re.MULTILINE):
            raise ReportError(f"the finish report never names the {corner} corner")
    if not slacks["max"] or not slacks["min"]:
        raise ReportError("the finish report lacks setup or hold paths")
    return min(slacks["max"]), min(slacks["min"])


def delay_cells(netlist, top=DESIGN):
    """Delay cells, and buffers that hold repair inserted, on any path into a register."""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise ReportError(f"the netlist holds no module {top}")
    cells = modules[top].get("cells", {})
    if not cells:
        raise ReportError("the netlist holds no cell")

    def direction(kind, pin):
        port = modules.get(kind, {}).get("ports", {}).get(pin)
        if port is None:
            raise ReportError(f"no direction for pin {pin} of {kind}")
        return port["direction"]

    # FAN-OUT GRAPH
    loads = {}
    outputs = {}
    for name, cell in cells.items():
        outputs[name] = []
        for pin, bits in cell["connections"].items():
            for bit in bits:
                if direction(cell["type"], pin) == "output":
                    outputs[name].append(bit)
                else:
                    loads.setdefault(bit, []).append(name)
    if not any(REGISTER.search(cell["type"]) for cell in cells.values()):
        raise ReportError("the netlist holds no register")

    def reaches_register(start):
        seen, stack = {start}, [start]
        while stack:
            for bit in outputs[stack.pop()]:
                for load in loads.get(bit, []):
                    if REGISTER.search(cells[load]["type"]):
                        return True
                    if load not in seen:
                        seen.add(load)
                        stack.append(load)
        return False

    return sum(1 for name, cell in cells.items()
               if (DELAY.search(cell["type"]) or name.startswith("hold")) and reaches_register(name))


def check_derate(final_sdc):
    for edge, value in (("late", 1.05), ("early", 0.95)):
        match = re.search(rf"set_timing_derate\s+-{edge}\s+([\d.]+)", final_sdc)
        if not match or abs(float(match.group(1)) - value) > 1e-6:
            raise ReportError(f"the final SDC has no {edge} derate of {value}")


def figures(work, netlist_path):
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / VARIANT
    reports, logs, results = work / "reports" / tail, work / "logs" / tail, work / "results" / tail

    check_derate(read(results / "6_final.sdc"))
    setup, hold = worst_slacks(read(reports / "6_finish.rpt"))

    # The metric is the flow's own worst over both corners; a mismatch means the report was misread.
    metrics = json.loads(read(logs / "6_report.json"))
    for name, value in (("setup", setup), ("hold", hold)):
        key = f"finish__timing__{name}__ws"
        if key not in metrics or abs(float(metrics[key]) - value) > 0.006:
            raise ReportError(f"{name} slack {value} from the report disagrees with {key}")

    return {
        "route_violations": route_violations(read(reports / "5_route_drc.rpt"),
                                             read(logs / "5_2_route.json")),
        "antenna_violations": antenna_violations(read(logs / "5_2_route.log")),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "delay_cells": delay_cells(json.loads(read(netlist_path))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("netlist", help="Yosys JSON of the final netlist, with the kit cells as blackboxes")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work, args.netlist)
    except (ReportError, ValueError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
