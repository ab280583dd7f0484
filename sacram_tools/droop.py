"""Half-select droop: the largest fall of a half-selected cell's high node while its row is written."""

import argparse
import os
import sys

from sacram_tools.readback import run_folder
from sacram_tools.waves import Waves, WaveError

WRITTEN = [0, 4, 8, 12]
HALF_SELECTED = [column for column in range(16) if column not in WRITTEN]


def write_window(waves, wordline, settle_ns):
    """From the wordline leaving 0 to `settle_ns` after it is back down, at 10% of its swing."""
    swing = max(waves.vector(wordline))
    if swing <= 0:
        raise WaveError(f"{wordline} never rises")
    level = 0.1 * swing
    rises = waves.crossings(wordline, level, True)
    falls = waves.crossings(wordline, level, False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise WaveError(f"{wordline} must make exactly one pulse, found {len(rises)} rises and {len(falls)} falls")
    stop = falls[0] + settle_ns * 1e-9
    if stop > waves.time[-1]:
        raise WaveError(f"the run ends at {waves.time[-1] * 1e9:.2f} ns, before the window closes at {stop * 1e9:.2f} ns")
    return rises[0], stop


def droop(waves, node, start, stop):
    """Level at `start` less the lowest level until `stop`, in volts."""
    before = waves.at(node, start)
    lowest = min(value for time, value in zip(waves.time, waves.vector(node)) if start <= time <= stop)
    return before - lowest


def half_select_droop(waves, wordline="wwl0", cell="xcell_{}.q", settle_ns=2.0):
    start, stop = write_window(waves, wordline, settle_ns)
    swing = max(waves.vector(wordline))
    for column in WRITTEN:
        if waves.vector(cell.format(column))[-1] > 0.5 * swing:
            raise WaveError(f"the selected cell at column {column} was not written")
    return max(droop(waves, cell.format(column), start, stop) for column in HALF_SELECTED)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves")
    args = parser.parse_args(argv)
    try:
        waves = Waves.read(args.waves or os.path.join(run_folder(), "cells.txt"))
        volts = half_select_droop(waves)
    except WaveError as error:
        print(f"droop: {error}", file=sys.stderr)
        return 2
    print(f"droop_mv = {volts * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
