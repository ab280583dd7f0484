"""Retention run: array cells whose stored value differs from what was written, and the currents in retention."""

import os
import sys

from sacram_tools import standby
from sacram_tools.readback import bench_parser, load_run, run_folder
from sacram_tools.stimulus import PINS
from sacram_tools.waves import Waves, WaveError

PIN_SOURCES = [f"i(v{pin})" for pin in PINS]
PIN_TOLERANCE = 0.1     # share of vdd that a held pin may stand from its level
VDDP = "xdut.vddp"


def flipped_cells(waves, cells, resolve=0.2, supply_node="xdut.vdda", when=None):
    """Cells whose q - qb has the wrong sign, or is within `resolve` of the supply.

    They are read at the last time point, or at `when` in seconds.
    """
    def value(name):
        if when is None:
            return waves.vector(name)[len(waves.time) - 1]
        level = waves.at(name, when)
        if level is None:
            raise WaveError(f"{name} is not simulated at {when * 1e9:.1f} ns")
        return level

    supply = value(supply_node)
    if supply <= 0:
        raise WaveError("vdda is not up when the cells are read")
    flipped = 0
    for cell in cells:
        split = value(cell["q"]) - value(cell["qb"])
        if abs(split) < resolve * supply or (split > 0) != bool(cell["expect"]):
            flipped += 1
    return flipped


def check_ready(waves, times_ns, vdd):
    """ready up before the entry into retention and at the end, so both transitions took place."""
    for when in times_ns:
        value = waves.at("ready", (when - 1.0) * 1e-9)
        if value is None or value < 0.5 * vdd:
            raise WaveError(f"ready is not up just before {when} ns")


def check_pins(waves, state, vdd):
    """Every bus pin at its level of the state over both of its windows."""
    for window in state["windows"].values():
        start, stop = standby.window_span(window)
        for pin, level in state["pins"].items():
            values = standby.inside(waves, pin, start, stop)
            worst = max(abs(value - level * vdd) for value in values)
            if worst > PIN_TOLERANCE * vdd:
                raise WaveError(f"{pin} stands {worst * 1e3:.0f} mV from its level in state "
                                f"{state['name']} between {window['from_ns']} and {window['to_ns']} ns")


def highest(waves, name, state):
    """Highest value of a vector over both windows of a state."""
    return max(max(standby.inside(waves, name, *standby.window_span(window)))
               for window in state["windows"].values())


def measure_states(supply, cells_waves, expectations, vdd):
    """Figures of each pin state, and of the worst state, as (name, value, format) in print order."""
    states = expectations.get("states")
    if not states:
        raise WaveError("the expectations list no pin states")
    cells = expectations["cells"]
    lines, results = [], []
    for state in states:
        name = state["name"]
        check_pins(supply, state, vdd)
        figures = standby.measure(supply, state["windows"], vdd, PIN_SOURCES)
        end = standby.window_span(state["windows"]["stopped"])[1]
        figures["flipped_cells"] = flipped_cells(cells_waves, cells, when=end)
        figures["vddp_mv"] = highest(supply, VDDP, state) * 1e3
        results.append(figures)
        lines += [(f"macro_ua_{name}", figures["macro_ua"], ".6g"),
                  (f"macro_stopped_ua_{name}", figures["macro_stopped_ua"], ".6g"),
                  (f"pins_ua_{name}", figures["pins_ua"], ".6g"),
                  (f"vddp_mv_{name}", figures["vddp_mv"], ".1f"),
                  (f"flipped_cells_{name}", figures["flipped_cells"], "d")]

    def worst(key, pick=max):
        return pick(figures[key] for figures in results)

    def largest_drift(key):
        return max((figures[key] for figures in results), key=abs)

    final = flipped_cells(cells_waves, cells)
    lines += [("array_ua", worst("array_ua"), ".6g"),
              ("macro_ua", worst("macro_ua"), ".6g"),
              ("macro_stopped_ua", worst("macro_stopped_ua"), ".6g"),
              ("macro_drift_pct", largest_drift("macro_drift_pct"), ".3f"),
              ("macro_stopped_drift_pct", largest_drift("macro_stopped_drift_pct"), ".3f"),
              ("vdda_mv", worst("vdda_mv", min), ".1f"),
              ("vdda_stopped_mv", worst("vdda_stopped_mv", min), ".1f"),
              ("stopped_window_ns", results[0]["stopped_window_ns"], ".0f"),
              ("checked_cells", len(cells), "d"),
              ("flipped_cells", max(final, worst("flipped_cells")), "d")]
    return lines


def main(argv=None):
    parser = bench_parser(__doc__)
    parser.add_argument("--supply", help="table of the supplies and currents (default: supply.txt in the run folder)")
    args = parser.parse_args(argv)
    try:
        vdd, waves, expectations = load_run(args, table="cells.txt")
        if not expectations.get("cells"):
            raise WaveError(f"{args.expectations} lists no cells")
        if "ready_ns" not in expectations:
            raise WaveError(f"{args.expectations} has no ready times")
        supply = Waves.read(args.supply or os.path.join(run_folder(), "supply.txt"))
        check_ready(supply, expectations["ready_ns"], vdd)
        lines = measure_states(supply, waves, expectations, vdd)
    except WaveError as error:
        print(f"flips: {error}", file=sys.stderr)
        return 2
    for name, value, style in lines:
        print(f"{name} = {value:{style}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
