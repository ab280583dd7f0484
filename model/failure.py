"""Bit-failure probability against supply, from hold SNM and write margin statistics."""

import argparse
import csv
import math
import sys

MARGINS = ("hold_snm", "write_margin")
ARRAY_BITS = 256


class TableError(ValueError):
    pass


def tail_probability(mean, sigma):
    """P(margin < 0) for a normal margin."""
    if sigma <= 0:
        raise ValueError(f"sigma must be positive, got {sigma}")
    return 0.5 * math.erfc(mean / (sigma * math.sqrt(2.0)))


def array_probability(cell, bits=ARRAY_BITS):
    """At least one of `bits` independent cells fails."""
    return -math.expm1(bits * math.log1p(-cell)) if cell < 1 else 1.0


def interpolate(points, supply):
    """Piecewise-linear in supply through the measured points, extended from the end segments."""
    if len(points) == 1:
        return points[0][1]
    if supply <= points[0][0]:
        low, high = points[0], points[1]
    elif supply >= points[-1][0]:
        low, high = points[-2], points[-1]
    else:
        index = next(i for i in range(1, len(points)) if points[i][0] >= supply)
        low, high = points[index - 1], points[index]
    share = (supply - low[0]) / (high[0] - low[0])
    return low[1] + share * (high[1] - low[1])


def load_table(path):
    """Rows of margin, supply_v, mean_mv, sigma_mv; both margins must be present."""
    table = {margin: [] for margin in MARGINS}
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    for number, row in enumerate(rows, start=2):
        try:
            margin = row["margin"].strip()
            supply, mean, sigma = (float(row[key]) for key in ("supply_v", "mean_mv", "sigma_mv"))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise TableError(f"{path}:{number}: needs margin, supply_v, mean_mv, sigma_mv ({error})") from error
        if margin not in table:
            raise TableError(f"{path}:{number}: unknown margin '{margin}'")
        if sigma <= 0 or not 0 < supply < 2:
            raise TableError(f"{path}:{number}: sigma must be positive and the supply in volts")
        table[margin].append((supply, mean, sigma))
    for margin, points in table.items():
        if not points:
            raise TableError(f"{path}: no rows for {margin}")
        supplies = [point[0] for point in points]
        if len(set(supplies)) != len(supplies):
            raise TableError(f"{path}: {margin} has two rows at one supply")
        points.sort()
    return table


def sweep(table, supplies):
    rows = []
    for supply in supplies:
        row = {"supply_v": supply}
        survive_log = 0.0
        for margin, points in table.items():
            mean = interpolate([(s, m) for s, m, _ in points], supply)
            sigma = max(interpolate([(s, g) for s, _, g in points], supply), 1e-3)
            probability = tail_probability(mean, sigma)
            row[f"{margin}_mv"] = mean
            row[f"{margin}_sigma_mv"] = sigma
            row[f"{margin}_p"] = probability
            survive_log += math.log1p(-probability) if probability < 1 else -math.inf
        row["cell_p"] = -math.expm1(survive_log)
        row["array_p"] = array_probability(row["cell_p"])
        rows.append(row)
    return rows


def supplies_between(low, high, step):
    count = int(round((high - low) / step))
    return [round(low + index * step, 6) for index in range(count + 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.failure", description=__doc__)
    parser.add_argument("table", help="CSV: margin, supply_v, mean_mv, sigma_mv")
    parser.add_argument("--low", type=float, default=0.6)
    parser.add_argument("--high", type=float, default=1.2)
    parser.add_argument("--step", type=float, default=0.05)
    args = parser.parse_args(argv)
    try:
        table = load_table(args.table)
    except TableError as error:
        print(f"failure: {error}", file=sys.stderr)
        return 2
    print(f"{'vdd_V':>6} {'snm_mV':>8} {'sigma':>6} {'wm_mV':>8} {'sigma':>6} "
          f"{'p_hold':>10} {'p_write':>10} {'p_cell':>10} {'p_array':>10}")
    for row in sweep(table, supplies_between(args.low, args.high, args.step)):
        print(f"{row['supply_v']:6.2f} {row['hold_snm_mv']:8.1f} {row['hold_snm_sigma_mv']:6.1f} "
              f"{row['write_margin_mv']:8.1f} {row['write_margin_sigma_mv']:6.1f} "
              f"{row['hold_snm_p']:10.3e} {row['write_margin_p']:10.3e} "
              f"{row['cell_p']:10.3e} {row['array_p']:10.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
