import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "spice" / "sacram_rowdec.py"
NETLIST = ROOT / "spice" / "sacram_rowdec.spice"


def load_script():
    spec = importlib.util.spec_from_file_location("sacram_rowdec", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_matches_script():
    assert NETLIST.read_text() == load_script().netlist()


def test_ports_in_fixed_order():
    first = load_script().netlist().splitlines()[0].split()
    rows = list(reversed(range(16)))
    expected = (["ra3", "ra2", "ra1", "ra0", "rden", "wren"] + [f"rwl{r}" for r in rows]
                + [f"wwl{r}" for r in rows] + ["rrwl", "hold", "vdd", "vss"])
    assert first[:2] == [".subckt", "sacram_rowdec"]
    assert first[2:] == expected


def test_every_device_has_junctions_and_legal_size():
    devices = [line for line in load_script().netlist().splitlines() if line.startswith("x")]
    # 302 logic devices and a hold clamp on each of the 33 wordlines
    assert len(devices) == 335
    for line in devices:
        for key in ("ad=", "as=", "pd=", "ps="):
            assert key in line, line
        width = float(re.search(r" w=([0-9.]+)", line).group(1))
        length = float(re.search(r" l=([0-9.]+)", line).group(1))
        assert width >= 0.42, line
        if "pfet_01v8_lvt" in line:
            assert length >= 0.35, line


def test_decoder_selects_one_row_per_address():
    text = load_script().netlist()
    for row in range(16):
        top = re.search(rf"^xdec{row}pa \S+ (\S+) ", text, re.M).group(1)
        bottom = re.search(rf"^xdec{row}pb \S+ (\S+) ", text, re.M).group(1)
        assert top == f"p1n{row // 4}"
        assert bottom == f"p0n{row % 4}"


def test_stacked_junction_is_smaller():
    module = load_script()
    assert module.diffusion(1.0, True) == ("0.29", "2.58")
    assert module.diffusion(1.0, False) == ("0.15", "2.3")


def test_unknown_device_kind_fails():
    with pytest.raises(ValueError):
        load_script().device("bad", "d", "g", "s", "q", 0.42, "none")


def test_every_wordline_has_a_hold_clamp():
    text = load_script().netlist()
    lines = ["rrwl"] + [f"{kind}wl{row}" for kind in ("r", "w") for row in range(16)]
    for line in lines:
        clamp = re.search(rf"^x\S+h {line} hold vss vss sky130_fd_pr__nfet_01v8 ", text, re.M)
        assert clamp, line
