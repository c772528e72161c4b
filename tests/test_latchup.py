import os
import subprocess
import sys

import pytest
from drawn_cases import draw

from layout import latchup

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def nplus_and_tie(tie_x, tie_y=0.0):
    """A 2 x 1 um N+ area at the origin and a contacted 1 x 1 um tie with its lower left corner at (tie_x, tie_y)."""
    tie = (tie_x, tie_y, tie_x + 1, tie_y + 1)
    return {
        "Activ.drawing": [(0, 0, 2, 1), tie],
        "pSD.drawing": [(tie_x - 0.2, tie_y - 0.2, tie_x + 1.2, tie_y + 1.2)],
        "Cont.drawing": [(tie_x + 0.42, tie_y + 0.42, tie_x + 0.58, tie_y + 0.58)],
    }


@pytest.mark.parametrize("tie_x, code", [(19.0, 0), (21.0, 1)])
def test_tie_at_19_passes_and_at_21_fails(tmp_path, capsys, tie_x, code):
    gds = draw(tmp_path / "bank.gds", nplus_and_tie(tie_x))
    assert latchup.main(["latchup.py", gds, "bank"]) == code
    figure = float(capsys.readouterr().out.split("lu_b_distance =")[1])
    assert figure == pytest.approx(tie_x, abs=0.003)


def test_distance_is_euclidean(tmp_path, capsys):
    # from the N+ corner at the origin to the tie corner at (14, 13.5)
    gds = draw(tmp_path / "bank.gds", nplus_and_tie(14.0, 13.5))
    assert latchup.main(["latchup.py", gds]) == 0
    figure = float(capsys.readouterr().out.split("lu_b_distance =")[1])
    assert figure == pytest.approx((14.0 ** 2 + 13.5 ** 2) ** 0.5, abs=0.003)


def test_worst_of_two_areas_and_its_place(tmp_path):
    shapes = nplus_and_tie(5.0)
    shapes["Activ.drawing"].append((-30, 0, -28, 1))
    distance, place, _, violated = latchup.measure(draw(tmp_path / "bank.gds", shapes))
    assert distance == pytest.approx(35.0, abs=0.003)
    assert place[0] == pytest.approx(-30.0, abs=0.01)
    assert violated


def test_nplus_in_nwell_is_not_judged(tmp_path):
    shapes = nplus_and_tie(5.0)
    shapes["Activ.drawing"].append((40, 0, 42, 1))
    shapes["NWell.drawing"] = [(39, -1, 43, 2)]
    distance, _, _, violated = latchup.measure(draw(tmp_path / "bank.gds", shapes))
    assert distance == pytest.approx(5.0, abs=0.003)
    assert not violated


def test_no_tie_fails(tmp_path, capsys):
    gds = draw(tmp_path / "bank.gds", {"Activ.drawing": [(0, 0, 2, 1)]})
    assert latchup.main(["latchup.py", gds]) == 2
    assert "no substrate tie" in capsys.readouterr().err


def test_tie_without_contact_is_no_tie(tmp_path, capsys):
    shapes = nplus_and_tie(3.0)
    del shapes["Cont.drawing"]
    assert latchup.main(["latchup.py", draw(tmp_path / "bank.gds", shapes)]) == 2
    assert "no substrate tie" in capsys.readouterr().err


def test_no_nplus_fails(tmp_path, capsys):
    shapes = nplus_and_tie(3.0)
    shapes["NWell.drawing"] = [(-1, -1, 3, 2)]
    assert latchup.main(["latchup.py", draw(tmp_path / "bank.gds", shapes)]) == 2
    assert "no N+ Activ" in capsys.readouterr().err


def test_missing_file_and_cell_fail(tmp_path, capsys):
    assert latchup.main(["latchup.py", str(tmp_path / "absent.gds")]) == 2
    assert "no such layout file" in capsys.readouterr().err
    gds = draw(tmp_path / "bank.gds", nplus_and_tie(3.0))
    assert latchup.main(["latchup.py", gds, "absent"]) == 2
    assert "no cell absent" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    gds = draw(tmp_path / "bank.gds", nplus_and_tie(3.0))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert latchup.main(["latchup.py", gds]) == 2
    assert "tech folder" in capsys.readouterr().err


def test_command_line(tmp_path):
    gds = draw(tmp_path / "bank.gds", nplus_and_tie(21.0))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "latchup.py"), gds, "bank"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.strip().splitlines()[-1] == "lu_b_distance = 21.000"
