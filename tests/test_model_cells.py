import os
import re
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SEQUENCER = os.path.join(ROOT, "build", "sacram_seq.spice")


def test_model_bench_lists_every_kit_cell_of_the_sequencer():
    # The model bench hands signoff its cells by name, so every cell of the routed netlist must be listed
    if not os.path.isfile(SEQUENCER):
        pytest.fail(f"{SEQUENCER} is missing: run make all first, which routes the sequencer")
    with open(os.path.join(ROOT, "signoff", "sacram.toml"), "rb") as handle:
        config = tomllib.load(handle)
    model = next(bench for bench in config["bench"] if bench["name"] == "model")
    with open(SEQUENCER) as handle:
        used = set(re.findall(r"\bsky130_fd_sc_hd__\w+", handle.read()))
    assert used, f"{SEQUENCER} holds no kit cell"
    missing = sorted(used - set(model["cell"]))
    assert not missing, f"the model bench does not list {', '.join(missing)}"
