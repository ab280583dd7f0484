"""Gate-level run of the sequencer from every code of its flip-flops, and its judgement."""

import argparse
import json
import re
import sys
from collections import deque
from pathlib import Path

REGISTER = re.compile(r"__(df|edf|sdf|sedf|dlx|dlr)")
BUFFER = re.compile(r"__(buf|clkbuf|dlygate\w*|dlymetal\w*|clkdlybuf\w*)_\d+$")
SETTLES = range(4)
SEQUENCES = [(0, 0), (0, 1), (1, 0), (1, 1)]
MAX_CODE_FLOPS = 10
INPUTS = {"clk", "rst_n", "pd", "settle"}


class CodesError(Exception):
    pass


# STATE TABLE

class Table:
    """The sequencer's table: a state is (phase, count, pd_q), and pd reaches it through pd_q."""

    ports = ("arr_on", "pre_en", "ready", "run")
    outputs = {"RET": "0000", "WAKE": "1100", "ACTIVE": "1111", "DOWN": "1101"}
    start = ("RET", 0, 1)

    @staticmethod
    def step(state, pd, settle):
        phase, count, pd_q = state
        if phase == "RET":
            return ("RET" if pd_q else "WAKE", 0, pd)
        if phase == "WAKE":
            if pd_q:
                return ("RET", 0, pd)
            if count == settle:
                return ("ACTIVE", 0, pd)
            return ("WAKE", count + 1, pd)
        if phase == "ACTIVE":
            return ("DOWN" if pd_q else "ACTIVE", 0, pd)
        return ("RET", 0, pd)

    @classmethod
    def output(cls, state):
        return cls.outputs[state[0]]

    @staticmethod
    def is_ret(state):
        return state[0] == "RET"


# NETLIST

def _module(netlist, top):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise CodesError(f"the netlist holds no module {top}")
    return modules, modules[top]


def _pin_bit(cell, pin):
    bits = cell["connections"].get(pin)
    if not bits or len(bits) != 1:
        raise CodesError(f"a {cell['type']} has no single net on {pin}")
    return bits[0]


def code_flops(netlist, top="sacram_seq"):
    """Flip-flops of the code, in name order, leaving out the two stages of the reset synchronizer."""
    modules, module = _module(netlist, top)
    cells = module["cells"]
    drivers = {}
    for name, cell in cells.items():
        ports = modules.get(cell["type"], {}).get("ports", {})
        for pin, bits in cell["connections"].items():
            if ports.get(pin, {}).get("direction") == "output":
                for bit in bits:
                    drivers[bit] = name

    def source(bit):
        # Follow buffers back to the net's first driver.
        while bit in drivers and BUFFER.search(cells[drivers[bit]]["type"]):
            bit = _pin_bit(cells[drivers[bit]], "A")
        return bit

    flops = sorted(name for name, cell in cells.items() if REGISTER.search(cell["type"]))
    if "rst_n" not in module["ports"]:
        raise CodesError("the netlist has no rst_n port")
    reset = module["ports"]["rst_n"]["bits"][0]
    first = [name for name in flops if source(_pin_bit(cells[name], "D")) == reset]
    if len(first) != 1:
        raise CodesError(f"{len(first)} flip-flops sample rst_n, expected one")
    first_q = _pin_bit(cells[first[0]], "Q")
    second = [name for name in flops if source(_pin_bit(cells[name], "D")) == first_q]
    if len(second) != 1:
        raise CodesError(f"{len(second)} flip-flops follow the first synchronizer stage, expected one")
    code = [name for name in flops if name not in (first[0], second[0])]
    if not code or len(code) > MAX_CODE_FLOPS:
        raise CodesError(f"{len(code)} code flip-flops, expected 1 to {MAX_CODE_FLOPS}")
    return code


def output_ports(netlist, top="sacram_seq"):
    _, module = _module(netlist, top)
    ports = module["ports"]
    missing = INPUTS - set(ports)
    if missing:
        raise CodesError(f"the netlist lacks the inputs {sorted(missing)}")
    return [name for name, port in ports.items() if port["direction"] == "output"]


def escaped(name):
    return f"\\{name} "


def bench(netlist, top="sacram_seq"):
    """Verilog testbench that holds every code on the flip-flop outputs up to one edge."""
    flops = code_flops(netlist, top)
    outputs = output_ports(netlist, top)
    width = len(flops)
    lines = [
        "`timescale 1ns / 1ps",
        "module tb_seq_codes;",
        "    logic clk = 1'b0;",
        "    logic rst_n = 1'b0;",
        "    logic pd = 1'b1;",
        "    logic [1:0] settle = 2'd0;",
        f"    wire {', '.join(outputs)};",
        f"    wire [{width - 1}:0] flops;",
        f"    wire [{len(outputs) - 1}:0] outs;",
        "    logic [31:0] code;",
        "    logic pd_first, pd_second;",
        "    logic [%d:0] held, after_first, after_second;" % (width - 1),
        "    logic [%d:0] outs_first, outs_second;" % (len(outputs) - 1),
        "",
        f"    {top} dut (.clk(clk), .rst_n(rst_n), .pd(pd), .settle(settle), "
        + ", ".join(f".{name}({name})" for name in outputs) + ");",
        "",
        "    always #20 clk = ~clk;",
        "    assign flops = {" + ", ".join(f"dut.{escaped(name)}.Q" for name in flops) + "};",
        "    assign outs = {" + ", ".join(outputs) + "};",
        "",
        "    // A force follows its expression, and code holds still until the release. The code is",
        "    // forced on the outputs until an edge has taken the next state from it, because two",
        "    // flip-flops may share one D net.",
        "    task force_code();",
    ]
    for index, name in enumerate(flops):
        lines.append(f"        force dut.{escaped(name)}.Q = code[{width - 1 - index}];")
    lines += ["    endtask", "", "    task release_code();"]
    for name in flops:
        lines.append(f"        release dut.{escaped(name)}.Q;")
    lines += [
        "    endtask",
        "",
        "    initial begin",
        '        $display("FLOPS %s", "' + " ".join(flops) + '");',
        '        $display("OUTPUTS %s", "' + " ".join(outputs) + '");',
        "        for (int s = 0; s < 4; s++) begin",
        "            settle = s;",
        "            @(negedge clk) rst_n = 1'b0;",
        "            pd = 1'b1;",
        "            @(negedge clk) rst_n = 1'b1;",
        "            repeat (4) @(negedge clk);",
        '            $display("RESET %0d %b %b", s, flops, outs);',
        f"            for (code = 0; code < {2 ** width}; code++) begin",
        "                for (int pattern = 0; pattern < 4; pattern++) begin",
        "                    {pd_first, pd_second} = pattern[1:0];",
        "                    force_code();",
        "                    pd = pd_first;",
        "                    #5 held = flops;",
        "                    @(posedge clk) #5 release_code();",
        "                    @(negedge clk) after_first = flops;",
        "                    outs_first = outs;",
        "                    pd = pd_second;",
        "                    @(negedge clk) after_second = flops;",
        "                    outs_second = outs;",
        f'                    $display("CODE %0d %b %0d %0d %b %b %b %b %b", s, code[{width - 1}:0], '
        "pd_first, pd_second, held, after_first, outs_first, after_second, outs_second);",
        "                end",
        "            end",
        "        end",
        '        $display("DONE");',
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


# JUDGEMENT

def parse_log(text):
    flops = outputs = None
    resets, runs = {}, {}
    done = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "FLOPS":
            flops = words[1:]
        elif words[0] == "OUTPUTS":
            outputs = words[1:]
        elif words[0] == "RESET":
            if len(words) != 4:
                raise CodesError(f"unparsed line: {line}")
            resets[int(words[1])] = (words[2], words[3])
        elif words[0] == "CODE":
            if len(words) != 10:
                raise CodesError(f"unparsed line: {line}")
            settle, code, first, second = int(words[1]), words[2], int(words[3]), int(words[4])
            key = (settle, code, first, second)
            if key in runs:
                raise CodesError(f"run {key} appears twice")
            runs[key] = tuple(words[5:])
        elif words[0] == "DONE":
            done = True
    if flops is None or outputs is None:
        raise CodesError("the log names no flip-flops or outputs")
    if not done:
        raise CodesError("the run stopped before its end")
    return flops, outputs, resets, runs


def judge(text, table=Table):
    """Return (failing codes, codes, legal codes) over every settle value."""
    flops, outputs, resets, runs = parse_log(text)
    if sorted(outputs) != sorted(table.ports):
        raise CodesError(f"the outputs are {outputs}, the table's are {list(table.ports)}")
    order = [outputs.index(port) for port in table.ports]
    width = len(flops)
    codes = [format(value, f"0{width}b") for value in range(2 ** width)]

    def table_outputs(observed):
        return "".join(observed[index] for index in order)

    failing = 0
    legal_total = 0
    for settle in SETTLES:
        if settle not in resets:
            raise CodesError(f"no reset record for settle {settle}")
        for code in codes:
            for first, second in SEQUENCES:
                record = runs.get((settle, code, first, second))
                if record is None:
                    raise CodesError(f"no run from code {code}, settle {settle}, pd {first}{second}")
                if record[0] != code:
                    raise CodesError(f"code {code} was forced but the flip-flops held {record[0]}")

        def run(code, first, second):
            return runs[(settle, code, first, second)]

        # Legal codes and the table state of each, by a search from the reset code
        reset_code, reset_outputs = resets[settle]
        state_of = {reset_code: table.start}
        bad = set()
        if table_outputs(reset_outputs) != table.output(table.start):
            bad.add(reset_code)
        queue = deque([reset_code])
        while queue:
            code = queue.popleft()
            for pd in (0, 1):
                reached = run(code, pd, 0)[1]
                state = table.step(state_of[code], pd, settle)
                if reached not in state_of:
                    if not set(reached) <= {"0", "1"}:
                        bad.add(code)
                        continue
                    state_of[reached] = state
                    queue.append(reached)
                elif state_of[reached] != state:
                    bad.add(code)

        # Every code over every pd sequence of two cycles
        ret_codes = {code for code, state in state_of.items() if table.is_ret(state)}
        for code in codes:
            for first, second in SEQUENCES:
                _, after_first, outs_first, after_second, outs_second = run(code, first, second)
                if code in state_of:
                    state_first = table.step(state_of[code], first, settle)
                    state_second = table.step(state_first, second, settle)
                    if (state_of.get(after_first) != state_first or state_of.get(after_second) != state_second
                            or table_outputs(outs_first) != table.output(state_first)
                            or table_outputs(outs_second) != table.output(state_second)):
                        bad.add(code)
                elif after_first not in ret_codes and after_second not in ret_codes:
                    bad.add(code)
        failing += len(bad)
        legal_total += len(state_of)
    return failing, len(SETTLES) * len(codes), legal_total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("bench", help="write the testbench for a Yosys JSON netlist")
    make.add_argument("netlist")
    make.add_argument("output")
    verdict = commands.add_parser("judge", help="count the failing codes in a run's log")
    verdict.add_argument("log")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            text = bench(json.loads(Path(args.netlist).read_text()))
            Path(args.output).write_text(text)
            return 0
        failing, codes, legal = judge(Path(args.log).read_text())
    except (CodesError, OSError, ValueError, KeyError) as error:
        print(f"seq_codes: {error}", file=sys.stderr)
        return 1
    print(f"codes = {codes}")
    print(f"legal_codes = {legal}")
    print(f"failing_codes = {failing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
