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
    except WaveError as error:
        print(f"readback: {error}", file=sys.stderr)
        return 2
    print(f"checked_bits = {total}")
    print(f"{args.figure} = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
