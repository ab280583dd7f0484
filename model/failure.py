"""Bit-failure probability against supply, from the hold, write and read margin statistics."""

import argparse
import csv
import math
import sys

# Margins whose samples give a mean and a sigma, and the read split, which is the nominal seed's
SAMPLED = ("hold_snm", "write_margin", "sense_offset")
NOMINAL = ("read_split",)
MARGINS = SAMPLED + NOMINAL
COLUMNS = ("margin", "corner", "supply_v", "samples", "mean_mv", "sigma_mv")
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
    """Rows of margin, corner, supply_v, samples, mean_mv, sigma_mv; every margin must be present.

    The read split comes from the nominal seed, so its row has one sample and no sigma.
    """
    table = {margin: [] for margin in MARGINS}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(line for line in handle if not line.startswith("#"))
            rows = list(reader)
            header = reader.fieldnames
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if header is None or tuple(name.strip() for name in header) != COLUMNS:
        raise TableError(f"{path}: columns must be {', '.join(COLUMNS)}, got {header}")
    for number, row in enumerate(rows, start=2):
        if None in row or any(row[key] is None for key in COLUMNS):
            raise TableError(f"{path}:{number}: needs exactly {len(COLUMNS)} fields")
        margin = row["margin"].strip()
        if margin not in table:
            raise TableError(f"{path}:{number}: unknown margin '{margin}'")
        try:
            supply = float(row["supply_v"])
            samples = int(row["samples"])
            mean = float(row["mean_mv"])
            sigma = float(row["sigma_mv"]) if margin in SAMPLED else None
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from error
        if not 0 < supply < 2:
            raise TableError(f"{path}:{number}: supply {supply} is not in volts")
        if not math.isfinite(mean):
            raise TableError(f"{path}:{number}: mean is not a number")
        if margin in SAMPLED and (samples < 2 or not sigma > 0 or not math.isfinite(sigma)):
            raise TableError(f"{path}:{number}: {margin} needs two samples or more and a positive sigma")
        if margin in NOMINAL and (samples != 1 or row["sigma_mv"].strip()):
            raise TableError(f"{path}:{number}: {margin} is one nominal run and has no sigma")
        table[margin].append((supply, mean, sigma))
    for margin, points in table.items():
        if not points:
            raise TableError(f"{path}: no rows for {margin}")
        supplies = [point[0] for point in points]
        if len(set(supplies)) != len(supplies):
            raise TableError(f"{path}: {margin} has two rows at one supply")
        points.sort()
    return table


def read_probability(split_mv, offset_mean_mv, offset_sigma_mv):
    """The sense amplifier's offset beats the split: Q((split - |mean|) / sigma)."""
    return tail_probability(split_mv - abs(offset_mean_mv), offset_sigma_mv)


def sweep(table, supplies):
    rows = []
    for supply in supplies:
        row = {"supply_v": supply}
        for margin in MARGINS:
            points = table[margin]
            row[f"{margin}_mv"] = interpolate([(s, m) for s, m, _ in points], supply)
            if margin in SAMPLED:
                row[f"{margin}_sigma_mv"] = max(interpolate([(s, g) for s, _, g in points], supply), 1e-3)
        row["hold_p"] = tail_probability(row["hold_snm_mv"], row["hold_snm_sigma_mv"])
        row["write_p"] = tail_probability(row["write_margin_mv"], row["write_margin_sigma_mv"])
        row["read_p"] = read_probability(row["read_split_mv"], row["sense_offset_mv"],
                                         row["sense_offset_sigma_mv"])
        survive_log = 0.0
        for name in ("hold_p", "write_p", "read_p"):
            survive_log += math.log1p(-row[name]) if row[name] < 1 else -math.inf
        row["cell_p"] = -math.expm1(survive_log)
        row["array_p"] = array_probability(row["cell_p"])
        rows.append(row)
    return rows


def supplies_between(low, high, step):
    count = int(round((high - low) / step))
    return [round(low + index * step, 6) for index in range(count + 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.failure", description=__doc__)
    parser.add_argument("table", help="CSV: " + ", ".join(COLUMNS))
    parser.add_argument("--low", type=float, default=0.6)
    parser.add_argument("--high", type=float, default=1.2)
    parser.add_argument("--step", type=float, default=0.05)
    args = parser.parse_args(argv)
    try:
        table = load_table(args.table)
    except TableError as error:
        print(f"failure: {error}", file=sys.stderr)
        return 2
    print(f"{'vdd_V':>6} {'snm_mV':>8} {'sigma':>6} {'wm_mV':>8} {'sigma':>6} {'split_mV':>8} "
          f"{'os_mV':>6} {'sigma':>6} {'p_hold':>10} {'p_write':>10} {'p_read':>10} "
          f"{'p_cell':>10} {'p_array':>10}")
    for row in sweep(table, supplies_between(args.low, args.high, args.step)):
        print(f"{row['supply_v']:6.2f} {row['hold_snm_mv']:8.1f} {row['hold_snm_sigma_mv']:6.1f} "
              f"{row['write_margin_mv']:8.1f} {row['write_margin_sigma_mv']:6.1f} "
              f"{row['read_split_mv']:8.1f} {row['sense_offset_mv']:6.2f} {row['sense_offset_sigma_mv']:6.2f} "
              f"{row['hold_p']:10.3e} {row['write_p']:10.3e} {row['read_p']:10.3e} "
              f"{row['cell_p']:10.3e} {row['array_p']:10.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
