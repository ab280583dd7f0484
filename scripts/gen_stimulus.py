#!/usr/bin/env python3
"""Writes benches/stim/NAME.spice (sources) and NAME.json (expected reads) for the whole-macro benches
and the sequencer's transistor bench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sacram_tools import seq_stimulus  # noqa: E402
from sacram_tools.stimulus import SEQUENCES  # noqa: E402


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "benches/stim"
    os.makedirs(folder, exist_ok=True)
    for name, build in SEQUENCES.items():
        sequence = build()
        with open(os.path.join(folder, f"{name}.spice"), "w") as handle:
            handle.write(sequence.spice("scripts/gen_stimulus.py"))
        with open(os.path.join(folder, f"{name}.json"), "w") as handle:
            handle.write(sequence.expectations())
    seq_stimulus.main([folder])


if __name__ == "__main__":
    main()
