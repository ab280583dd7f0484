"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit."""

import argparse
import json
import re
import sys
import tomllib

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


def read_subckt_pins(path):
    """Return {cell: [pins]} from the .subckt lines of a SPICE library."""
    pins = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def read_subckt_devices(path):
    """Return {cell: number of device lines} from a SPICE library."""
    devices = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) >= 2:
                current = words[1]
                devices[current] = 0
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith((".", "+")):
                devices[current] += 1
    return devices


def def_components(text):
    """Return {instance: master} from the COMPONENTS section of a DEF file."""
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError("the DEF holds no COMPONENTS section")
    found = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", match.group(2), re.MULTILINE)
    if len(found) != int(match.group(1)):
        raise NetlistError(f"the DEF announces {match.group(1)} components and lists {len(found)}")
    return {name.replace("\\", ""): master for name, master in found}


def add_physical_cells(module, components, library_pins, devices):
    """Add the DEF's physical-only cells that hold devices; return (kept, dropped)."""
    cells = module["cells"]
    missing = sorted(set(cells) - set(components))
    if missing:
        raise NetlistError(f"{len(missing)} cells of the netlist are not in the DEF, first {missing[0]}")
    kept = dropped = 0
    for name, master in sorted(components.items()):
        if name in cells:
            if cells[name]["type"] != master:
                raise NetlistError(f"cell {name} is {cells[name]['type']} in the netlist and {master} in the DEF")
            continue
        if master not in library_pins:
            raise NetlistError(f"component {name} of type {master} has no SPICE model")
        if any(pin not in POWER_PINS for pin in library_pins[master]):
            raise NetlistError(f"component {name} ({master}) has signal pins but is not in the netlist")
        # Tap and fill cells have empty bodies in the kit, while a decap is a pair of transistors.
        if devices.get(master, 0) == 0:
            dropped += 1
            continue
        cells[name] = {"type": master, "connections": {}, "port_directions": {}}
        kept += 1
    return kept, dropped


def spef_wire_caps(text):
    """Return {net: total wire capacitance in pF} from the D_NET lines of a SPEF file."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not unit:
        raise NetlistError("the SPEF has no *C_UNIT line")
    scale = {"PF": 1.0, "FF": 1e-3}.get(unit.group(2).upper())
    if scale is None:
        raise NetlistError(f"the SPEF's capacitance unit {unit.group(2)} is not PF or FF")
    scale *= float(unit.group(1))
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text.split("*PORTS")[0], re.MULTILINE))
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        name = names.get(key[1:]) if key.startswith("*") else key
        if name is None:
            raise NetlistError(f"the SPEF's net {key} is not in its name map")
        try:
            caps[name.replace("\\", "")] = float(value) * scale
        except ValueError as error:
            raise NetlistError(f"the SPEF's net {name} has the capacitance {value}") from error
    if not caps:
        raise NetlistError("the SPEF holds no D_NET")
    return caps


def extracted_cells(config_path):
    """Names of the [[cell]] entries of a signoff configuration that are simulated as extracted."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    return {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") in ("c", "rc")}


def unlisted_cells(text, listed):
    """Kit cells instantiated in a SPICE netlist that are not among `listed`."""
    used = set(re.findall(r"^x\S*\s.*\s(sky130_fd_sc_\w+)\s*$", text, re.MULTILINE))
    return sorted(used - set(listed))


def port_net_names(ports):
    """Name each port bit, buses as name1 name0 with no brackets."""
    names = {}
    order = []
    for name, port in ports.items():
        bits = port["bits"]
        for index in reversed(range(len(bits))):
            net = name if len(bits) == 1 else f"{name}{index}"
            bit = bits[index]
            if isinstance(bit, str):
                raise NetlistError(f"port {net} is tied to the constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {net} share one net")
            names[bit] = net
            order.append(net)
    return names, order


def pin_direction(modules, kind, pin):
    """Direction of a cell pin from the blackbox module that Yosys wrote beside the design."""
    port = modules.get(kind, {}).get("ports", {}).get(pin)
    return port["direction"] if port else None


def to_spice(netlist, library_pins, top=None, port_order=None, wire_caps=None):
    modules = netlist.get("modules")
    if not modules:
        raise NetlistError("the JSON holds no module")
    if top is None:
        if len(modules) != 1:
            raise NetlistError("several modules: name the top one")
        top = next(iter(modules))
    module = modules[top]

    names, order = port_net_names(module["ports"])
    if port_order is not None:
        if sorted(port_order) != sorted(order):
            raise NetlistError(f"the ports are {' '.join(order)}, not {' '.join(port_order)}")
        order = list(port_order)
    inputs = {bit for port in module["ports"].values() if port["direction"] == "input"
              for bit in port["bits"]}

    # INTERNAL NET NAMES
    for name, net in sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
                if not clean or clean[0].isdigit():
                    clean = f"w{clean}"
                suffix = f"_{index}" if len(net["bits"]) > 1 else ""
                names[bit] = f"n{bit}" if net.get("hide_name") else f"{clean}{suffix}"
    used = set()
    for bit, net in list(names.items()):
        if net.lower() in used and bit not in inputs:
            raise NetlistError(f"net name {net} is used twice")
        used.add(net.lower())

    # CELLS
    lines = []
    driven = set(inputs)
    loads = []
    for count, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in library_pins:
            raise NetlistError(f"cell {name} of type {kind} has no SPICE model")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        nodes = []
        for pin in library_pins[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            bits = connections.get(pin)
            if bits is None and pin_direction(modules, kind, pin) == "output":
                # A clock-tree load cell leaves its output open, so it gets a node of its own.
                nodes.append(f"open{count}_{pin.lower()}")
                continue
            if bits is None or len(bits) != 1:
                raise NetlistError(f"cell {name} ({kind}) pin {pin} is not connected")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"cell {name} ({kind}) pin {pin} is tied to the constant {bit}")
            nodes.append(names.setdefault(bit, f"n{bit}"))
            if directions.get(pin) == "output":
                driven.add(bit)
            else:
                loads.append((name, pin, bit))
        extra = set(connections) - set(library_pins[kind])
        if extra:
            raise NetlistError(f"cell {name} ({kind}) has pins {sorted(extra)} that the SPICE model lacks")
        lines.append(f"x{count} {' '.join(nodes)} {kind}")

    # CHECK DRIVERS
    for name, pin, bit in loads:
        if bit not in driven:
            raise NetlistError(f"cell {name} pin {pin} has no driver")
    for name, port in module["ports"].items():
        if port["direction"] == "output":
            for bit in port["bits"]:
                if bit not in driven:
                    raise NetlistError(f"output {name} has no driver")

    # WIRE LOADS
    # Each routed net's extracted wire capacitance, lumped to vss
    if wire_caps is not None:
        verilog_names = {}
        for name, net in [*module["ports"].items(), *module.get("netnames", {}).items()]:
            for index, bit in enumerate(net["bits"]):
                if isinstance(bit, int):
                    verilog_names[name if len(net["bits"]) == 1 else f"{name}[{index}]"] = bit
        # A cell output that nothing reads is not routed, so only nets with a load need a wire.
        port_bits = {bit for port in module["ports"].values() for bit in port["bits"]}
        used_bits = {bit for _, _, bit in loads} | port_bits
        strays = sorted(net for net in wire_caps if net not in verilog_names)
        if strays:
            raise NetlistError(f"the SPEF's net {strays[0]} is not in the netlist")
        wired = {verilog_names[net] for net in wire_caps}
        unloaded = sorted(names[bit] for bit in used_bits if bit in names and bit not in wired)
        if unloaded:
            raise NetlistError(f"{len(unloaded)} nets have no wire in the SPEF, first {unloaded[0]}")
        for count, (net, picofarads) in enumerate(sorted(wire_caps.items()), start=1):
            lines.append(f"cw{count} {names[verilog_names[net]]} vss {picofarads * 1e3:.4g}f")

    header = f".subckt {top} {' '.join(order)} vdd vss"
    return "\n".join([header] + lines + [".ends", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_netlist")
    parser.add_argument("spice_library")
    parser.add_argument("output")
    parser.add_argument("--top")
    parser.add_argument("--ports", help="subcircuit pin order, buses as name1 name0")
    parser.add_argument("--def", dest="def_file", help="placed DEF whose physical-only cells are added")
    parser.add_argument("--spef", help="routed SPEF whose net capacitances are added as wire loads")
    parser.add_argument("--extracted-in", help="signoff configuration that must list every kit cell used "
                                               "as extracted")
    args = parser.parse_args(argv)
    try:
        with open(args.json_netlist) as handle:
            netlist = json.load(handle)
        library_pins = read_subckt_pins(args.spice_library)
        if args.def_file:
            if not args.top:
                raise NetlistError("--def needs --top")
            with open(args.def_file) as handle:
                components = def_components(handle.read())
            kept, dropped = add_physical_cells(netlist["modules"][args.top], components, library_pins,
                                               read_subckt_devices(args.spice_library))
            print(f"physical cells: {kept} kept, {dropped} without devices dropped")
        wire_caps = None
        if args.spef:
            with open(args.spef) as handle:
                wire_caps = spef_wire_caps(handle.read())
        text = to_spice(netlist, library_pins, args.top, args.ports.split() if args.ports else None,
                        wire_caps)
        if args.extracted_in:
            missing = unlisted_cells(text, extracted_cells(args.extracted_in))
            if missing:
                raise NetlistError(f"{len(missing)} kit cells are not listed with parasitics in "
                                   f"{args.extracted_in}: {' '.join(missing)}")
    except (NetlistError, OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
