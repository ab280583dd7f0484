#!/usr/bin/env python3
"""Draws the datasheet's curves from the run folders that signoff leaves under build/signoff."""

import argparse
import glob
import json
import os
import re
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import failure  # noqa: E402
from sacram_tools.waves import Waves  # noqa: E402


def access_plot(table, output, expectations):
    waves = Waves.read(table)
    with open(expectations) as handle:
        reads = json.load(handle)["reads"]
    # From the edge before the first read to the last read's strobe
    start, stop = reads[0]["edge_ns"] - 10.0, reads[-1]["strobe_ns"]
    time = [t * 1e9 for t in waves.time]
    keep = [i for i, t in enumerate(time) if start <= t <= stop]
    figure, axes = plt.subplots(5, 1, sharex=True, figsize=(6.4, 4.8))
    for axis, name in zip(axes, ["clk", "q3", "q2", "q1", "q0"]):
        values = waves.vector(name)
        axis.plot([time[i] for i in keep], [values[i] for i in keep], linewidth=1)
        axis.set_ylabel(name, rotation=0, labelpad=14)
        axis.set_yticks([])
        axis.set_ylim(-0.1, 1.2 * max(values))
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("Reads of words 0, 4, 8, 12 and 0")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def butterfly_plot(table, output):
    rows = []
    with open(table) as handle:
        for line in handle:
            fields = line.split()
            if fields:
                rows.append([float(field) for field in fields])
    # wrdata pairs: (sweep, q) (sweep, qb) of the first sweep, then of the second
    figure, axis = plt.subplots(figsize=(4.0, 4.0))
    axis.plot([r[1] for r in rows], [r[3] for r in rows], label="qb against forced q")
    axis.plot([r[5] for r in rows], [r[7] for r in rows], label="q against forced qb")
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.set_aspect("equal")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def failure_plot(path, output):
    table = failure.load_table(path)
    points = failure.sweep(table, failure.supplies_between(0.6, 1.2, 0.01))
    floor = 1e-30
    supply = [row["supply_v"] for row in points]
    figure, axis = plt.subplots(figsize=(5.0, 3.4))
    # Write margin and read split are measured from 0.8 V up; below that both are extended
    lowest = min(point[0] for point in table["write_margin"])
    axis.axvspan(supply[0], lowest, color="0.9")
    axis.text(supply[0] + 0.01, 1e-28, "extended", fontsize=7, color="0.4")
    for key, label in (("cell_p", "bit (p_cell)"), ("array_p", "256 bits (p_array)")):
        # Points under the floor are left out, so the curve leaves the plot instead of resting on it
        axis.semilogy(supply, [row[key] if row[key] >= floor else float("nan") for row in points], label=label)
    axis.set_xlim(supply[0], supply[-1])
    axis.set_ylim(floor, 2.0)
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("failure probability")
    axis.grid(True, which="major", linewidth=0.4)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


MARGIN = re.compile(r"^margin_mv = (\S+)\s*$", re.MULTILINE)


def write_margins(folders):
    """margin_mv of every sample folder, which must each print it exactly once."""
    margins = []
    for folder in folders:
        with open(os.path.join(folder, "run.log")) as handle:
            found = MARGIN.findall(handle.read())
        if len(found) != 1:
            raise ValueError(f"{folder}: {len(found)} margin_mv lines")
        margins.append(float(found[0]))
    if not margins:
        raise ValueError("no write-margin samples")
    return margins


def margin_plot(margins, output, title, limit_mv=100.0):
    mean, sigma = statistics.mean(margins), statistics.stdev(margins)
    figure, axis = plt.subplots(figsize=(5.6, 3.4))
    axis.hist(margins, bins=20, color="0.6", edgecolor="0.2")
    for value, style, label in ((mean, "-", f"mean {mean:.1f} mV"),
                                (mean - 4 * sigma, "--", f"mean - 4 sigma {mean - 4 * sigma:.1f} mV"),
                                (limit_mv, ":", f"limit {limit_mv:.0f} mV")):
        axis.axvline(value, color="k", linestyle=style, linewidth=1, label=label)
    axis.set_xlabel("write margin (mV)")
    axis.set_ylabel("seeds")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--access", help="q.txt of an access run")
    parser.add_argument("--expectations", default="benches/stim/access.json", help="read list of the access run")
    parser.add_argument("--butterfly", help="butterfly.txt of a hold SNM run")
    parser.add_argument("--failure", help="margin table of the failure model")
    parser.add_argument("--write-margin", help="glob of the write-margin sample folders of one corner")
    parser.add_argument("--folder", default="doc/plots")
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)
    if args.access:
        access_plot(args.access, os.path.join(args.folder, "access.png"), args.expectations)
    if args.butterfly:
        butterfly_plot(args.butterfly, os.path.join(args.folder, "butterfly.png"))
    if args.failure:
        failure_plot(args.failure, os.path.join(args.folder, "failure.png"))
    if args.write_margin:
        folders = sorted(glob.glob(args.write_margin))
        margins = write_margins(folders)
        runs = sorted({os.path.basename(folder).split("_sample_")[0] for folder in folders})
        margin_plot(margins, os.path.join(args.folder, "write_margin.png"),
                    f"Write margin, {len(margins)} seeds, {', '.join(runs)}")


if __name__ == "__main__":
    main()
