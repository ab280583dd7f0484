import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent


def tile_ports():
    for line in (ROOT / "spice/sacram_tile.spice").read_text().splitlines():
        if line.startswith(".subckt sacram_tile"):
            return line.split()[2:]
    raise AssertionError("no .subckt sacram_tile line")


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    target = tmp_path_factory.mktemp("layout") / "sacram_tile.gds"
    subprocess.run([sys.executable, "layout/sacram_tile.py", str(target)], cwd=ROOT, check=True)
    layout = db.Layout()
    layout.read(str(target))
    return layout


def test_cell_pitch(tile):
    cell = tile.cell("sacram_cell")
    instances = sorted((i.trans.disp.x, i.trans.disp.y) for i in tile.cell("sacram_tile").each_inst())
    assert len(instances) == 8
    assert {x for x, _ in instances} == {0, 6400}
    assert {y for _, y in instances} == {0, 6500, 13000, 19500}
    assert cell.dbbox().width() <= 6.4 + 1e-6


def test_outline_is_two_columns_wide(tile):
    top = tile.cell("sacram_tile")
    outlines = [shape.box for shape in top.shapes(tile.layer(235, 4)).each()]
    assert len(outlines) == 1
    assert (outlines[0].left, outlines[0].right) == (0, 12800)
    assert outlines[0].bottom < -20000


def test_periphery_inside_column_0(tile):
    top = tile.cell("sacram_tile")
    drawn = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (93, 44), (94, 20), (125, 44), (95, 20)]
    below_array = 0
    for number, datatype in drawn:
        for shape in top.shapes(tile.layer(number, datatype)).each():
            box = shape.bbox()
            if box.top <= 0:
                below_array += 1
                assert 0 <= box.left and box.right <= 6400, (number, datatype, box)
    assert below_array > 100


def test_every_port_labelled_on_metal(tile):
    top = tile.cell("sacram_tile")
    labels = set()
    for number in (67, 68, 69):
        for shape in top.shapes(tile.layer(number, 5)).each():
            labels.add(shape.text.string)
    assert set(tile_ports()) <= labels


def test_plot_refuses_missing_gds(tmp_path):
    result = subprocess.run([sys.executable, "scripts/plot_tile.py", str(tmp_path / "none.gds"), str(tmp_path / "tile.png")],
                            cwd=ROOT, capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "tile.png").exists()
