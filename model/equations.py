import math


def replica_delay_ns(capacitance_ff, swing_v, current_ua):
    """Replica bitline fall from precharge to the inverter's trip point: t = C * dV / I."""
    if capacitance_ff <= 0 or swing_v <= 0 or current_ua <= 0:
        raise ValueError(f"replica needs positive C, dV and I, got {capacitance_ff} fF, "
                         f"{swing_v} V, {current_ua} uA")
    return capacitance_ff * swing_v / current_ua  # fF * V / uA = ns


def bitline_split_v(swing_v, cell_ua, replica_ua):
    """Split of a real bitline when the replica trips.

    The replica carries a real bitline's load, so one cell moves its column by the replica's swing
    scaled by the ratio of the two currents.
    """
    if replica_ua <= 0 or cell_ua < 0:
        raise ValueError(f"replica current must be positive, got {replica_ua} uA")
    return swing_v * cell_ua / replica_ua


def access_ns(stages):
    """Model access time: the sum of the stage delays."""
    missing = [name for name, value in stages.items() if value is None or not math.isfinite(value)]
    if missing:
        raise ValueError(f"stage without a delay: {', '.join(missing)}")
    negative = [name for name, value in stages.items() if value < 0]
    if negative:
        raise ValueError(f"negative stage delay: {', '.join(negative)}")
    return sum(stages.values())


def error_pct(model_ns, transistor_ns):
    """Model error against the transistors, in percent of the transistor figure."""
    if transistor_ns <= 0:
        raise ValueError(f"transistor access time must be positive, got {transistor_ns}")
    return abs(model_ns - transistor_ns) / transistor_ns * 100
