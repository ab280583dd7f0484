"""Currents of the macro in retention, averaged over settled windows of the retention run."""

from sacram_tools.energy import charge
from sacram_tools.waves import WaveError

VDDA_TOLERANCE = 0.01    # volts between vdda and vret anywhere in a window
DRIFT_SHARE = 0.05       # the two halves of a window may differ by this share of their mean
DRIFT_FLOOR = 1e-9       # amperes, below which a drift is not resolved
ARRAY_SWITCH = "active"  # drain current of the header's active switch, as the deck writes it


def drawn(waves, sources, start, stop):
    """Average current drawn from the sources over [start, stop], in amperes."""
    return sum(charge(waves, source, start, stop) for source in sources) / (stop - start)


def pin_current(waves, pins, start, stop):
    """Average current that the pin sources deliver over [start, stop], in amperes.

    A pin source that takes current back sits at 0 V and saves vdd nothing, so it counts as zero.
    """
    return sum(max(drawn(waves, [pin], start, stop), 0.0) for pin in pins)


def total(waves, sources, pins, start, stop):
    return drawn(waves, sources, start, stop) + pin_current(waves, pins, start, stop)


def window_span(window):
    try:
        start, stop = float(window["from_ns"]) * 1e-9, float(window["to_ns"]) * 1e-9
    except (KeyError, TypeError, ValueError) as error:
        raise WaveError(f"a window needs from_ns and to_ns: {error}") from error
    if stop <= start:
        raise WaveError(f"a window ends at {window['to_ns']} ns, before it starts")
    return start, stop


def inside(waves, name, start, stop):
    """Values of a vector at both ends of the window and at every time point between them."""
    ends = [waves.at(name, start), waves.at(name, stop)]
    if None in ends:
        raise WaveError(f"{name} is not simulated from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return ends + [value for when, value in zip(waves.time, waves.vector(name)) if start < when < stop]


def check_clock(waves, window, vdd):
    """Exactly the window's rising edges when it counts cycles, and a clock held low when it does not."""
    start, stop = window_span(window)
    rising = waves.crossings("clk", 0.5 * vdd, True, start - 1e-9, stop - 1e-9)
    cycles = window.get("cycles")
    if cycles:
        if len(rising) != cycles:
            raise WaveError(f"{len(rising)} clock edges in a window of {cycles} cycles")
        return
    if rising or max(inside(waves, "clk", start, stop)) > 0.1 * vdd:
        raise WaveError(f"the clock is not held low from {window['from_ns']} to {window['to_ns']} ns")


def check_retention(waves, window, vdd):
    """ready low and vdda at vret at every point of the window; returns the average vdda in volts."""
    start, stop = window_span(window)
    if max(inside(waves, "ready", start, stop)) > 0.5 * vdd:
        raise WaveError(f"ready is up between {window['from_ns']} and {window['to_ns']} ns")
    vdda = inside(waves, "xdut.vdda", start, stop)
    vret = inside(waves, "vret", start, stop)
    worst = max(abs(a - b) for a, b in zip(vdda, vret))
    if worst > VDDA_TOLERANCE:
        raise WaveError(f"vdda is {worst * 1e3:.1f} mV from vret between {window['from_ns']} and "
                        f"{window['to_ns']} ns, so the array has not settled in retention")
    return sum(vdda) / len(vdda)


def on_points(waves, start, middle, stop):
    """The window's ends and middle moved onto simulated time points inside it.

    With the clock stopped the step grows to its limit, and the trapezoidal rule leaves the supply
    current alternating by microamperes from point to point around its fraction of a microampere.
    Between simulated points the trapezoid is the simulator's own charge, so the integral is exact
    there, while a window end interpolated between two points can be off by half a step's ripple.
    """
    points = [when for when in waves.time if start - 1e-15 <= when <= stop + 1e-15]
    if len(points) < 2:
        return start, middle, stop
    inner = points[1:-1]
    nearest = min(inner, key=lambda when: abs(when - middle)) if inner else 0.5 * (points[0] + points[-1])
    return points[0], nearest, points[-1]


def halves(waves, window, sources, pins=()):
    """Average currents over the two halves of the window.

    A window that counts cycles is split on a clock edge so that each half holds whole cycles, and
    its ends are edges, where the simulator has points.
    """
    start, stop = window_span(window)
    cycles = window.get("cycles")
    if cycles:
        if cycles % 2:
            raise WaveError(f"a window of {cycles} cycles cannot be split into whole halves")
    middle = 0.5 * (start + stop)
    if not cycles:
        start, middle, stop = on_points(waves, start, middle, stop)
    return total(waves, sources, pins, start, middle), total(waves, sources, pins, middle, stop)


def settled_current(waves, window, sources, pins=()):
    """Average current over the window and its drift from the first half to the second, as a share of it.

    The halves must agree, because a supply that is still decaying reads low.
    """
    first, second = halves(waves, window, sources, pins)
    mean = 0.5 * (first + second)
    if abs(first - second) > max(DRIFT_SHARE * abs(mean), DRIFT_FLOOR):
        raise WaveError(f"the current moves from {first * 1e6:.4f} to {second * 1e6:.4f} uA between the "
                        f"halves of the window at {window['from_ns']} ns, so it has not settled")
    return mean, (second - first) / mean if mean else 0.0


def array_current(waves, window):
    """Current into vdda through both header switches, in amperes.

    The kit gives the device current without a sign, and the off active switch can only feed vdda
    here, so its magnitude is taken.
    """
    start, stop = window_span(window)
    switch = -charge(waves, ARRAY_SWITCH, start, stop) / (stop - start)
    return abs(switch) + drawn(waves, ["i(vret)"], start, stop)


def measure(waves, windows, vdd, pins=()):
    """Retention figures of one run, currents in uA and levels in mV.

    The macro's currents count the pin sources (vectors in `pins`) as well as vdd and vret.
    """
    running, stopped = windows.get("running"), windows.get("stopped")
    if not running or not stopped:
        raise WaveError("the expectations need a running and a stopped window")
    check_clock(waves, running, vdd)
    check_clock(waves, stopped, vdd)
    sources = ["i(vdd)", "i(vret)"]
    macro, drift = settled_current(waves, running, sources, pins)
    macro_stopped, drift_stopped = settled_current(waves, stopped, sources, pins)
    return {
        "array_ua": array_current(waves, running) * 1e6,
        "pins_ua": pin_current(waves, pins, *window_span(running)) * 1e6,
        "pins_stopped_ua": pin_current(waves, pins, *window_span(stopped)) * 1e6,
        "macro_ua": macro * 1e6,
        "macro_drift_pct": drift * 100,
        "macro_stopped_ua": macro_stopped * 1e6,
        "macro_stopped_drift_pct": drift_stopped * 100,
        "vdda_mv": check_retention(waves, running, vdd) * 1e3,
        "vdda_stopped_mv": check_retention(waves, stopped, vdd) * 1e3,
        "stopped_window_ns": stopped["to_ns"] - stopped["from_ns"],
    }
