"""Clocked stimulus for the whole-macro benches: PWL sources and the reads to check."""

from dataclasses import dataclass, field
import json

WORDS = 64
ROWS = 16
BITS = 4
EDGE_NS = 0.15        # input and clock edges
SLOW_EDGE_NS = 1.0    # edges of the long functional runs
SOURCE_OHMS = 1000    # source impedance of every driven pin

PINS = ["clk", "cen", "wen", "a5", "a4", "a3", "a2", "a1", "a0",
        "d3", "d2", "d1", "d0", "pd", "settle1", "settle0", "rst_n"]


@dataclass
class Cycle:
    """Inputs sampled at one rising clock edge."""
    cen: int = 1
    wen: int = 1
    address: int = 0
    data: int = 0
    pd: int = 0
    rst_n: int = 1
    period_ns: float = 40.0
    change_ns: float = None  # inputs move this long before the edge (default: half a period)
    check: bool = False     # the read in this cycle is checked against `expect`
    clock: bool = True      # False: no rising edge, the clock stays low through this cycle
    expect: int = 0
    tag: str = ""


@dataclass
class Sequence:
    name: str
    settle: int = 0
    cycles: list = field(default_factory=list)
    extra: dict = field(default_factory=dict)   # more expectations for the bench's own checker
    ic: list = field(default_factory=list)      # initial conditions, as netlist lines
    step_ns: float = 0.5                         # print step
    max_step_ns: float = 2.0                     # time step limit
    edge_ns: float = EDGE_NS                     # rise and fall of the clock and the inputs

    def add(self, count=1, **inputs):
        for _ in range(count):
            self.cycles.append(Cycle(**inputs))

    def write(self, address, data, **inputs):
        self.add(cen=0, wen=0, address=address, data=data, **inputs)

    def read(self, address, expect=None, **inputs):
        self.add(cen=0, wen=1, address=address, check=expect is not None,
                 expect=expect if expect is not None else 0, **inputs)

    def idle(self, count=1, **inputs):
        self.add(count, cen=1, wen=1, **inputs)

    def edges(self):
        """Time of every rising edge, the first one period after zero."""
        times = []
        now = 0.0
        for cycle in self.cycles:
            now += cycle.period_ns
            times.append(now)
        return times

    def stop_ns(self):
        return sum(cycle.period_ns for cycle in self.cycles) + self.cycles[-1].period_ns

    def levels(self, pin, cycle):
        if pin == "cen":
            return cycle.cen
        if pin == "wen":
            return cycle.wen
        if pin[0] == "a" and pin[1:].isdigit():
            return (cycle.address >> int(pin[1:])) & 1
        if pin[0] == "d" and pin[1:].isdigit():
            return (cycle.data >> int(pin[1:])) & 1
        if pin == "pd":
            return cycle.pd
        if pin == "rst_n":
            return cycle.rst_n
        if pin == "settle1":
            return (self.settle >> 1) & 1
        if pin == "settle0":
            return self.settle & 1
        raise KeyError(pin)

    def waveform(self, pin):
        """Corner points (ns, level) of one pin; inputs move at the falling edge before their rising edge."""
        points = [(0.0, 0)]
        edges = self.edges()
        if pin == "clk":
            # High for half of the time to the next edge, so that the period may change between cycles.
            # Before a stopped cycle there is no next edge, and the pulse keeps half of its own period.
            for index, (edge, cycle) in enumerate(zip(edges, self.cycles)):
                if not cycle.clock:
                    continue
                following = self.cycles[index + 1] if index + 1 < len(self.cycles) else None
                gap = edges[index + 1] - edge if following is not None and following.clock else cycle.period_ns
                points += [(edge, 0), (edge + self.edge_ns, 1), (edge + gap / 2, 1),
                           (edge + gap / 2 + self.edge_ns, 0)]
            return points
        level = self.levels(pin, self.cycles[0])
        points = [(0.0, level)]
        for edge, cycle in zip(edges, self.cycles):
            new = self.levels(pin, cycle)
            if new != level:
                ahead = cycle.period_ns / 2 if cycle.change_ns is None else cycle.change_ns
                change = edge - ahead
                points += [(change, level), (change + self.edge_ns, new)]
                level = new
        return points

    def reads(self):
        """Checked reads: the value must stand on q just before the next rising edge."""
        result = []
        edges = self.edges()
        for index, (edge, cycle) in enumerate(zip(edges, self.cycles)):
            if cycle.check:
                result.append({
                    "edge_ns": round(edge, 4),
                    "strobe_ns": round(edge + cycle.period_ns - 1.0, 4),
                    "address": cycle.address,
                    "expect": cycle.expect,
                    "tag": cycle.tag,
                })
        return result

    def spice(self, generator):
        lines = [f"* Generated by {generator}; edit the generator, not this file.",
                 f"* {self.name}: {len(self.cycles)} cycles, {self.stop_ns():.1f} ns"]
        for pin in PINS:
            pairs = " ".join(f"{t:.4f}n {'{vdd}' if v else '0'}" for t, v in self.waveform(pin))
            lines.append(f"v{pin} {pin}_source 0 pwl({pairs})")
            lines.append(f"r{pin} {pin}_source {pin} {SOURCE_OHMS}")
        lines += self.ic
        lines.append(f".tran {self.step_ns}n {self.stop_ns():.1f}n 0 {self.max_step_ns}n")
        return "\n".join(lines) + "\n"

    def expectations(self):
        data = {"name": self.name, "bits": BITS, "reads": self.reads()}
        data.update(self.extra)
        return json.dumps(data, indent=1) + "\n"


# SEQUENCES

# Six cycles (240 ns) cover the slowest wake-up (172 ns at ss_cold)
SHORT_WAKE = 6


def wake(sequence, period_ns=40.0, cycles=10, reset_period_ns=None):
    """Reset into retention, release pd and wait until ready must be up."""
    sequence.idle(2, rst_n=0, pd=1, period_ns=reset_period_ns or period_ns)
    sequence.idle(cycles, period_ns=period_ns)


def checkerboard(row, select):
    """Value of a word when the physical cells hold (row + column) mod 2."""
    return 0b1111 if (row + select) % 2 else 0b0000


def pattern():
    # Every breakpoint restarts the step at a tenth of the edge, and the idle half of a cycle needs
    # no step limit, so these long runs take 1 ns edges and a 10 ns limit (README, Cost)
    sequence = Sequence("pattern", edge_ns=SLOW_EDGE_NS, max_step_ns=10.0)
    # Sixteen cycles: at 0.9 V, ss_cold the routed sequencer raised ready too late for the first six
    # writes after ten
    wake(sequence, cycles=16)
    for address in range(WORDS):
        sequence.write(address, checkerboard(address >> 2, address & 3))
    for address in range(WORDS):
        sequence.read(address, checkerboard(address >> 2, address & 3), tag="checkerboard")
    inverse_rows = (0, ROWS - 1)
    for row in inverse_rows:
        for select in range(4):
            sequence.write(row * 4 + select, checkerboard(row, select) ^ 0b1111)
    for row in inverse_rows:
        for select in range(4):
            sequence.read(row * 4 + select, checkerboard(row, select) ^ 0b1111, tag="inverse")
    return sequence


ACCESS_WORDS = {0: 0b0101, 4: 0b1010, 8: 0b0011, 12: 0b1100}
ACCESS_ORDER = [0, 4, 8, 12, 0]


def access():
    # A fine time step, so the q edges that set the access time are resolved and not interpolated.
    # The words are preloaded, since every cycle at this step costs as much as a read and the
    # writes carry no figure.
    sequence = Sequence("access", step_ns=0.1, max_step_ns=0.2)
    preload(sequence, ACCESS_WORDS)

    # The run starts from the operating point in reset, so the reset cycles need not be long
    wake(sequence, cycles=SHORT_WAKE, reset_period_ns=10.0)
    for address in ACCESS_ORDER:
        sequence.read(address, ACCESS_WORDS[address], tag="access")
    return sequence


def address_data(address):
    """Four bits, the first of them the parity, so that every one-bit address change alters the word."""
    def bit(index):
        return address >> index & 1
    parity = bin(address).count("1") & 1
    return parity << 3 | (bit(2) ^ bit(5)) << 2 | (bit(3) ^ bit(0)) << 1 | (bit(4) ^ bit(1) ^ bit(0))


def address_test():
    sequence = Sequence("address", edge_ns=SLOW_EDGE_NS, max_step_ns=10.0)
    wake(sequence, cycles=SHORT_WAKE)
    for address in range(WORDS):
        sequence.write(address, address_data(address))
    for address in range(WORDS):
        sequence.read(address, address_data(address), tag="address")
    return sequence


def supply():
    """Alternating writes and reads at 10 MHz over whole cycles."""
    sequence = Sequence("supply")
    wake(sequence, period_ns=100.0, cycles=8)
    for index in range(6):
        address = (index * 23 + 5) % WORDS
        data = (index * 5 + 3) % 16
        sequence.write(address, data, period_ns=100.0)
        sequence.read(address, data, period_ns=100.0, tag="supply")
    sequence.idle(period_ns=100.0)
    return sequence


WAKE_WORD = 0b0110
WAKE_ADDRESS = 9
WAKE_READS = 10
WAKE_RETENTION = 5        # cycles from the start to the edge before pd falls, two of them in reset
PENDING_ADDRESS = 45      # 0b101101: half an address released early names another word
PENDING_DATA = 0b0011
PENDING_ENTRY = 3         # cycles with pd high before the write is presented, while ready falls
PENDING_RETENTION = 4     # further cycles in retention with the write on the pins
PENDING_WRITES = 7
SETTLE_CYCLES = 126       # cycles with pd high in the long run, just over 5 us


def wake_reads(sequence):
    """pd falls 1 ns after the last edge so far, and a read of the wake word is presented at every edge."""
    first = len(sequence.cycles)
    sequence.read(WAKE_ADDRESS, None, change_ns=39.0)
    for _ in range(WAKE_READS - 1):
        sequence.read(WAKE_ADDRESS, None)
    edges = sequence.edges()
    return [{"edge_ns": round(edge, 4), "strobe_ns": round(edge + cycle.period_ns - 1.0, 4)}
            for edge, cycle in zip(edges[first:], sequence.cycles[first:])]


def wakeup():
    """Wake-up from the settled retention state with a read at every edge, then a second one with a write pending."""
    sequence = Sequence("wakeup")

    # The run starts in retention, so its operating point holds every floating node of the
    # periphery at the level it leaks to. The cells and the q latches keep their words by .ic.
    complement = WAKE_WORD ^ 0b1111
    words = {address: complement for address in range(WORDS)}
    words[WAKE_ADDRESS] = WAKE_WORD
    preload(sequence, words, true_node_only=True)
    for bit in range(BITS):
        value = (complement >> bit) & 1
        sequence.ic.append(f".ic v(xdut.xctrl.ql{bit})={{{value}*vdd}}")

    # The sequencer starts in reset, so its outputs are at RET. Given as initial conditions they
    # spare the operating point a gmin stepping that had not ended after 20 minutes at ss_cold.
    # ready is a pin of the macro, so its node is the bench's own.
    sequence.ic.append(".ic v(xdut.arr_on)=0 v(xdut.pre_en)=0 v(ready)=0 v(xdut.run)=0")
    sequence.idle(2, rst_n=0, pd=1)
    sequence.idle(WAKE_RETENTION - 2, pd=1)
    reads = wake_reads(sequence)
    sequence.extra["wake"] = {"address": WAKE_ADDRESS, "expect": WAKE_WORD, "reads": reads,
                              "held": complement, "held_from_ns": sequence.edges()[0], "accesses_ns": []}

    # Back into retention, and a write on the pins from the third edge on, once ready is low
    sequence.idle(PENDING_ENTRY, pd=1)
    for _ in range(PENDING_RETENTION):
        sequence.write(PENDING_ADDRESS, PENDING_DATA, pd=1)
    first = len(sequence.cycles)
    sequence.write(PENDING_ADDRESS, PENDING_DATA, change_ns=39.0)
    for _ in range(PENDING_WRITES - 1):
        sequence.write(PENDING_ADDRESS, PENDING_DATA)
    cells = {str(address): [[cell_node(address >> 2, 4 * bit + (address & 3), node) for node in ("q", "qb")]
                            for bit in range(BITS)] for address in range(WORDS)}
    sequence.extra["pending"] = {"address": PENDING_ADDRESS, "data": PENDING_DATA,
                                 "edges_ns": [round(edge, 4) for edge in sequence.edges()[first:]],
                                 "words": {str(address): word for address, word in words.items()},
                                 "cells": cells}
    save_floating(sequence)
    sequence.ic.append(".save " + " ".join(f"v({q}) v({qb})" for word in cells.values() for q, qb in word))
    return sequence


def wakeup_settle():
    """The landed wake-up with 5 us of retention, run outside CI for the levels that the periphery leaks to."""
    sequence = Sequence("wakeup_settle", edge_ns=SLOW_EDGE_NS, max_step_ns=10.0)
    wake(sequence, cycles=SHORT_WAKE)
    setup = len(sequence.cycles)
    sequence.write(WAKE_ADDRESS, WAKE_WORD)
    sequence.write(22, WAKE_WORD ^ 0b1111)
    sequence.read(22, WAKE_WORD ^ 0b1111, tag="before")
    accesses = sequence.edges()[setup:]
    sequence.idle(2)
    sequence.idle(SETTLE_CYCLES, pd=1)
    reads = wake_reads(sequence)
    held = sequence.reads()[-1]
    sequence.extra["wake"] = {"address": WAKE_ADDRESS, "expect": WAKE_WORD, "reads": reads,
                              "held": held["expect"], "held_from_ns": held["strobe_ns"],
                              "accesses_ns": [round(edge, 4) for edge in accesses]}
    save_floating(sequence)
    return sequence


def floating_nodes():
    """Nodes of the periphery that float in retention: read, write and replica bitlines, and vddp."""
    nodes = {"vddp": "xdut.vddp", "pre_n": "xdut.pre_n", "rbl_rep": "xdut.xcore.xreplica.rbl_rep"}
    for column in range(4 * BITS):
        for name in ("rbl", "rblb"):
            nodes[f"{name}{column}"] = f"xdut.xcore.{name}{column}"
        for name in ("wbl", "wblb"):
            nodes[f"{name}{column}"] = f"xdut.{name}{column}"
    return nodes


def save_floating(sequence):
    sequence.extra["floating"] = floating_nodes()
    sequence.ic.append(".save " + " ".join(f"v({node})" for node in floating_nodes().values()))


TILE_ROWS = 4
TILE_COLUMNS = 2


def cell_node(row, column, node):
    """Name of a cell's storage node (q or qb) in a deck whose macro instance is xdut.

    The drawn tile is flat in its extraction, so a node of one of its cells is a net of the tile
    named after the cell, and not a node inside a cell instance.
    """
    if node not in ("q", "qb"):
        raise ValueError(f"a cell has no storage node {node!r}")
    if row < TILE_ROWS and column < TILE_COLUMNS:
        return f"xdut.xcore.xtile.xcell_r{row}c{column}_{node}"
    return f"xdut.xcore.xcell_{row}_{column}.{node}"


def preload(sequence, words, true_node_only=False):
    """Sets the cells of these words by initial conditions, at the level that reset leaves on the array.

    A latch with one node held has a single operating point, so the true node alone is enough, and
    it halves the conditions that the operating point has to hold.
    """
    for address, data in words.items():
        row, select = address >> 2, address & 3
        for bit in range(BITS):
            value = (data >> bit) & 1
            q, qb = cell_node(row, 4 * bit + select, "q"), cell_node(row, 4 * bit + select, "qb")
            if true_node_only:
                sequence.ic.append(f".ic v({q})={{{value}*vret}}")
            else:
                sequence.ic.append(f".ic v({q})={{{value}*vret}} v({qb})={{{1 - value}*vret}}")


# A host leaves its bus wherever it last was, so retention is measured with the bus pins in each of these
BUS_PINS = ["cen", "wen", "a5", "a4", "a3", "a2", "a1", "a0", "d3", "d2", "d1", "d0"]
PIN_STATES = {
    "low": {pin: 0 for pin in BUS_PINS},
    "high": {pin: 1 for pin in BUS_PINS},
    "alternate": {pin: 1 - index % 2 for index, pin in enumerate(BUS_PINS)},
}
RETENTION_SETTLE = 42       # cycles from pd to the first window, while the supplies settle
RETENTION_WINDOW = 30       # whole cycles with the clock running
STATE_SETTLE = 4            # cycles from a change of the bus levels to the next window
STOPPED_NS = 1000.0         # one cycle without a clock edge
STOPPED_MARGIN_NS = 100.0   # from the last edge to the stopped window, and from it to the next edge


def bus_levels(levels):
    """Cycle inputs that put these levels (pin name to 0 or 1) on cen, wen, the address and the data."""
    inputs = {"cen": levels["cen"], "wen": levels["wen"], "address": 0, "data": 0}
    for pin, level in levels.items():
        if pin[0] == "a" and pin[1:].isdigit():
            inputs["address"] |= level << int(pin[1:])
        elif pin[0] == "d" and pin[1:].isdigit():
            inputs["data"] |= level << int(pin[1:])
    return inputs


def retention():
    """Checkerboard set in the cells at start, one wake-up, retention in each pin state with the clock
    running and stopped, a second wake-up."""
    sequence = Sequence("retention", step_ns=40.0)
    wake(sequence, cycles=SHORT_WAKE)
    sequence.idle(2)
    active = sequence.edges()[-1]

    # The bus keeps its idle levels until the macro is well inside retention, so no access is requested
    # at the edge that samples pd
    sequence.idle(RETENTION_SETTLE - STATE_SETTLE, pd=1)

    states = []
    for name, levels in PIN_STATES.items():
        inputs = bus_levels(levels)
        sequence.add(STATE_SETTLE, pd=1, **inputs)
        start = len(sequence.cycles)
        sequence.add(RETENTION_WINDOW, pd=1, **inputs)
        edges = sequence.edges()
        running = {"from_ns": edges[start], "to_ns": edges[-1] + sequence.cycles[-1].period_ns,
                   "cycles": RETENTION_WINDOW}

        # One more edge after the window, because the cycle before a stopped clock draws a little more
        sequence.add(pd=1, **inputs)
        last = sequence.edges()[-1]
        sequence.add(pd=1, clock=False, period_ns=STOPPED_NS, **inputs)
        sequence.add(pd=1, **inputs)
        stopped = {"from_ns": last + STOPPED_MARGIN_NS, "to_ns": sequence.edges()[-1] - STOPPED_MARGIN_NS}
        states.append({"name": name, "pins": levels, "windows": {"running": running, "stopped": stopped}})

    sequence.idle(2, pd=1)
    sequence.idle(2 * SHORT_WAKE)
    sequence.extra["states"] = states
    sequence.extra["ready_ns"] = [active, sequence.edges()[-1]]

    cells = []
    for row in range(ROWS):
        for column in range(ROWS):
            value = (row + column) % 2
            q, qb = cell_node(row, column, "q"), cell_node(row, column, "qb")
            sequence.ic.append(f".ic v({q})={{{value}*vret}} v({qb})={{{1 - value}*vret}}")
            cells.append({"q": q, "qb": qb, "expect": value})
    sequence.extra["cells"] = cells
    sequence.ic.append(".save v(xdut.vdda) " + " ".join(f"v({c['q']}) v({c['qb']})" for c in cells))
    return sequence


ENERGY_WORDS = (0, 21)    # row 0 column 0 and row 5 column 1
ENERGY_CYCLES = 8


def energy():
    """Windows of idle cycles, writes and reads at 25 MHz, each over whole cycles.

    Every measured write flips all four bits of its word and every measured read flips all four
    bits of q, so both are the costly case.
    """
    sequence = Sequence("energy", step_ns=0.1, max_step_ns=0.5)
    first, second = ENERGY_WORDS
    wake(sequence, cycles=6)
    sequence.write(first, 0b0000)
    sequence.write(second, 0b1111)
    windows = {}

    def window(name, start):
        times = sequence.edges()
        windows[name] = {"from_ns": times[start], "to_ns": times[-1] + sequence.cycles[-1].period_ns,
                         "cycles": len(times) - start}

    start = len(sequence.cycles)
    sequence.idle(ENERGY_CYCLES)
    window("idle", start)

    start = len(sequence.cycles)
    stored = {first: 0b0000, second: 0b1111}
    for index in range(ENERGY_CYCLES):
        address = ENERGY_WORDS[index % 2]
        stored[address] ^= 0b1111
        sequence.write(address, stored[address])
    window("write", start)

    # One read ahead of the window, so the first measured read flips q as well
    sequence.read(second, stored[second], tag="energy")
    start = len(sequence.cycles)
    for index in range(ENERGY_CYCLES):
        address = ENERGY_WORDS[index % 2]
        sequence.read(address, stored[address], tag="energy")
    window("read", start)
    sequence.idle()
    sequence.extra["windows"] = windows
    return sequence


CYCLE_PERIODS_NS = (30.0, 25.0, 23.0, 22.0, 19.0)


def back_to_back(period_ns):
    """Writes and reads at one period after a wake-up at 25 MHz.

    The accesses go write to write, write to read of the same word, read to read and read to write.
    """
    def build():
        sequence = Sequence(f"cycle_{period_ns:g}", step_ns=0.1, max_step_ns=0.5)
        wake(sequence, cycles=6)
        fast = {"period_ns": period_ns}
        first, second, third = 0, 21, 42
        sequence.write(first, 0b0101, **fast)
        sequence.write(second, 0b1010, **fast)
        sequence.read(first, 0b0101, tag="cycle", **fast)
        sequence.read(second, 0b1010, tag="cycle", **fast)
        sequence.write(first, 0b1010, **fast)
        sequence.read(first, 0b1010, tag="cycle", **fast)
        sequence.write(second, 0b0101, **fast)
        sequence.write(third, 0b0011, **fast)
        sequence.read(second, 0b0101, tag="cycle", **fast)
        sequence.read(third, 0b0011, tag="cycle", **fast)
        sequence.read(first, 0b1010, tag="cycle", **fast)
        sequence.idle(**fast)
        return sequence
    return build


SEQUENCES = {
    "pattern": pattern,
    "access": access,
    "address": address_test,
    "supply": supply,
    "wakeup": wakeup,
    "wakeup_settle": wakeup_settle,
    "retention": retention,
    "energy": energy,
}
for _period in CYCLE_PERIODS_NS:
    SEQUENCES[f"cycle_{_period:g}"] = back_to_back(_period)

