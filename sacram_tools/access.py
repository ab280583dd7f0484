"""Read access time: clock at 50% to the last q within 10% of its final level."""

import sys

from sacram_tools.readback import bench_parser, clock_edge, count_errors, extra_transitions, load_run
from sacram_tools.waves import WaveError


def settle_time(waves, bit, final, start, stop, vdd):
    """Last entry of q into the 10% band around its final level."""
    level = 0.9 * vdd if final else 0.1 * vdd
    found = waves.crossings(f"q{bit}", level, bool(final), start, stop)
    if not found:
        raise WaveError(f"q{bit} never reached {level:.3f} V between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return found[-1]


def access_times(waves, expectations, vdd):
    """Delay of every q that changes between consecutive checked reads, in ns."""
    bits = expectations["bits"]
    reads = expectations["reads"]
    delays = []
    for previous, read in zip(reads, reads[1:]):
        start = clock_edge(waves, read["edge_ns"], vdd)
        stop = read["strobe_ns"] * 1e-9
        for bit in range(bits):
            final = (read["expect"] >> bit) & 1
            if final == (previous["expect"] >> bit) & 1:
                continue
            delays.append((settle_time(waves, bit, final, start, stop, vdd) - start) * 1e9)
    if not delays:
        raise WaveError("no q changes between the checked reads")
    return delays


def main(argv=None):
    args = bench_parser(__doc__).parse_args(argv)
    try:
        vdd, waves, expectations = load_run(args)
        errors, total = count_errors(waves, expectations, vdd)
        extra = extra_transitions(waves, expectations, vdd)
        delays = [] if errors else access_times(waves, expectations, vdd)
    except WaveError as error:
        print(f"access: {error}", file=sys.stderr)
        return 2
    print(f"read_errors = {errors}")
    print(f"q_extra = {extra}")
    if errors:
        print(f"access: {errors} of {total} bits read wrong, so no access time", file=sys.stderr)
        return 0
    print(f"access_ns = {max(delays):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
