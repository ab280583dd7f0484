import os
import re
import tomllib

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_model_bench_lists_every_kit_cell_of_the_sequencer():
    # The model bench hands signoff its cells by name, so a new synthesis result must be listed too
    with open(os.path.join(ROOT, "signoff", "sacram.toml"), "rb") as handle:
        config = tomllib.load(handle)
    model = next(bench for bench in config["bench"] if bench["name"] == "model")
    with open(os.path.join(ROOT, "build", "sacram_seq.spice")) as handle:
        used = set(re.findall(r"\bsky130_fd_sc_hd__\w+", handle.read()))
    assert used
    assert used <= set(model["cell"])
