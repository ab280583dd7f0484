import os

ROOT = os.path.dirname(os.path.dirname(__file__))

# ngspice takes a port past the 99th that is named like a deck parameter for that parameter
DECK_PARAMETERS = {"vdd", "vret"}


def subckt_ports(path, name):
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise AssertionError(f"no subcircuit {name} in {path}")


def test_core_supplies_within_the_first_99_ports():
    ports = subckt_ports(os.path.join(ROOT, "spice", "sacram_core.spice"), "sacram_core")
    assert len(ports) > 99
    for name in DECK_PARAMETERS & set(ports):
        assert ports.index(name) < 99


def test_core_instance_matches_its_ports():
    # The column periphery inside the core runs from the switched supply
    wired = {"vdd": "vddp"}
    ports = [wired.get(port, port) for port in subckt_ports(os.path.join(ROOT, "spice", "sacram_core.spice"), "sacram_core")]
    with open(os.path.join(ROOT, "spice", "sacram.spice")) as handle:
        text = handle.read().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith("xcore "))
    assert line.split()[1:-1] == ports
