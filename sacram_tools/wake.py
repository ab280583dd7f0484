"""Wake-up from retention: time to the first correct read, reads accepted with a wrong word, and words
changed by a write pending through the wake-up."""

import os
import sys

from sacram_tools.readback import bench_parser, load_run, run_folder
from sacram_tools.waves import Waves, WaveError

READY_LEAD_NS = 1.0   # ready is sampled this long before each rising edge
RAIL_SHARE = 0.1      # a bit stands when it is within this share of vdd from its rail


def stands(values, word, vdd):
    """Every bit, q0 first, within 10% of vdd from its level in `word`."""
    for bit, value in enumerate(values):
        if (word >> bit) & 1:
            if value < (1 - RAIL_SHARE) * vdd:
                return False
        elif value > RAIL_SHARE * vdd:
            return False
    return True


def word_correct(waves, index, word, bits, vdd):
    """q shows `word` at time point `index`."""
    return stands([waves.vector(f"q{bit}")[index] for bit in range(bits)], word, vdd)


def word_stands(waves, when_ns, word, bits, vdd):
    """q shows `word` at one time."""
    values = [waves.at(f"q{bit}", when_ns * 1e-9) for bit in range(bits)]
    if None in values:
        raise WaveError(f"q is not simulated at {when_ns} ns")
    return stands(values, word, vdd)


def ready_before(waves, edge_ns, vdd):
    """True when ready stood above half of vdd just before the edge."""
    value = waves.at("ready", (edge_ns - READY_LEAD_NS) * 1e-9)
    if value is None:
        raise WaveError(f"ready is not simulated before the edge at {edge_ns} ns")
    return value >= 0.5 * vdd


def release_time(waves, vdd, before_ns):
    """The last fall of pd ahead of a time."""
    falls = [fall for fall in waves.crossings("pd", 0.5 * vdd, False) if fall < before_ns * 1e-9]
    if not falls:
        raise WaveError(f"pd does not fall before {before_ns} ns")
    return falls[-1]


def wake_time(waves, reads, word, bits, vdd):
    release = release_time(waves, vdd, reads[0]["edge_ns"])
    time = waves.time
    first = next((i for i, t in enumerate(time) if t >= release), None)
    if first is None or not word_correct(waves, first, word ^ ((1 << bits) - 1), bits, vdd):
        raise WaveError("q does not hold the complement of the word when pd falls")

    # From the last arrival at the word before the last strobe, so a q that shows it and leaves
    # again reads late
    stop = reads[-1]["strobe_ns"] * 1e-9
    index = max(i for i, t in enumerate(time) if t <= stop)
    if not word_correct(waves, index, word, bits, vdd):
        raise WaveError("q does not show the word at the last read")
    while index > first and word_correct(waves, index - 1, word, bits, vdd):
        index -= 1
    return (time[index] - release) * 1e9


def accepted_reads(waves, reads, word, bits, vdd):
    """Edges of the reads accepted with ready at 1, and how many of them left a wrong word on q."""
    if not reads:
        raise WaveError("no reads after pd falls")
    accepted, wrong = [], 0
    for read in reads:
        if not ready_before(waves, read["edge_ns"], vdd):
            continue
        accepted.append(read["edge_ns"])
        if not word_stands(waves, read["strobe_ns"], word, bits, vdd):
            wrong += 1
    if not accepted:
        raise WaveError("ready never stood at 1 before a read edge")
    return accepted, wrong


def held_until(waves, word, start_ns, stop_ns, bits, vdd):
    """True when q stands at `word` at every time point from start to stop."""
    if stop_ns <= start_ns:
        raise WaveError(f"the hold span {start_ns} to {stop_ns} ns is empty")
    if start_ns * 1e-9 < waves.time[0] or stop_ns * 1e-9 > waves.time[-1]:
        raise WaveError(f"the hold span {start_ns} to {stop_ns} ns lies outside the table")
    if not word_stands(waves, start_ns, word, bits, vdd) or not word_stands(waves, stop_ns, word, bits, vdd):
        return False
    return all(word_correct(waves, index, word, bits, vdd)
               for index, when in enumerate(waves.time) if start_ns * 1e-9 <= when <= stop_ns * 1e-9)


def check_release(waves, reads, vdd):
    """pd must fall within the cycle before the first read and stay low at every read edge."""
    first = reads[0]["edge_ns"]
    release = release_time(waves, vdd, first) * 1e9
    period = reads[1]["edge_ns"] - first if len(reads) > 1 else None
    if period is not None and release < first - period:
        raise WaveError(f"pd falls at {release:.2f} ns, not in the cycle before the first read at {first} ns")
    span = (first * 1e-9, reads[-1]["edge_ns"] * 1e-9)
    if waves.crossings("pd", 0.5 * vdd, False, *span) or waves.crossings("pd", 0.5 * vdd, True, *span):
        raise WaveError(f"pd moves between the first read at {first} ns and the last")


def judge(waves, wake, bits, vdd):
    """Wake time, accepted reads and wrong reads of one run."""
    for edge in wake["accesses_ns"]:
        if not ready_before(waves, edge, vdd):
            raise WaveError(f"ready is low before the access at {edge} ns, ahead of retention")
    reads = wake["reads"]
    check_release(waves, reads, vdd)
    nanoseconds = wake_time(waves, reads, wake["expect"], bits, vdd)
    accepted, wrong = accepted_reads(waves, reads, wake["expect"], bits, vdd)

    # A q that drops its word before the first accepted read counts as one more wrong read
    held = held_until(waves, wake["held"], wake["held_from_ns"], accepted[0], bits, vdd)
    return {"wake_ns": nanoseconds, "accepted_reads": len(accepted),
            "hold_lost": 0 if held else 1, "wrong_reads": wrong + (0 if held else 1)}


def word_columns(waves, cells):
    return [(waves.vector(q), waves.vector(qb)) for q, qb in cells]


def word_value(columns, index):
    """The word that the cells hold at one time point, bit 0 first, by the sign of q - qb."""
    return sum(1 << bit for bit, (q, qb) in enumerate(columns) if q[index] > qb[index])


def pending_write(waves, pending, vdd):
    """Words changed before the edge that accepts the pending write, and other words changed after it."""
    accept = next((edge for edge in pending["edges_ns"] if ready_before(waves, edge, vdd)), None)
    if accept is None:
        raise WaveError("ready never stood at 1 before an edge with the write pending")
    words = {int(address): word_columns(waves, cells) for address, cells in pending["cells"].items()}
    start = {int(address): word for address, word in pending["words"].items()}
    if set(words) != set(start):
        raise WaveError("the pending write's cells and starting words name different addresses")
    if pending["address"] not in words:
        raise WaveError(f"the cells of word {pending['address']} are not listed")

    time = waves.time
    last_early = max((i for i, t in enumerate(time) if t <= accept * 1e-9), default=None)
    if last_early is None:
        raise WaveError(f"the table starts after the accepting edge at {accept} ns")
    early, stray = set(), set()
    for address, columns in words.items():
        if any(word_value(columns, index) != start[address] for index in range(last_early + 1)):
            early.add(address)
        if address == pending["address"]:
            continue
        accepted = word_value(columns, last_early)
        if any(word_value(columns, index) != accepted for index in range(last_early + 1, len(time))):
            stray.add(address)
    lost = 0 if word_value(words[pending["address"]], len(time) - 1) == pending["data"] else 1
    return {"accept_ns": accept, "early_writes": len(early), "stray_writes": len(stray), "write_lost": lost,
            "pending_write_errors": len(early) + len(stray) + lost}


def floating_levels(waves, nodes, when_ns):
    """Level of every floating node at one time, and the lowest and highest of each group, in mV."""
    levels = {}
    for name, node in nodes.items():
        value = waves.at(node, when_ns * 1e-9)
        if value is None:
            raise WaveError(f"{node} is not simulated at {when_ns} ns")
        levels[name] = value * 1000
    groups = {"rbl": ("rbl", "rblb"), "wbl": ("wbl", "wblb")}
    summary = {}
    for group, prefixes in groups.items():
        values = [value for name, value in levels.items() if name.rstrip("0123456789") in prefixes]
        if not values:
            raise WaveError(f"no {group} nodes among the floating nodes")
        summary[f"{group}_low_mv"] = min(values)
        summary[f"{group}_high_mv"] = max(values)
    for name in ("rbl_rep", "vddp"):
        if name in levels:
            summary[f"{name}_mv"] = levels[name]
    return levels, summary


def main(argv=None):
    parser = bench_parser(__doc__)
    parser.add_argument("--cells", help="table of the cells and floating nodes (default: cells.txt in the run folder)")
    args = parser.parse_args(argv)
    try:
        vdd, waves, expectations = load_run(args)
        wake = expectations.get("wake")
        keys = ("expect", "reads", "held", "held_from_ns", "accesses_ns")
        if not isinstance(wake, dict) or any(key not in wake for key in keys):
            raise WaveError(f"{args.expectations} has no complete wake entry")
        if any("edge_ns" not in read or "strobe_ns" not in read for read in wake["reads"]):
            raise WaveError(f"{args.expectations}: a wake read has no edge_ns or strobe_ns")
        figures = judge(waves, wake, expectations["bits"], vdd)

        # The cells and the floating nodes are in a table of their own
        pending, floating = expectations.get("pending"), expectations.get("floating")
        if pending is not None or floating is not None:
            cells = Waves.read(args.cells or os.path.join(run_folder(), "cells.txt"))
        written = pending_write(cells, pending, vdd) if pending is not None else None
        if floating is not None:
            release = release_time(waves, vdd, wake["reads"][0]["edge_ns"]) * 1e9
            levels, summary = floating_levels(cells, floating, release)
    except WaveError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 2
    print(f"wake_ns = {figures['wake_ns']:.3f}")
    print(f"accepted_reads = {figures['accepted_reads']}")
    print(f"hold_lost = {figures['hold_lost']}")
    print(f"wrong_reads = {figures['wrong_reads']}")
    if written is not None:
        print(f"pending_accept_ns = {written['accept_ns']:.1f}")
        for name in ("early_writes", "stray_writes", "write_lost", "pending_write_errors"):
            print(f"{name} = {written[name]}")
    if floating is not None:
        for name, value in summary.items():
            print(f"{name} = {value:.2f}")
        # Every node's level where pd falls, for comparison with the long run
        if not args.cells:
            with open(os.path.join(run_folder(), "levels.txt"), "w") as handle:
                handle.writelines(f"{name} {value:.3f}\n" for name, value in levels.items())
    return 0


if __name__ == "__main__":
    sys.exit(main())
