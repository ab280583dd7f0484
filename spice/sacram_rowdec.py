#!/usr/bin/env python3
"""Types out spice/sacram_rowdec.spice: 16 identical rows of hand-sized gates."""

import pathlib

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
ROWS = 16


def diffusion(width, contacted):
    length = 0.29 if contacted else 0.15
    return f"{width * length:.3g}", f"{2 * (width + length):.3g}"


def device(name, drain, gate, source, kind, width, reason, drain_contacted=True, source_contacted=True):
    if kind not in ("n", "p"):
        raise ValueError(f"device {name}: kind must be n or p, not {kind!r}")
    model, body, length = (NFET, "vss", 0.15) if kind == "n" else (PFET, "vdd", 0.35)
    ad, pd = diffusion(width, drain_contacted)
    as_, ps = diffusion(width, source_contacted)
    return (f"x{name} {drain} {gate} {source} {body} {model} w={width} l={length} "
            f"ad={ad} as={as_} pd={pd} ps={ps} $ {reason}")


def inverter(name, out, inp, wn, wp, reason):
    return [device(name + "n", out, inp, "vss", "n", wn, reason),
            device(name + "p", out, inp, "vdd", "p", wp, reason)]


def nand2(name, out, top, bottom, wn, wp, reason):
    middle = name + "_m"
    return [device(name + "na", out, top, middle, "n", wn, reason, source_contacted=False),
            device(name + "nb", middle, bottom, "vss", "n", wn, reason, drain_contacted=False),
            device(name + "pa", out, top, "vdd", "p", wp, reason),
            device(name + "pb", out, bottom, "vdd", "p", wp, reason)]


def nor2(name, out, top, bottom, wn, wp, reason):
    middle = name + "_m"
    return [device(name + "pa", middle, top, "vdd", "p", wp, reason, drain_contacted=False),
            device(name + "pb", out, bottom, middle, "p", wp, reason, source_contacted=False),
            device(name + "na", out, top, "vss", "n", wn, reason),
            device(name + "nb", out, bottom, "vss", "n", wn, reason)]


def driver(prefix, out, select, enable):
    # enable sits next to the output: it arrives last
    return (nand2(prefix + "g", prefix + "_n", enable, select, 1.0, 1.26, "stack of two into the driver")
            + inverter(prefix + "d", out, prefix + "_n", 1.0, 4.0, "36 fF wordline in 0.3 ns at sf_cold")
            + [device(prefix + "h", out, "hold", "vss", "n", 0.84, "held low while the periphery is off or powering up")])


def netlist():
    ports = (["ra3", "ra2", "ra1", "ra0", "rden", "wren"]
             + [f"rwl{r}" for r in reversed(range(ROWS))]
             + [f"wwl{r}" for r in reversed(range(ROWS))]
             + ["rrwl", "hold", "vdd", "vss"])
    lines = [f".subckt sacram_rowdec {' '.join(ports)}", ""]

    lines.append("* ADDRESS COMPLEMENTS")
    for bit in range(4):
        lines += inverter(f"ia{bit}", f"ran{bit}", f"ra{bit}", 0.42, 1.26, "drives two predecoder inputs")
    lines.append("")

    lines.append("* PREDECODERS")
    for group, (high, low) in enumerate([(1, 0), (3, 2)]):
        for value in range(4):
            top = f"ra{high}" if value & 2 else f"ran{high}"
            bottom = f"ra{low}" if value & 1 else f"ran{low}"
            lines += nand2(f"pd{group}{value}", f"p{group}n{value}", top, bottom, 0.84, 1.26,
                           "four decoder inputs and the line")
    lines.append("")

    lines.append("* ROW DECODERS")
    for row in range(ROWS):
        lines += nor2(f"dec{row}", f"sel{row}", f"p1n{row // 4}", f"p0n{row % 4}", 0.42, 1.26,
                      "settles while precharge turns off")
    lines.append("")

    lines.append("* READ WORDLINE DRIVERS")
    for row in range(ROWS):
        lines += driver(f"r{row}", f"rwl{row}", f"sel{row}", "rden")
    lines.append("")

    lines.append("* WRITE WORDLINE DRIVERS")
    for row in range(ROWS):
        lines += driver(f"w{row}", f"wwl{row}", f"sel{row}", "wren")
    lines.append("")

    lines.append("* REPLICA WORDLINE DRIVER")
    lines.append("* Same gate and driver as a read row, with the select input tied high, so rrwl tracks rwl.")
    lines += driver("rr", "rrwl", "vdd", "rden")
    lines += ["", ".ends", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = pathlib.Path(__file__).with_suffix(".spice")
    target.write_text(netlist())
