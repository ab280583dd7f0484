"""Wake-up from retention: time to the first correct read, and reads accepted with a wrong word."""

import sys

from sacram_tools.readback import bench_parser, load_run
from sacram_tools.waves import WaveError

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


def release_time(waves, vdd):
    falls = waves.crossings("pd", 0.5 * vdd, False)
    if not falls:
        raise WaveError("pd never falls")
    return falls[-1]


def wake_time(waves, word, bits, vdd):
    release = release_time(waves, vdd)
    time = waves.time
    first = next((i for i, t in enumerate(time) if t >= release), None)
    if first is None or not word_correct(waves, first, word ^ ((1 << bits) - 1), bits, vdd):
        raise WaveError("q does not hold the complement of the word when pd falls")
    # From the last arrival at the word, so a q that shows it and leaves again reads late
    if not word_correct(waves, len(time) - 1, word, bits, vdd):
        raise WaveError("q does not show the word at the end of the run")
    index = len(time) - 1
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
    """pd must fall within the cycle before the first read, so every read after it is presented."""
    release = release_time(waves, vdd) * 1e9
    first = reads[0]["edge_ns"]
    period = reads[1]["edge_ns"] - first if len(reads) > 1 else None
    if release >= first or (period is not None and release < first - period):
        raise WaveError(f"pd falls at {release:.2f} ns, not in the cycle before the first read at {first} ns")


def judge(waves, wake, bits, vdd):
    """Wake time, accepted reads and wrong reads of one run."""
    for edge in wake["accesses_ns"]:
        if not ready_before(waves, edge, vdd):
            raise WaveError(f"ready is low before the access at {edge} ns, ahead of retention")
    reads = wake["reads"]
    check_release(waves, reads, vdd)
    nanoseconds = wake_time(waves, wake["expect"], bits, vdd)
    accepted, wrong = accepted_reads(waves, reads, wake["expect"], bits, vdd)

    # A q that drops its word before the first accepted read counts as one more wrong read
    held = held_until(waves, wake["held"], wake["held_from_ns"], accepted[0], bits, vdd)
    return {"wake_ns": nanoseconds, "accepted_reads": len(accepted),
            "hold_lost": 0 if held else 1, "wrong_reads": wrong + (0 if held else 1)}


def main(argv=None):
    args = bench_parser(__doc__).parse_args(argv)
    try:
        vdd, waves, expectations = load_run(args)
        wake = expectations.get("wake")
        keys = ("expect", "reads", "held", "held_from_ns", "accesses_ns")
        if not isinstance(wake, dict) or any(key not in wake for key in keys):
            raise WaveError(f"{args.expectations} has no complete wake entry")
        if any("edge_ns" not in read or "strobe_ns" not in read for read in wake["reads"]):
            raise WaveError(f"{args.expectations}: a wake read has no edge_ns or strobe_ns")
        figures = judge(waves, wake, expectations["bits"], vdd)
    except WaveError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 2
    print(f"wake_ns = {figures['wake_ns']:.3f}")
    print(f"accepted_reads = {figures['accepted_reads']}")
    print(f"hold_lost = {figures['hold_lost']}")
    print(f"wrong_reads = {figures['wrong_reads']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
