import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "tiq_bank.py"
TABLE = ROOT / "spice" / "tiq_bank.py"
METALS = (8, 10)


def table():
    spec = importlib.util.spec_from_file_location("bank_table", TABLE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw(gds, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), *options], capture_output=True, text=True)


@pytest.fixture(scope="module")
def bank(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "tiq_bank.gds"
    run = draw(gds)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def test_every_port_and_q_label_lies_on_metal_in_the_top_cell(bank):
    top = bank.top_cell()
    wanted = {"VIN", "VQ", "VSS"} | {f"T{k}" for k in range(1, 16)} | {f"q{k}" for k in range(1, 16)}
    on_metal = set()
    for index in bank.layer_indexes():
        layer = bank.get_info(index).layer
        if layer not in METALS:
            continue
        metal = db.Region(top.begin_shapes_rec(bank.layer(layer, 0)))
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            if not metal.interacting(spot).is_empty():
                on_metal.add(text.string)
    assert wanted <= on_metal


def test_each_level_is_drawn_with_the_sizes_of_the_table(bank):
    gates = {}
    for instance in bank.top_cell().each_inst():
        name = instance.property(1)
        if name:
            cell = instance.cell
            channel = db.Region(cell.begin_shapes_rec(bank.layer(1, 0))) & db.Region(cell.begin_shapes_rec(bank.layer(5, 0)))
            gates[name] = sorted((box.width() * bank.dbu, box.height() * bank.dbu) for box in (polygon.bbox() for polygon in channel.each()))

    for k in range(1, 16):
        for name, *_, width, length, fingers in table().devices(k):
            assert len(gates[name]) == fingers, name
            for drawn_length, drawn_width in gates[name]:
                assert drawn_length == pytest.approx(length, abs=1e-4), name
                assert drawn_width == pytest.approx(width, abs=1e-4), name


def test_a_size_off_the_grid_stops_the_drawing(tmp_path):
    copy = tmp_path / "tiq_bank.py"
    copy.write_text(TABLE.read_text() + "\nQUANTIZERS[8] = ((5.347, QUANTIZERS[8][0][1], 1), QUANTIZERS[8][1])\n")
    gds = tmp_path / "tiq_bank.gds"
    run = draw(gds, "--table", str(copy))
    assert run.returncode != 0
    assert "xqn8" in run.stderr and "5 nm grid" in run.stderr
    assert not gds.exists()
