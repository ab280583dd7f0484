"""Cost profile of the whole-macro benches: a copy of the configuration whose decks print rusage."""

import argparse
import os
import re
import sys
import tomllib

BENCHES = ("pattern", "address", "access", "model", "wakeup", "retention", "supply", "seq_spice")
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)

# rusage all lines that the table reads, and the column each becomes
FIELDS = {
    "Transient timepoints": "points",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
    "Circuit Equations": "equations",
    "Transient load time": "load_s",
    "Transient factor time": "factor_s",
    "Transient solve time": "solve_s",
    "Transient trunc time": "trunc_s",
    "Subckt and Param expansion time": "expand_s",
    "Total analysis time (seconds)": "analysis_s",
}
RUSAGE = re.compile(r"^(%s)\s*=\s*(\S+)" % "|".join(re.escape(key) for key in FIELDS))
ELAPSED = re.compile(r"^Total elapsed time \(seconds\)\s*=\s*(\S+)")


class ProfileError(RuntimeError):
    pass


def with_rusage(path, root):
    """Deck text with each included .control block inlined and rusage printed before its .endc."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    result = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            with open(os.path.join(root, match.group(1))) as handle:
                included = handle.read()
            if ".control" in included.lower():
                result.extend(with_rusage(os.path.join(root, match.group(1)), root).splitlines())
                continue
        if line.strip().lower() == ".endc":
            result.append("rusage all")
        result.append(line)
    return "\n".join(result) + "\n"


def replace_once(text, old, new):
    if old not in text:
        raise ProfileError(f"the configuration has no {old}")
    return text.replace(old, new, 1)


def prepare(root, folder):
    """Writes folder/sacram.toml and its decks; returns the configuration's path."""
    config_path = os.path.join(root, "signoff", "sacram.toml")
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    missing = [name for name in BENCHES if name not in benches]
    if missing:
        raise ProfileError(f"{config_path} has no bench {', '.join(missing)}")
    decks = os.path.join(folder, "benches")
    os.makedirs(decks, exist_ok=True)
    relative = os.path.relpath(decks, root)

    with open(config_path) as handle:
        text = handle.read()
    for name in BENCHES:
        deck = benches[name].get("deck")
        if name == "model":
            deck = "benches/access.sp"
        with open(os.path.join(decks, os.path.basename(deck)), "w") as handle:
            handle.write(with_rusage(os.path.join(root, deck), root))
        if name != "model":
            text = replace_once(text, f'deck = "{deck}"', f'deck = "{relative}/{os.path.basename(deck)}"')
    text = replace_once(text, 'command = "python3 -m model"', f'command = "python3 -m model --deck {relative}/access.sp"')
    # Rows and faults stay in the project's configuration; the copy only runs benches.
    text = re.sub(r"\n\[\[fault\]\][^\[]*", "\n", text)
    out = os.path.join(folder, "sacram.toml")
    with open(out, "w") as handle:
        handle.write(text)
    return out


def read_rusage(log):
    """The last rusage block of one ngspice log, as numbers."""
    figures = {}
    with open(log, errors="replace") as handle:
        for line in handle:
            match = RUSAGE.match(line.strip())
            if match:
                figures[FIELDS[match.group(1)]] = float(match.group(2))
                continue
            match = ELAPSED.match(line.strip())
            if match:
                figures["elapsed_s"] = float(match.group(1))
    absent = [name for name in list(FIELDS.values()) + ["elapsed_s"] if name not in figures]
    if absent:
        raise ProfileError(f"{log}: no {', '.join(absent)} in its rusage")
    return figures


def find_log(folder, bench):
    """The ngspice log of a bench's run at tt inside a signoff sim folder (tt_vdd_1.0 where a row sets 1.0 V)."""
    wanted = "access.log" if bench == "model" else "run.log"
    found = {}
    for parent, _, files in os.walk(folder):
        if wanted in files:
            found[os.path.basename(parent)] = os.path.join(parent, wanted)
    for name in ("tt", "tt_vdd_1.0"):
        if name in found:
            return found[name]
    raise ProfileError(f"{folder}: no {wanted} of a run at tt, found {', '.join(sorted(found)) or 'none'}")


def table(folder):
    """One row a bench, from ngspice's rusage of its run at tt. ngspice's own times are wall times."""
    rows = ["| Bench | ngspice s | time points accepted | rejected | Newton iterations | iterations a point "
            "| load s | load ms an iteration | factor s | solve s | expansion s |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for bench in BENCHES:
        runs = os.path.join(folder, "runs", bench)
        if not os.path.isdir(runs):
            raise ProfileError(f"no run folder {runs}")
        f = read_rusage(find_log(runs, bench))
        rows.append(f"| {bench} | {f['elapsed_s']:.0f} | {f['accepted']:.0f} | {f['rejected']:.0f} "
                    f"| {f['iterations']:.0f} | {f['iterations'] / f['points']:.2f} | {f['load_s']:.0f} "
                    f"| {1000 * f['load_s'] / f['iterations']:.1f} | {f['factor_s']:.0f} | {f['solve_s']:.0f} "
                    f"| {f['expand_s']:.1f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("prepare", "table"))
    parser.add_argument("--folder", default="build/profile")
    args = parser.parse_args(argv)
    root = os.getcwd()
    try:
        if args.action == "prepare":
            print(prepare(root, os.path.join(root, args.folder)))
        else:
            print(table(os.path.join(root, args.folder)))
    except (ProfileError, OSError) as error:
        print(f"profile: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
