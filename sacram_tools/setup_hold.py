"""Checks the bisections of a setup and hold run and prints each pin's worst setup and hold."""

import argparse
import os
import re
import sys

STEPS = 9
# ngspice's echo prints six significant digits, so a time above 10 ns reads up to 0.05 ps off.
PRINTED = 5e-6


def printed_tolerance(value, floor):
    """The largest difference that printing alone leaves between a logged time and its true value."""
    return floor + PRINTED * abs(value)

STEP = re.compile(r"^step (\w+) (pass|fail|step) (\S+) (\S+) (\S+)\s*$")
FIGURE = re.compile(r"^(\w+)_ps = (\S+)\s*$")


class SearchError(ValueError):
    pass


def parse(lines):
    """Steps of each search, in order, and the figures that the deck printed."""
    steps, figures = {}, {}
    for line in lines:
        found = STEP.match(line)
        if found:
            name, phase, value, verdict, delay = found.groups()
            try:
                steps.setdefault(name, []).append((phase, float(value), int(float(verdict)), float(delay)))
            except ValueError as error:
                raise SearchError(f"unreadable step line: {line.strip()}") from error
            continue
        found = FIGURE.match(line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2)) * 1e-12
            except ValueError as error:
                raise SearchError(f"unreadable figure line: {line.strip()}") from error
    return steps, figures


def replay(name, steps):
    """The least passing time of one search, after checking that its steps form the fixed bisection."""
    phases = [phase for phase, _, _, _ in steps]
    if phases != ["pass", "fail"] + ["step"] * STEPS:
        raise SearchError(f"{name}: expected the two ends and {STEPS} steps, got {len(steps)} lines")
    (_, high, verdict, _), (_, low, far_verdict, _) = steps[:2]
    if high <= low:
        raise SearchError(f"{name}: the passing end {high} s lies before the failing end {low} s")
    if verdict != 1:
        raise SearchError(f"{name}: fails at its passing end")
    if far_verdict != 0:
        raise SearchError(f"{name}: passes at its failing end")
    for _, value, verdict, _ in steps[2:]:
        if abs(value - (low + high) / 2) > printed_tolerance((low + high) / 2, 5e-14):
            raise SearchError(f"{name}: step at {value} s is not the middle of {low} and {high} s")
        if verdict == 1:
            high = value
        elif verdict == 0:
            low = value
        else:
            raise SearchError(f"{name}: verdict {verdict}")
    return high


def pin_of(name):
    """'setup_a5_1' -> ('setup', 'a'), 'hold_cen_0' -> ('hold', 'cen')."""
    kind, pin, _ = name.split("_")
    if pin[0] in "ad" and pin[1:].isdigit():
        pin = pin[0]
    return kind, pin


def worst_by_pin(steps, figures):
    """Largest setup and hold of each pin over its searches, after replaying every search."""
    if not steps:
        raise SearchError("no search steps in the log")
    worst = {}
    for name, found in sorted(steps.items()):
        least = replay(name, found)
        if name not in figures:
            raise SearchError(f"{name}: the deck printed no figure")
        if abs(figures[name] - least) > printed_tolerance(least, 0.05e-12):
            raise SearchError(f"{name}: the deck printed {figures[name]} s, the steps give {least} s")
        key = pin_of(name)
        worst[key] = max(worst.get(key, least), least)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="ngspice log (default: run.log in the run folder)")
    args = parser.parse_args(argv)
    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log")
    try:
        with open(path) as handle:
            steps, figures = parse(handle)
        worst = worst_by_pin(steps, figures)
    except (OSError, SearchError) as error:
        print(f"setup_hold: {error}", file=sys.stderr)
        return 2
    print(f"searches = {len(steps)}")
    for (kind, pin), value in sorted(worst.items()):
        print(f"{kind}_{pin}_worst_ps = {value * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
