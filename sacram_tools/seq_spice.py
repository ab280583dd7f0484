"""Edges at which the sequencer in transistors leaves an output where the RTL does not put it, and
the settle codes with such an edge."""

import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple

from sacram_tools.readback import bench_parser, run_folder, supply_volts
from sacram_tools.waves import WaveError, Waves, logic_level

OUTPUTS = ("arr_on", "pre_en", "ready", "run")
SAMPLE_AHEAD_NS = 1.0


class Stimulus(NamedTuple):
    period: float
    first: float
    cycles: list
    reset_ahead: float
    pd_ahead: float
    segments: list          # None where the stimulus lists no settle segments


def phase(data, key, period, path):
    """A delay ahead of the rising edge, which must fall inside the cycle before it."""
    if key not in data:
        raise WaveError(f"{path}: no {key}, the time by which the input moves ahead of its edge")
    try:
        ahead = float(data[key])
    except (ValueError, TypeError) as error:
        raise WaveError(f"{path}: {key} is not a number: {data[key]!r}") from error
    if not 0 < ahead < period:
        raise WaveError(f"{path}: {key} = {ahead} must move the input within the cycle ahead of its edge")
    return ahead


def load_segments(data, count, path):
    """Each settle code's first and last cycle, or None where the stimulus lists none."""
    if "segments" not in data:
        return None
    segments = data["segments"]
    if not isinstance(segments, list) or not segments:
        raise WaveError(f"{path}: segments must be a list of settle codes and their cycles")
    start, seen = 0, set()
    for segment in segments:
        if (not isinstance(segment, dict) or sorted(segment) != ["first", "last", "settle"]
                or any(type(segment[key]) is not int for key in segment)):
            raise WaveError(f"{path}: every segment must be {{settle, first, last}}: {segment!r}")
        settle, first, last = segment["settle"], segment["first"], segment["last"]
        if settle not in range(4) or settle in seen:
            raise WaveError(f"{path}: segment {segment} repeats a settle code or has none of 0 to 3")
        if not start <= first <= last < count:
            raise WaveError(f"{path}: segment {segment} is out of order or outside the {count} cycles")
        if any(cycle[2] != settle for cycle in data["cycles"][first:last + 1]):
            raise WaveError(f"{path}: segment {segment} holds cycles of another settle code")
        start = last + 1
        seen.add(settle)
    return segments


def load_stimulus(path):
    try:
        data = json.loads(Path(path).read_text())
        period, first, cycles = float(data["period_ns"]), float(data["first_edge_ns"]), data["cycles"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WaveError(f"cannot read the stimulus {path}: {error}") from error
    reset_ahead = phase(data, "reset_ahead_ns", period, path)
    pd_ahead = phase(data, "pd_ahead_ns", period, path)
    if (not isinstance(cycles, list) or not cycles
            or any(not isinstance(cycle, list) or len(cycle) != 3 or cycle[0] not in (0, 1)
                   or cycle[1] not in (0, 1) or cycle[2] not in range(4) for cycle in cycles)):
        raise WaveError(f"{path}: every cycle must be [rst_n, pd, settle]")
    segments = load_segments(data, len(cycles), path)
    return Stimulus(period, first, cycles, reset_ahead, pd_ahead, segments)


def rtl_bench(period, first, cycles, reset_ahead, pd_ahead):
    """Icarus testbench that applies the cycles with the deck's timing and prints the outputs."""
    lines = [
        "`timescale 1ns / 1ps",
        "module tb_seq_spice;",
        "    logic clk = 1'b0;",
        f"    logic rst_n = 1'b{cycles[0][0]};",
        f"    logic pd = 1'b{cycles[0][1]};",
        f"    logic [1:0] settle = 2'd{cycles[0][2]};",
        f"    wire {', '.join(OUTPUTS)};",
        "    sacram_seq dut (.*);",
        f"    initial begin #{first} clk = 1'b1; forever #{period / 2} clk = ~clk; end",
    ]

    # INPUTS
    # Each input of a cycle moves its own time ahead of that cycle's rising edge, as in the deck:
    # settle at the falling edge, rst_n and pd as the stimulus gives.
    aheads = (reset_ahead, pd_ahead, period / 2)
    for column, (name, ahead) in enumerate(zip(("rst_n", "pd", "settle"), aheads)):
        width = "2'd" if name == "settle" else "1'b"
        lines += ["    initial begin", f"        #{first + period - ahead};"]
        for cycle in cycles[1:]:
            lines.append(f"        {name} = {width}{cycle[column]}; #{period};")
        lines.append("    end")

    # SAMPLES
    lines += [
        "    initial begin",
        f"        #{first + period - SAMPLE_AHEAD_NS};",
        f"        for (int index = 0; index < {len(cycles)}; index++) begin",
        '            $display("EDGE %0d %b %b %b %b", index, ' + ", ".join(OUTPUTS) + ");",
        f"            #{period};",
        "        end",
        '        $display("DONE");',
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def parse_rtl(text, count):
    expected = {}
    done = False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["EDGE"]:
            if len(words) != 2 + len(OUTPUTS) or any(word not in ("0", "1") for word in words[2:]):
                raise WaveError(f"RTL output not 0 or 1: {line}")
            expected[int(words[1])] = [int(word) for word in words[2:]]
        elif words[:1] == ["DONE"]:
            done = True
    if not done or sorted(expected) != list(range(count)):
        raise WaveError(f"the RTL run printed {len(expected)} of {count} edges")
    return [expected[index] for index in range(count)]


def rtl_outputs(rtl, period, first, cycles, reset_ahead, pd_ahead):
    with tempfile.TemporaryDirectory() as work:
        bench = Path(work) / "tb_seq_spice.sv"
        bench.write_text(rtl_bench(period, first, cycles, reset_ahead, pd_ahead))
        binary = Path(work) / "tb.vvp"
        try:
            subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "tb_seq_spice", str(rtl), str(bench)],
                           check=True, capture_output=True, text=True, timeout=120)
            run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True,
                                 timeout=120)
        except (OSError, subprocess.SubprocessError) as error:
            detail = getattr(error, "stderr", "") or ""
            raise WaveError(f"the RTL run failed: {error} {detail.strip()[:400]}") from error
    return parse_rtl(run.stdout, len(cycles))


def wrong_edges(waves, expected, period, first, vdd):
    """Edges after which some output is not at the RTL's level just before the next edge."""
    wrong = []
    for index, levels in enumerate(expected):
        when = (first + (index + 1) * period - SAMPLE_AHEAD_NS) * 1e-9
        values = [waves.at(name, when) for name in OUTPUTS]
        if None in values:
            raise WaveError(f"edge {index} at {when * 1e9:.1f} ns is outside the simulated time")
        if [logic_level(value, vdd) for value in values] != list(levels):
            wrong.append(index)
    return wrong


def output_errors(waves, expected, period, first, vdd):
    return len(wrong_edges(waves, expected, period, first, vdd))


def failing_codes(wrong, segments):
    """Settle codes with a wrong edge anywhere from the first to the last cycle of their segment."""
    if not segments:
        raise WaveError("no settle segments to judge")
    return sorted({segment["settle"] for segment in segments
                   if any(segment["first"] <= index <= segment["last"] for index in wrong)})


def main(argv=None):
    parser = bench_parser(__doc__)
    parser.add_argument("--rtl", default="rtl/sacram_seq.sv")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else supply_volts()
        waves = Waves.read(args.waves or os.path.join(run_folder(), "seq.txt"))
        stimulus = load_stimulus(args.expectations)
        expected = rtl_outputs(args.rtl, stimulus.period, stimulus.first, stimulus.cycles,
                               stimulus.reset_ahead, stimulus.pd_ahead)
        wrong = wrong_edges(waves, expected, stimulus.period, stimulus.first, vdd)
        codes = failing_codes(wrong, stimulus.segments) if stimulus.segments is not None else None
    except WaveError as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 2
    print(f"checked_edges = {len(expected)}")
    print(f"output_errors = {len(wrong)}")
    if codes is not None:
        print(f"failing_codes = {len(codes)}")
        if codes:
            print(f"settle codes with a wrong edge: {' '.join(map(str, codes))}")
    if wrong:
        print(f"wrong edges: {' '.join(map(str, wrong))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
