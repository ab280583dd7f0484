"""Runs every kit cell that the sequencer's flow may pick in transistors at one corner and supply."""

import argparse
import json
import os
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = "sky130_fd_sc_hd"
STEP_NS = 20.0            # combinational vector
PERIOD_NS = 40.0          # sequential cycle
CLOCK_RISE_NS = 15.0
CLOCK_FALL_NS = 35.0
CHECK_AHEAD_NS = 1.0
EDGE_NS = 0.15
LOAD_FF = 5.0
CYCLES = 48
BATCH = 24

BRACES = re.compile(r"[{}]")

# Cells without logic, and those that the flow never places
NO_LOGIC = ("decap", "fill", "tap", "diode", "probe", "lpflow", "macro_sparecell", "conb")


# LIBERTY

def liberty_groups(text, kind):
    """(name, body) of every top-level group of one kind, braces matched."""
    for match in re.finditer(rf'\b{kind}\s*\(([^)]*)\)\s*{{', text):
        depth, index = 1, match.end()
        for brace in BRACES.finditer(text, index):
            depth += 1 if brace.group() == "{" else -1
            if depth == 0:
                index = brace.start()
                break
        yield match.group(1).strip().strip('"'), text[match.end():index]


def attribute(body, name):
    match = re.search(rf'\b{name}\s*:\s*"([^"]*)"', body)
    return match.group(1) if match else None


def top_level(body):
    """The body with its nested groups removed."""
    out, depth = [], 0
    for char in body:
        depth += char == "{"
        if depth == 0:
            out.append(char)
        depth -= char == "}"
    return "".join(out)


def read_cells(liberty):
    text = Path(liberty).read_text()
    cells = {}
    for name, body in liberty_groups(text, "cell"):
        pins = {}
        for pin, pin_body in liberty_groups(body, "pin"):
            own = top_level(pin_body)
            pins[pin] = {"direction": attribute(own, "direction"), "function": attribute(own, "function")}
        state = None
        for kind in ("ff", "latch"):
            for variables, group in liberty_groups(body, kind):
                state = {"kind": kind, "vars": [word.strip('" ') for word in variables.split(",")]}
                for key in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset",
                            "clear_preset_var1", "clear_preset_var2"):
                    state[key] = attribute(group, key)
        cells[name] = {"pins": pins, "state": state, "statetable": "statetable" in body}
    return cells


def python_expression(function):
    """Liberty boolean function as a Python expression over 0/1 names."""
    text = function.replace("'", "")
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[()!&|*+^]|\s+", text)
    out, previous = [], None
    for token in tokens:
        if token.isspace():
            continue
        operand_start = token == "(" or token == "!" or re.match(r"[A-Za-z_]", token)
        operand_end = previous is not None and (previous == ")" or re.match(r"[A-Za-z_]", previous))
        if operand_start and operand_end:
            out.append("&")
        out.append({"!": "~", "*": "&", "+": "|"}.get(token, token))
        previous = token
    return "".join(out)


def evaluate(function, values):
    if function in ("0", "1"):
        return int(function)
    return int(eval(python_expression(function), {"__builtins__": {}}, dict(values))) & 1


# STIMULUS

def level(bit):
    return "{vdd}" if bit else "0"


def pwl(changes):
    """PWL from (time_ns, bit) pairs, the first at time 0."""
    points = [f"0n {level(changes[0][1])}"]
    for (time, bit), (_, last) in zip(changes[1:], changes):
        if bit != last:
            points += [f"{time:.3f}n {level(last)}", f"{time + EDGE_NS:.3f}n {level(bit)}"]
    return "pwl(" + " ".join(points) + ")"


def combinational_plan(name, cell):
    inputs = [pin for pin, data in cell["pins"].items() if data["direction"] == "input"]
    outputs = {pin: data["function"] for pin, data in cell["pins"].items()
               if data["direction"] == "output" and data["function"]}
    vectors = [{pin: (code >> bit) & 1 for bit, pin in enumerate(inputs)} for code in range(1 << len(inputs))]
    vectors = vectors + vectors[:1]
    drive = {pin: [(index * STEP_NS, vector[pin]) for index, vector in enumerate(vectors)] for pin in inputs}
    checks = [((index + 1) * STEP_NS - CHECK_AHEAD_NS, index * STEP_NS,
               {pin: evaluate(function, vector) for pin, function in outputs.items()})
              for index, vector in enumerate(vectors)]
    return {"inputs": inputs, "outputs": list(outputs), "drive": drive, "checks": checks,
            "stop": len(vectors) * STEP_NS}


def active(expression, values):
    return expression is not None and evaluate(expression, values)


def sequential_plan(name, cell, seed):
    state = cell["state"]
    pins = cell["pins"]
    inputs = [pin for pin, data in pins.items() if data["direction"] == "input"]
    outputs = {pin: data["function"] for pin, data in pins.items()
               if data["direction"] == "output" and data["function"]}
    control = state["clocked_on"] if state["kind"] == "ff" else state["enable"]
    clock = re.sub(r"[!()\s]", "", control)
    inverted = control.strip().startswith("!")
    asynchronous = [re.sub(r"[!()\s]", "", state[key]) for key in ("clear", "preset") if state[key]]
    data_pins = [pin for pin in inputs if pin != clock and pin not in asynchronous]
    rng = random.Random(seed)
    stored, inverse = 0, 1
    drive = {pin: [] for pin in inputs}
    checks = []
    for index in range(CYCLES):
        start = index * PERIOD_NS
        values = {pin: rng.randint(0, 1) for pin in data_pins}
        asserted = {0: asynchronous[:1], 3: asynchronous[:1], 5: asynchronous[-1:]}.get(index % 7, [])
        if index % 14 == 3:
            asserted = asynchronous
        for pin in asynchronous:
            values[pin] = 0 if pin in asserted else 1
        for pin in data_pins + asynchronous:
            drive[pin].append((start, values[pin]))
        idle, pulse = (1, 0) if inverted else (0, 1)
        drive[clock] += [(start, idle), (start + CLOCK_RISE_NS, pulse), (start + CLOCK_FALL_NS, idle)]
        clear = active(state["clear"], values)
        preset = active(state["preset"], values)
        if clear and preset:
            stored = 1 if state["clear_preset_var1"] == "H" else 0
            inverse = 1 if state["clear_preset_var2"] == "H" else 0
        elif clear or preset:
            stored, inverse = int(preset), int(clear)
        else:
            env = dict(values)
            env[state["vars"][0]], env[state["vars"][1]] = stored, inverse
            expression = state["next_state"] if state["kind"] == "ff" else state["data_in"]
            stored = evaluate(expression, env)
            inverse = 1 - stored
        env = {state["vars"][0]: stored, state["vars"][1]: inverse}
        checks.append((start + PERIOD_NS - CHECK_AHEAD_NS, start + CLOCK_RISE_NS,
                       {pin: evaluate(function, env) for pin, function in outputs.items()}))
    return {"inputs": inputs, "outputs": list(outputs), "drive": drive, "checks": checks,
            "stop": CYCLES * PERIOD_NS}


def chosen_cells(cells, dont_use):
    patterns = [re.compile(word.replace("*", ".*") + "$") for word in dont_use]
    out = []
    for name, cell in sorted(cells.items()):
        base = name.replace(f"{KIT}__", "")
        if any(base.startswith(word) for word in NO_LOGIC) or any(p.match(name) for p in patterns):
            continue
        if cell["statetable"] or not any(data["direction"] == "output" for data in cell["pins"].values()):
            continue
        out.append(name)
    return out


def extracted_library(folder, names, out):
    """One SPICE library of the cells' extracted netlists (signoff extract's CELL.spice files)."""
    missing = [name for name in names if not (Path(folder) / f"{name}.spice").exists()]
    if missing:
        raise RuntimeError(f"{len(missing)} cells have no extracted netlist in {folder}, first {missing[0]}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("".join((Path(folder) / f"{name}.spice").read_text() + "\n" for name in names))
    return Path(out)


def spice_ports(kit_spice):
    ports = {}
    for line in Path(kit_spice).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            ports[words[1]] = words[2:]
    return ports


def deck(header, kit_spice, batch, plans, ports, vdd):
    lines = ["cell floor batch", *header, f".param vdd={vdd}", f".include {kit_spice}", "vvdd vdd 0 {vdd}"]
    saved = []
    stop = max(plans[name]["stop"] for name in batch)
    for number, name in enumerate(batch):
        plan = plans[name]
        nets = {}
        for pin in ports[name]:
            if pin in ("VPWR", "VPB"):
                nets[pin] = "vdd"
            elif pin in ("VGND", "VNB"):
                nets[pin] = "0"
            else:
                nets[pin] = f"c{number}_{pin.lower()}"
        for pin in plan["inputs"]:
            lines.append(f"v{number}_{pin.lower()} {nets[pin]} 0 {pwl(plan['drive'][pin])}")
        for pin in plan["outputs"]:
            lines.append(f"cl{number}_{pin.lower()} {nets[pin]} 0 {LOAD_FF}f")
            saved.append(nets[pin])
        lines.append(f"x{number} {' '.join(nets[pin] for pin in ports[name])} {name}")
    vectors = " ".join(f"v({net})" for net in saved)
    lines += [f".save {vectors}", f".tran 0.1n {stop:.1f}n 0 0.5n", ".control", "set num_threads=1", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


# JUDGEMENT

def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    return {name.lower(): [row[index] for row in rows] for index, name in enumerate(names)}


def at(times, values, when):
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if times[middle] <= when else (low, middle)
    if times[high] == times[low]:
        return values[low]
    share = (when - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def judge(plan, waves, net_of, vdd):
    """Wrong checks, and the longest time from the launching change to the last 50 % crossing."""
    times = [value * 1e9 for value in waves["time"]]
    wrong, slowest = 0, 0.0
    for pin in plan["outputs"]:
        values = waves[f"v({net_of(pin)})"]
        for when, launch, expected in plan["checks"]:
            level = at(times, values, when)
            if (level > 0.8 * vdd) != bool(expected[pin]) or 0.2 * vdd < level < 0.8 * vdd:
                wrong += 1
                continue
            last = None
            for index in range(1, len(times)):
                if times[index] < launch or times[index - 1] > when:
                    continue
                before, after = values[index - 1] - vdd / 2, values[index] - vdd / 2
                if before * after < 0:
                    share = before / (before - after)
                    last = times[index - 1] + share * (times[index] - times[index - 1])
            if last is not None:
                slowest = max(slowest, last - launch)
    return wrong, slowest


def run_batch(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "batch.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "batch.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "waves.txt").exists():
        raise RuntimeError(f"ngspice failed in {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header", help="model lines of a run.sp that signoff wrote at the corner")
    parser.add_argument("out")
    parser.add_argument("--vdd", type=float, default=0.9)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--dont-use", default="", help="cell patterns to leave out, as in DONT_USE_CELLS")
    parser.add_argument("--only", default="", help="a regular expression on cell names")
    parser.add_argument("--extracted", help="folder of extracted cell netlists (signoff extract) to run "
                                            "in place of the kit's plain ones")
    args = parser.parse_args(argv)

    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref" / KIT
    cells = read_cells(kit / f"lib/{KIT}__tt_025C_1v80.lib")
    names = [name for name in chosen_cells(cells, args.dont_use.split()) if re.search(args.only, name)]
    library = kit / f"spice/{KIT}.spice"
    if args.extracted:
        library = extracted_library(args.extracted, names, Path(args.out) / "cells.spice").resolve()
    ports = spice_ports(library)

    # Some kit netlists leave output pins out of the port list. Such a cell cannot be shown to
    # work, so it counts as failing.
    unsimulated = [name for name in names if name not in ports or
                   {pin for pin, data in cells[name]["pins"].items() if data["direction"]} - set(ports[name])]
    names = [name for name in names if name not in unsimulated]
    plans = {}
    for number, name in enumerate(names):
        cell = cells[name]
        plans[name] = sequential_plan(name, cell, number) if cell["state"] else combinational_plan(name, cell)

    header = [line for line in Path(args.header).read_text().splitlines()
              if line.startswith((".param", ".include", ".option", ".temp", ".lib"))
              and "cells.spice" not in line and not line.startswith((".param vdd", ".param vret"))]
    batches = [names[index:index + BATCH] for index in range(0, len(names), BATCH)]
    out = Path(args.out)

    def one(number):
        batch = batches[number]
        folder = out / f"batch{number:02d}"
        run_batch(folder, deck(header, library, batch, plans, ports, args.vdd))
        waves = read_waves(folder / "waves.txt")
        results = {}
        for index, name in enumerate(batch):
            position = names.index(name) - number * BATCH
            wrong, slowest = judge(plans[name], waves, lambda pin, p=position: f"c{p}_{pin.lower()}", args.vdd)
            results[name] = {"wrong": wrong, "checks": len(plans[name]["checks"]) * len(plans[name]["outputs"]),
                             "slowest_ns": round(slowest, 2)}
        return results

    results = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for part in pool.map(one, range(len(batches))):
            results.update(part)
    for name in unsimulated:
        results[name] = {"wrong": -1, "checks": 0, "slowest_ns": 0.0}
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    for name, result in results.items():
        mark = "ok" if result["wrong"] == 0 else "FAIL" if result["wrong"] > 0 else "NONE"
        print(f"{name:40s} {mark:4s} wrong {result['wrong']:3d}/{result['checks']:<4d} slowest {result['slowest_ns']:7.2f} ns")
    failing = sorted(name for name, result in results.items() if result["wrong"])
    print(f"failing = {len(failing)} of {len(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
