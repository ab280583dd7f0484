"""Counts array cells whose stored value differs from what was written."""

import sys

from sacram_tools.readback import bench_parser, load_run
from sacram_tools.waves import WaveError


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


def main(argv=None):
    args = bench_parser(__doc__).parse_args(argv)
    try:
        _, waves, expectations = load_run(args, table="cells.txt")
        cells = expectations.get("cells")
        if not cells:
            raise WaveError(f"{args.expectations} lists no cells")
        flipped = flipped_cells(waves, cells)
    except WaveError as error:
        print(f"flips: {error}", file=sys.stderr)
        return 2
    print(f"checked_cells = {len(cells)}")
    print(f"flipped_cells = {flipped}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
