import math
import os
import subprocess
import sys

import pytest
from drawn_cases import draw

from layout import wide_metal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def line_with_neighbour(width, space, run, layer="Metal1.drawing", length=None):
    """A line of the given width along x, and a 0.2 um line above it at the given space over the given run."""
    length = length or run + 2
    return [(layer, (0, 0, length, width)), (layer, (1, width + space, 1 + run, width + space + 0.2))]


def margin(tmp_path, shapes):
    value, worst, _ = wide_metal.measure(draw(tmp_path / "bank.gds", shapes))
    return value, worst


# a 0.5 um line with lines at 0.21 and 0.30 um, and apart from it a 0.16 um line
# 0.2 um beside a 0.25 um line, which is not wide
UNEQUAL = [
    ("Metal1.drawing", (0, 0, 5, 0.5)),
    ("Metal1.drawing", (0.5, 0.71, 4.5, 0.87)),
    ("Metal1.drawing", (0.5, -0.46, 4.5, -0.30)),
    ("Metal1.drawing", (10, 0, 15, 0.25)),
    ("Metal1.drawing", (10, 0.45, 15, 0.61)),
]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_spaces_in_either_order(tmp_path, capsys, order):
    gds = draw(tmp_path / "bank.gds", UNEQUAL[::order])
    assert wide_metal.main(["wide_metal.py", gds, "bank"]) == 1
    out = capsys.readouterr().out
    assert "Metal1 M1.e, 0.210 um against 0.22 um over a 4.000 um run at (2.500, 0.605) um" in out
    assert out.strip().splitlines()[-1] == "wide_metal_margin = -0.010"


def test_wider_space_passes_with_its_margin(tmp_path):
    value, worst = margin(tmp_path, UNEQUAL[:1] + UNEQUAL[2:])
    assert value == pytest.approx(0.08, abs=1e-9)
    assert worst["space"] == pytest.approx(0.30, abs=1e-9)


def test_line_that_is_not_wide_is_not_judged(tmp_path, capsys):
    gds = draw(tmp_path / "bank.gds", UNEQUAL[3:])
    assert wide_metal.main(["wide_metal.py", gds]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == f"wide_metal_margin = {math.inf}"


@pytest.mark.parametrize("width, judged", [(0.30, False), (0.31, True)])
def test_metal1_width_threshold(tmp_path, width, judged):
    value, _ = margin(tmp_path, line_with_neighbour(width, 0.21, 2.0))
    assert (value == pytest.approx(-0.01, abs=1e-9)) if judged else value is None


@pytest.mark.parametrize("width, judged", [(0.39, False), (0.40, True)])
def test_metal2_width_threshold(tmp_path, width, judged):
    value, worst = margin(tmp_path, line_with_neighbour(width, 0.23, 2.0, "Metal2.drawing"))
    if judged:
        assert value == pytest.approx(-0.01, abs=1e-9)
        assert (worst["layer"], worst["rule"]) == ("Metal2", "M2.e")
    else:
        assert value is None


@pytest.mark.parametrize("run, judged", [(0.99, False), (1.00, False), (1.01, True)])
def test_run_threshold(tmp_path, run, judged):
    value, _ = margin(tmp_path, line_with_neighbour(0.5, 0.21, run))
    assert (value == pytest.approx(-0.01, abs=1e-9)) if judged else value is None


@pytest.mark.parametrize("run, rule, expected", [(10.5, "M3.f", -0.1), (9.9, "M3.e", 0.26)])
def test_wide_and_long_needs_0_6(tmp_path, run, rule, expected):
    value, worst = margin(tmp_path, line_with_neighbour(10.5, 0.5, run, "Metal3.drawing", length=12))
    assert value == pytest.approx(expected, abs=1e-9)
    assert worst["rule"] == rule


def test_topmetal2(tmp_path):
    value, worst = margin(tmp_path, line_with_neighbour(6.0, 4.5, 51.0, "TopMetal2.drawing"))
    assert value == pytest.approx(-0.5, abs=1e-9)
    assert worst["rule"] == "TM2.bR"


def test_notch_beside_wide_part(tmp_path):
    # a narrow arm folded back along a wide line, 0.21 um from it
    shapes = [("Metal1.drawing", (0, 0, 5, 0.5)), ("Metal1.drawing", (4.84, 0.5, 5, 0.87)),
              ("Metal1.drawing", (1, 0.71, 5, 0.87))]
    value, worst = margin(tmp_path, shapes)
    assert value == pytest.approx(-0.01, abs=1e-9)


def test_no_metal_fails(tmp_path, capsys):
    gds = draw(tmp_path / "bank.gds", [("Activ.drawing", (0, 0, 1, 1)), ("TopMetal1.drawing", (0, 0, 5, 5))])
    assert wide_metal.main(["wide_metal.py", gds]) == 2
    assert "no metal" in capsys.readouterr().err


def test_missing_file_and_cell_fail(tmp_path, capsys):
    assert wide_metal.main(["wide_metal.py", str(tmp_path / "absent.gds")]) == 2
    assert "no such layout file" in capsys.readouterr().err
    gds = draw(tmp_path / "bank.gds", UNEQUAL)
    assert wide_metal.main(["wide_metal.py", gds, "absent"]) == 2
    assert "no cell absent" in capsys.readouterr().err


def test_command_line(tmp_path):
    gds = draw(tmp_path / "bank.gds", UNEQUAL)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "wide_metal.py"), gds],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.strip().splitlines()[-1] == "wide_metal_margin = -0.010"
