import math


def replica_delay_ns(capacitance_ff, swing_v, current_ua):
    """Replica bitline fall from precharge to the inverter's trip point: t = C * dV / I."""
    if capacitance_ff <= 0 or swing_v <= 0 or current_ua <= 0:
        raise ValueError(f"replica needs positive C, dV and I, got {capacitance_ff} fF, "
                         f"{swing_v} V, {current_ua} uA")
    return capacitance_ff * swing_v / current_ua  # fF * V / uA = ns


def bitline_split_v(cell_ua, bitline_ff, delay_ns):
    """Split of the read bitline after delay_ns of one cell's current into the column."""
    if bitline_ff <= 0 or cell_ua < 0 or delay_ns < 0:
        raise ValueError(f"split needs a positive bitline capacitance and a current and delay of "
                         f"at least zero, got {bitline_ff} fF, {cell_ua} uA, {delay_ns} ns")
    return cell_ua * delay_ns / bitline_ff  # uA * ns / fF = V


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
