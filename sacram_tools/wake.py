"""Wake-up time: pd falling to the first read word standing correct on q."""

import sys

from sacram_tools.readback import bench_parser, load_run
from sacram_tools.waves import WaveError


def word_correct(waves, index, word, bits, vdd):
    """Every q within 10% of its level for `word` at time point `index`."""
    for bit in range(bits):
        value = waves.vector(f"q{bit}")[index]
        if (word >> bit) & 1:
            if value < 0.9 * vdd:
                return False
        elif value > 0.1 * vdd:
            return False
    return True


def wake_time(waves, word, bits, vdd):
    falls = waves.crossings("pd", 0.5 * vdd, False)
    if not falls:
        raise WaveError("pd never falls")
    release = falls[-1]
    time = waves.time
    first = next((i for i, t in enumerate(time) if t >= release), None)
    if first is None or not word_correct(waves, first, word ^ ((1 << bits) - 1), bits, vdd):
        raise WaveError("q does not hold the complement of the word when pd falls")
    for index in range(first, len(time)):
        if word_correct(waves, index, word, bits, vdd):
            if not all(word_correct(waves, later, word, bits, vdd) for later in range(index, len(time))):
                raise WaveError("q reaches the word and leaves it again")
            return (time[index] - release) * 1e9
    raise WaveError("q never shows the word after pd falls")


def main(argv=None):
    args = bench_parser(__doc__).parse_args(argv)
    try:
        vdd, waves, expectations = load_run(args)
        wake = expectations.get("wake")
        if not isinstance(wake, dict) or "expect" not in wake:
            raise WaveError(f"{args.expectations} has no wake word")
        nanoseconds = wake_time(waves, wake["expect"], expectations["bits"], vdd)
    except WaveError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 2
    print(f"wake_ns = {nanoseconds:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
