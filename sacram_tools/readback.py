"""Checks the words read on q against the stimulus' expectations."""

import argparse
import json
import os
import sys

from sacram_tools.waves import Waves, WaveError, logic_level


def load_expectations(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise WaveError(f"cannot read expectations {path}: {error}") from error
    reads = data.get("reads")
    bits = data.get("bits")
    if not isinstance(reads, list) or not isinstance(bits, int) or bits < 1:
        raise WaveError(f"{path}: needs 'bits' and a list of 'reads'")
    for read in reads:
        for key in ("edge_ns", "strobe_ns", "expect"):
            if key not in read:
                raise WaveError(f"{path}: a read has no {key}")
    return data


def read_word(waves, when_ns, bits, vdd):
    """Bits of q at one time, None where a bit sits between levels or was not simulated."""
    return [logic_level(waves.at(f"q{bit}", when_ns * 1e-9), vdd) for bit in range(bits)]


def count_errors(waves, expectations, vdd):
    """Bits read wrong or never checked, and the number of bits expected."""
    bits = expectations["bits"]
    errors = 0
    for read in expectations["reads"]:
        levels = read_word(waves, read["strobe_ns"], bits, vdd)
        for bit, level in enumerate(levels):
            if level != (read["expect"] >> bit) & 1:
                errors += 1
    return errors, bits * len(expectations["reads"])


def clock_edge(waves, edge_ns, vdd):
    """The clock's rising 50% crossing at the nominal edge."""
    found = waves.crossings("clk", 0.5 * vdd, True, (edge_ns - 1.0) * 1e-9, (edge_ns + 2.0) * 1e-9)
    if not found:
        raise WaveError(f"no rising clock edge near {edge_ns} ns")
    return found[0]


def transitions(waves, name, level, start, stop):
    """Crossings of `level` in either direction, from start up to but not including stop."""
    both = waves.crossings(name, level, True, start, stop) + waves.crossings(name, level, False, start, stop)
    return sum(1 for when in both if when < stop)


def extra_transitions(waves, expectations, vdd):
    """q crossings at 50% beyond the one that each changing bit needs, over every checked read.

    A read's span runs from its clock edge to the next read's edge, or to its strobe for the last read.
    """
    bits = expectations["bits"]
    reads = expectations["reads"]
    if not reads:
        raise WaveError("no checked reads")
    mid = 0.5 * vdd
    edges = [clock_edge(waves, read["edge_ns"], vdd) for read in reads]
    stops = edges[1:] + [reads[-1]["strobe_ns"] * 1e-9]
    if stops[-1] > waves.time[-1]:
        raise WaveError(f"the table ends at {waves.time[-1] * 1e9:.2f} ns, before the last strobe")
    first = [waves.at(f"q{bit}", edges[0]) for bit in range(bits)]
    if None in first:
        raise WaveError("q is not simulated at the first read's clock edge")
    previous = sum(1 << bit for bit, value in enumerate(first) if value > mid)
    extra = 0
    for read, start, stop in zip(reads, edges, stops):
        if stop <= start:
            raise WaveError(f"the read at {read['edge_ns']} ns ends before its clock edge")
        for bit in range(bits):
            needed = ((read["expect"] ^ previous) >> bit) & 1
            extra += max(transitions(waves, f"q{bit}", mid, start, stop) - needed, 0)
        previous = read["expect"]
    return extra


def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise WaveError("SIGNOFF_VDD is not set to a number") from error


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return folder


def bench_parser(description):
    """Arguments shared by the post scripts: expectations, an optional table and supply."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("expectations")
    parser.add_argument("--waves", help="wrdata table (default: the bench's table in the run folder)")
    parser.add_argument("--vdd", type=float, help="supply (default: SIGNOFF_VDD)")
    return parser


def load_run(args, table="q.txt"):
    """Supply, waveform table and expectations of one run."""
    vdd = args.vdd if args.vdd is not None else supply_volts()
    waves = Waves.read(args.waves or os.path.join(run_folder(), table))
    return vdd, waves, load_expectations(args.expectations)


def main(argv=None):
    parser = bench_parser(__doc__)
    parser.add_argument("--figure", default="errors")
    args = parser.parse_args(argv)
    try:
        vdd, waves, expectations = load_run(args)
        errors, total = count_errors(waves, expectations, vdd)
        extra = extra_transitions(waves, expectations, vdd)
    except WaveError as error:
        print(f"readback: {error}", file=sys.stderr)
        return 2
    print(f"checked_bits = {total}")
    print(f"{args.figure} = {errors}")
    print(f"q_extra = {extra}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
