import os
import re

from model.equations import bitline_split_v, replica_delay_ns
from model.runner import RunError
from sacram_tools.access import access_times, clock_edge, settle_time
from sacram_tools.readback import count_errors, load_expectations
from sacram_tools.waves import Waves, WaveError, logic_level

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
READ_EDGE_NS = 40.0
SENSE_EDGES_NS = (30.0, 60.0, 90.0)
SENSE_WORDS = (0b0101, 0b1010, 0b0101)
SAE_WIDTH_NS = 3.0
BITLINE_BACK_NS = 20.0
TEST_SINK_UA = 10.0   # replica_cap.sp and bitline_cap.sp
TOP_MARGIN_V = 0.02


def first_crossing(waves, name, level, rising, start_ns, stop_ns):
    found = waves.crossings(name, level, rising, start_ns * 1e-9, stop_ns * 1e-9)
    if not found:
        edge = "rise" if rising else "fall"
        raise RunError(f"{name} does not {edge} through {level:.3f} V between {start_ns} and {stop_ns} ns")
    return found[0] * 1e9


def read_waves(bench, name):
    try:
        return Waves.read(bench.output(name))
    except WaveError as error:
        raise RunError(str(error)) from error


# CLOCK TO RRWL

def wordline(bench):
    bench.run_file("wordline", outputs=["wordline.txt"])
    waves = read_waves(bench, "wordline.txt")
    half = 0.5 * bench.vdd
    try:
        clock = clock_edge(waves, READ_EDGE_NS, bench.vdd) * 1e9
    except WaveError as error:
        raise RunError(str(error)) from error
    rwl = first_crossing(waves, "rwl0", half, True, clock, clock + 15.0)
    rrwl = first_crossing(waves, "rrwl", half, True, clock, clock + 15.0)
    # The replica current is taken with rrwl at vdd, so its discharge is timed from rrwl at 90%.
    rrwl_on = first_crossing(waves, "rrwl", 0.9 * bench.vdd, True, rrwl, rrwl + 5.0)
    # sae_rep is searched from the clock edge, so a replica that fires before rrwl is up gives a
    # negative replica_check_ns instead of a missed crossing.
    sae_rep = first_crossing(waves, "sae_rep", half, True, clock, clock + 30.0)
    sae_low = first_crossing(waves, "sae_rep", 0.1 * bench.vdd, True, clock, sae_rep)
    sae_high = first_crossing(waves, "sae_rep", 0.9 * bench.vdd, True, sae_rep, sae_rep + 5.0)
    return {
        "wordline_ns": rrwl_on - clock,
        "rwl_ns": rwl - clock,
        "replica_check_ns": sae_rep - rrwl_on,
        "sae_rise_ns": sae_high - sae_low,
    }


# REPLICA DISCHARGE

def replica(bench):
    figures = bench.run_file("replica_dc")
    trip = figures.get("replica_trip_v")
    current = figures.get("replica_ua")
    if trip is None or current is None:
        raise RunError("replica_dc printed no replica_trip_v or replica_ua")
    if not 0 < trip < bench.vdd:
        raise RunError(f"replica trip point {trip} V lies outside 0 to {bench.vdd} V")
    if current <= 0:
        raise RunError(f"replica current {current} uA is not positive")

    bench.run_file("replica_cap", {"SINK_UA": f"{current:.4f}"}, outputs=["replica_cap.txt"])
    waves = read_waves(bench, "replica_cap.txt")
    top = bench.vdd - TOP_MARGIN_V
    start = first_crossing(waves, "xcap.rbl_rep", top, False, 2.2, 8.0)
    stop = first_crossing(waves, "xcap.rbl_rep", trip, False, start, 8.0)
    capacitance = TEST_SINK_UA * (stop - start) / (top - trip)  # uA * ns / V = fF

    tripped = first_crossing(waves, "xtrip.rbl_rep", trip, False, 2.2, 8.0)
    raised = first_crossing(waves, "sae_rep", 0.5 * bench.vdd, True, 2.2, 8.0)

    swing = bench.vdd - trip
    return {
        "replica_trip_v": trip,
        "replica_swing_v": swing,
        "replica_ua": current,
        "replica_ff": capacitance,
        "replica_ns": replica_delay_ns(capacitance, swing, current),
        "inverter_ns": raised - tripped,
    }


# READ BITLINE ON THE EXTRACTED TILE

def cell_current(bench):
    figures = bench.run_file("cell_current")
    missing = [name for name in ("cell_ua", "cell_q_v", "cell_qb_v") if name not in figures]
    if missing:
        raise RunError(f"cell_current printed no {', '.join(missing)}")
    if figures["cell_q_v"] > 0.1 * bench.vdd or figures["cell_qb_v"] < 0.9 * bench.vdd:
        raise RunError(f"tile cell r0c0 does not hold 0 (q {figures['cell_q_v']:.3f} V, "
                       f"qb {figures['cell_qb_v']:.3f} V)")
    if figures["cell_ua"] <= 0:
        raise RunError(f"cell read current {figures['cell_ua']} uA is not positive")
    return {"cell_ua": figures["cell_ua"]}


def bitline(bench, trip):
    """Column 0 read bitline, discharged by 10 uA from vdd - 20 mV to the replica trip point."""
    bench.run_file("bitline_cap", outputs=["bitline_cap.txt"])
    waves = read_waves(bench, "bitline_cap.txt")
    top = bench.vdd - TOP_MARGIN_V
    start = first_crossing(waves, "rbl0", top, False, 2.2, 12.0)
    stop = first_crossing(waves, "rbl0", trip, False, start, 12.0)
    return {"bitline_ff": TEST_SINK_UA * (stop - start) / (top - trip)}


# SAE_REP TO Q

def sae_pwl(start_ns, rise_ns):
    """sae_rep pulses whose 50% point comes start_ns after each edge, with the replica's own slope."""
    ramp = rise_ns / 0.8
    points = ["0 0"]
    for edge in SENSE_EDGES_NS:
        rise = edge + start_ns - ramp / 2
        fall = rise + SAE_WIDTH_NS
        points.append(f"{rise:.4f}n 0 {rise + ramp:.4f}n {{vdd}} {fall:.4f}n {{vdd}} {fall + 0.15:.4f}n 0")
    return " ".join(points)


def bitline_pwl(falls, start_ns, slope_v_ns, vdd):
    """Bitline that falls at the cell's rate in the reads marked True and is back at vdd by the next."""
    points = [f"0 {vdd:g}"]
    for edge, falling in zip(SENSE_EDGES_NS, falls):
        if not falling:
            continue
        begin = edge + start_ns
        bottom = begin + vdd / slope_v_ns
        back = edge + BITLINE_BACK_NS
        if bottom >= back:
            raise RunError(f"bitline takes {bottom - begin:.2f} ns to fall, longer than the read")
        points.append(f"{begin:.4f}n {vdd:g} {bottom:.4f}n 0 {back:.4f}n 0 {back + 0.15:.4f}n {vdd:g}")
    return " ".join(points)


def sense(bench, start_ns, sae_delay_ns, slope_v_ns, sae_rise_ns):
    falls_a = [bool(word & 1) for word in SENSE_WORDS]
    values = {
        "FALL_A": bitline_pwl(falls_a, start_ns, slope_v_ns, bench.vdd),
        "FALL_B": bitline_pwl([not fall for fall in falls_a], start_ns, slope_v_ns, bench.vdd),
        "SAE_PWL": sae_pwl(sae_delay_ns, sae_rise_ns),
    }
    bench.run_file("sense", values, outputs=["sense.txt"])
    waves = read_waves(bench, "sense.txt")
    half = 0.5 * bench.vdd
    delays = []
    for index, (edge, word) in enumerate(zip(SENSE_EDGES_NS, SENSE_WORDS)):
        strobe = (edge + 28.0) * 1e-9
        levels = [logic_level(waves.at(f"q{bit}", strobe), bench.vdd) for bit in range(4)]
        expect = [(word >> bit) & 1 for bit in range(4)]
        if levels != expect:
            raise RunError(f"sense run read {levels} at {edge} ns, expected {expect}")
        if index == 0:
            continue
        start = first_crossing(waves, "sae_rep", half, True, edge, edge + 25.0) * 1e-9
        for bit in range(4):
            try:
                settled = settle_time(waves, bit, expect[bit], start, strobe, bench.vdd)
            except WaveError as error:
                raise RunError(str(error)) from error
            delays.append((settled - start) * 1e9)
    return {"sense_ns": max(delays)}


# TRANSISTOR FIGURE

def inline(path, root, depth=0):
    """Deck text with every .include $ROOT/... replaced by the file it names."""
    if depth > 8:
        raise RunError(f"includes nested too deep at {path}")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from error
    result = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            result.append(inline(os.path.join(root, match.group(1)), root, depth + 1))
        else:
            result.append(line)
    return "\n".join(result)


def transistor_access(bench, deck="benches/access.sp", expectations="benches/stim/access.json"):
    text = inline(os.path.join(bench.root, deck), bench.root)
    bench.run("access", text, outputs=["q.txt"])
    try:
        waves = Waves.read(bench.output("q.txt"))
        reads = load_expectations(os.path.join(bench.root, expectations))
        errors, total = count_errors(waves, reads, bench.vdd)
        if errors:
            raise RunError(f"access deck read {errors} of {total} bits wrong")
        return {"transistor_access_ns": max(access_times(waves, reads, bench.vdd))}
    except WaveError as error:
        raise RunError(str(error)) from error


def model_stages(bench):
    figures = {}
    figures.update(wordline(bench))
    figures.update(replica(bench))
    figures.update(cell_current(bench))
    figures.update(bitline(bench, figures["replica_trip_v"]))
    figures["split_mv"] = 1e3 * bitline_split_v(figures["cell_ua"], figures["bitline_ff"],
                                                figures["replica_ns"])
    sae_delay = figures["wordline_ns"] + figures["replica_ns"] + figures["inverter_ns"]
    slope = figures["cell_ua"] / figures["bitline_ff"]  # uA / fF = V/ns
    figures.update(sense(bench, figures["wordline_ns"], sae_delay, slope, figures["sae_rise_ns"]))
    return figures
