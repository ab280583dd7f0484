"""Runs the margin benches at their supplies and corners and writes the failure model's table."""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

from model.runner import parse_figures


@dataclass(frozen=True)
class Sweep:
    margin: str      # row name in the table
    bench: str
    figure: str
    corner: str
    parameter: str   # swept with --at
    values: tuple    # as passed to --at and named in the run folders
    samples: int     # 0 for the nominal seed alone


# POINTS
# The read split is taken at fs_hot, where the CI run read its least split at 1.0 V (430.0 mV).
SWEEPS = (
    Sweep("hold_snm", "hold_snm", "snm_mv", "sf_cold", "vret", ("0.5", "0.6", "0.7"), 20),
    Sweep("write_margin", "write_margin", "margin_mv", "fs_hot", "vdd", ("0.8", "0.9", "1.0", "1.1", "1.2"), 20),
    Sweep("read_split", "read_margin", "split_mv", "fs_hot", "vdd", ("0.8", "0.9", "1.0", "1.1", "1.2"), 0),
    Sweep("sense_offset", "sense_offset", "offset_mv", "tt", "vdd", ("0.8", "1.0"), 100),
)

NUMBER = r"[-+0-9.eE]+"


class MarginError(RuntimeError):
    pass


def command(sweep, config, out, jobs):
    line = ["signoff", "sim", config, sweep.bench, "--corner", sweep.corner,
            "--at", f"{sweep.parameter}={','.join(sweep.values)}", "--out", out, "-j", str(jobs)]
    if sweep.samples:
        line += ["--samples", str(sweep.samples)]
    return line


def check_summary(sweep, returncode, text):
    """signoff exits 1 when a row is missed as well as when a run fails, so its rows are read."""
    if returncode not in (0, 1):
        raise MarginError(f"{sweep.bench}: signoff exited with {returncode}\n{text}")
    rows = [line for line in text.splitlines() if line.startswith("row ")]
    broken = [line for line in rows if not re.match(r"row \S+, (met|missed|measured)\b", line)]
    if broken:
        raise MarginError(f"{sweep.bench}: " + "\n".join(broken))
    if returncode == 1 and not any(re.match(r"row \S+, missed\b", line) for line in rows):
        raise MarginError(f"{sweep.bench}: signoff exited with 1 and missed no row\n{text}")


def figure_of(folder, figure):
    """The one value of `figure` that a run printed, from its deck's and its script's logs."""
    values = []
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                found = parse_figures(line)
                if figure in found:
                    values.append(found[figure])
    if len(values) != 1:
        raise MarginError(f"{folder}: {figure} printed {len(values)} times, expected once")
    if not math.isfinite(values[0]):
        raise MarginError(f"{folder}: {figure} is not a number")
    return values[0]


def collect(sweep, out):
    """Mean, sigma and count of the figure at each swept value, from the run folders."""
    runs = os.path.join(out, "spec", sweep.bench)
    try:
        folders = sorted(os.listdir(runs))
    except OSError as error:
        raise MarginError(f"{sweep.bench}: no run folders in {runs}: {error}") from error
    points = {}
    for value in sweep.values:
        stem = f"{sweep.corner}_{sweep.parameter}_{value}"
        if sweep.samples:
            names = [name for name in folders if re.fullmatch(re.escape(stem) + r"_sample_\d+", name)]
        else:
            names = [name for name in folders if name == stem]
        expected = sweep.samples or 1
        if len(names) != expected:
            raise MarginError(f"{sweep.bench} {stem}: {len(names)} runs, expected {expected}")
        samples = [figure_of(os.path.join(runs, name), sweep.figure) for name in names]
        points[value] = statistics(samples)
    return points


def statistics(samples):
    count = len(samples)
    mean = sum(samples) / count
    if count < 2:
        return count, mean, None
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (count - 1))
    return count, mean, sigma


def check_spread(sweep, text, points):
    """The spread that signoff printed for each swept value must match the one read from the runs."""
    for value, (count, mean, sigma) in points.items():
        if count < 2:
            continue
        pattern = (rf"^{re.escape(sweep.bench)} {re.escape(sweep.corner)} {re.escape(sweep.parameter)}="
                   rf"{re.escape(value)} mismatch:.*\b{re.escape(sweep.figure)}=({NUMBER})\.\.({NUMBER})"
                   rf"\(sigma ({NUMBER})\)")
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise MarginError(f"{sweep.bench}: signoff printed no spread of {sweep.figure} at "
                              f"{sweep.parameter}={value}")
        printed = float(match.group(3))
        if not math.isclose(printed, sigma, rel_tol=0.01, abs_tol=0.01):
            raise MarginError(f"{sweep.bench} {sweep.parameter}={value}: signoff printed sigma "
                              f"{printed}, the runs give {sigma:.4g}")


def git_commit(root):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MarginError(f"cannot read the commit: {error}") from error
    return commit + (" with uncommitted changes" if dirty else "")


def table_text(rows, header):
    lines = [f"# {line}" for line in header]
    lines.append("margin,corner,supply_v,samples,mean_mv,sigma_mv")
    for sweep, value, (count, mean, sigma) in rows:
        spread = "" if sigma is None else f"{sigma:.4f}"
        lines.append(f"{sweep.margin},{sweep.corner},{value},{count},{mean:.4f},{spread}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.margins", description=__doc__)
    parser.add_argument("--config", default="signoff/sacram.toml")
    parser.add_argument("--out", default="build/margins", help="folder for the signoff runs")
    parser.add_argument("--table", default="model/margins.csv")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    root = os.getcwd()
    started = datetime.datetime.now(datetime.timezone.utc)
    try:
        commit = git_commit(root)
        rows = []
        commands = []
        for sweep in SWEEPS:
            out = os.path.join(args.out, sweep.margin)
            line = command(sweep, args.config, out, args.jobs)
            print("==", " ".join(line), flush=True)
            result = subprocess.run(line, cwd=root, capture_output=True, text=True)
            text = result.stdout + result.stderr
            print(text, end="", flush=True)
            check_summary(sweep, result.returncode, text)
            points = collect(sweep, out)
            check_spread(sweep, text, points)
            rows += [(sweep, value, points[value]) for value in sweep.values]
            commands.append(" ".join(line))
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 2

    header = [f"Generated by `make margins` (python3 -m model.margins), {started:%Y-%m-%d}, commit {commit}.",
              "Do not edit: rerun make margins. Commands:"] + commands
    with open(args.table, "w") as handle:
        handle.write(table_text(rows, header))
    print(f"margins: wrote {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
