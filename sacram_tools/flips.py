"""Retention run: array cells whose stored value differs from what was written, and the currents in retention."""

import os
import sys

from sacram_tools import standby
from sacram_tools.readback import bench_parser, load_run, run_folder
from sacram_tools.waves import Waves, WaveError


def flipped_cells(waves, cells, resolve=0.2, supply_node="xdut.vdda"):
    """Cells whose q - qb at the last time point has the wrong sign, or is within `resolve` of the supply."""
    last = len(waves.time) - 1
    supply = waves.vector(supply_node)[last]
    if supply <= 0:
        raise WaveError("vdda is not up at the end of the run")
    flipped = 0
    for cell in cells:
        split = waves.vector(cell["q"])[last] - waves.vector(cell["qb"])[last]
        if abs(split) < resolve * supply or (split > 0) != bool(cell["expect"]):
            flipped += 1
    return flipped


def check_ready(waves, times_ns, vdd):
    """ready up before the entry into retention and at the end, so both transitions took place."""
    for when in times_ns:
        value = waves.at("ready", (when - 1.0) * 1e-9)
        if value is None or value < 0.5 * vdd:
            raise WaveError(f"ready is not up just before {when} ns")


def main(argv=None):
    parser = bench_parser(__doc__)
    parser.add_argument("--supply", help="table of the supplies and currents (default: supply.txt in the run folder)")
    args = parser.parse_args(argv)
    try:
        vdd, waves, expectations = load_run(args, table="cells.txt")
        cells = expectations.get("cells")
        if not cells:
            raise WaveError(f"{args.expectations} lists no cells")
        if "windows" not in expectations or "ready_ns" not in expectations:
            raise WaveError(f"{args.expectations} has no retention windows")
        supply = Waves.read(args.supply or os.path.join(run_folder(), "supply.txt"))
        check_ready(supply, expectations["ready_ns"], vdd)
        figures = standby.measure(supply, expectations["windows"], vdd)
        flipped = flipped_cells(waves, cells)
    except WaveError as error:
        print(f"flips: {error}", file=sys.stderr)
        return 2
    for name in ("array_ua", "macro_ua", "macro_stopped_ua"):
        print(f"{name} = {figures[name]:.6g}")
    for name in ("macro_drift_pct", "macro_stopped_drift_pct"):
        print(f"{name} = {figures[name]:.3f}")
    for name in ("vdda_mv", "vdda_stopped_mv"):
        print(f"{name} = {figures[name]:.1f}")
    print(f"stopped_window_ns = {figures['stopped_window_ns']:.0f}")
    print(f"checked_cells = {len(cells)}")
    print(f"flipped_cells = {flipped}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
