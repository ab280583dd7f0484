import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import plots  # noqa: E402


def sample(folder, text):
    folder.mkdir()
    (folder / "run.log").write_text(text)
    return str(folder)


def test_write_margins_reads_each_sample(tmp_path):
    folders = [sample(tmp_path / "fs_hot_vdd_1.0_sample_1", "write0_mv = 220.8\nmargin_mv = 220.777\n"),
               sample(tmp_path / "fs_hot_vdd_1.0_sample_2", "margin_mv = 188.5\n")]
    assert plots.write_margins(folders) == [220.777, 188.5]


def test_sample_without_margin_fails(tmp_path):
    folders = [sample(tmp_path / "fs_hot_vdd_1.0_sample_1", "write0_mv = 220.8\n")]
    with pytest.raises(ValueError):
        plots.write_margins(folders)
    with pytest.raises(ValueError):
        plots.write_margins([])
