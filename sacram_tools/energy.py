"""Energy of an idle cycle, a write and a read, from the supply current of the energy run."""

import sys

from sacram_tools.readback import bench_parser, count_errors, load_run
from sacram_tools.waves import WaveError

WINDOWS = ("idle", "write", "read")


def charge(waves, name, start, stop):
    """Charge drawn from a source over [start, stop], by the trapezoid rule on the simulated points.

    ngspice gives a source's current as flowing into its positive node, so the drawn charge is the
    negative of the integral.
    """
    time, current = waves.time, waves.vector(name)
    if start < time[0] or stop > time[-1]:
        raise WaveError(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the table")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = current[index - 1] + (left - time[index - 1]) / span * (current[index] - current[index - 1])
        at_right = current[index - 1] + (right - time[index - 1]) / span * (current[index] - current[index - 1])
        total += 0.5 * (at_left + at_right) * (right - left)
    return -total


def cycle_energies(waves, windows, vdd, source="i(vdd)"):
    """Energy of one cycle in each window, in joules."""
    energies = {}
    for name in WINDOWS:
        window = windows.get(name)
        if not window or window.get("cycles", 0) < 1:
            raise WaveError(f"no {name} window in the expectations")
        start, stop = window["from_ns"] * 1e-9, window["to_ns"] * 1e-9
        if stop <= start:
            raise WaveError(f"the {name} window ends before it starts")
        energies[name] = charge(waves, source, start, stop) * vdd / window["cycles"]
    return energies


def main(argv=None):
    args = bench_parser(__doc__).parse_args(argv)
    try:
        vdd, waves, expectations = load_run(args)
        errors, total = count_errors(waves, expectations, vdd)
        energies = cycle_energies(waves, expectations.get("windows", {}), vdd)
    except WaveError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 2
    if energies["idle"] <= 0:
        print("energy: the idle cycles drew no charge", file=sys.stderr)
        return 2
    print(f"checked_bits = {total}")
    print(f"read_errors = {errors}")
    print(f"idle_cycle_pj = {energies['idle'] * 1e12:.4f}")
    print(f"write_cycle_pj = {energies['write'] * 1e12:.4f}")
    print(f"read_cycle_pj = {energies['read'] * 1e12:.4f}")
    print(f"write_pj = {(energies['write'] - energies['idle']) * 1e12:.4f}")
    print(f"read_pj = {(energies['read'] - energies['idle']) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
