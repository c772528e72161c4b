import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import model_bench
from measure.codes import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def test_step_response_starts_at_one_and_decays():
    assert model_bench.step_response(0.9, 0.2e-6, 4e-6, 0.0) == pytest.approx(1.0)
    assert model_bench.step_response(0.9, 0.2e-6, 4e-6, 20e-6) < 1e-2


def test_sine_settings_scale_the_span_to_minus_one_dbfs():
    levels = 0.35 + 0.02 * np.arange(15)
    offset, amplitude = model_bench.sine_settings(levels)
    assert offset == pytest.approx(0.49)
    assert amplitude == pytest.approx(10 ** (-1 / 20) * 0.16)


def test_delays_fit_a_shared_slope_term():
    term = 4e-6
    crossings = []
    for level in range(1, 16):
        for slope in (0.1e9, 0.3e9):
            crossings.append((level, 1, slope, 200e-12 + level * 1e-12 + term / np.sqrt(slope)))
            crossings.append((level, -1, slope, 300e-12 + term / np.sqrt(slope)))
    figures = model_bench.fit_delays(crossings)
    assert figures["rise_slope"][0] == pytest.approx(term, rel=1e-6)
    assert figures["rise_base"][4] == pytest.approx(205e-12, abs=1e-15)
    assert figures["fall_base"][14] == pytest.approx(300e-12, abs=1e-15)


def test_a_level_that_never_answered_takes_its_neighbours_base():
    crossings = [(level, way, slope, (500 + level) * 1e-12) for level in range(2, 16) for way in (1, -1)
                 for slope in (0.1e9, 0.3e9)]
    figures = model_bench.fit_delays(crossings)
    assert figures["rise_base"][0] == pytest.approx(figures["rise_base"][1])


def test_too_few_answering_levels_fail_the_fit():
    crossings = [(level, way, 0.2e9, 500e-12) for level in (7, 8) for way in (1, -1)]
    with pytest.raises(MeasureError, match="only 2 levels answered"):
        model_bench.fit_delays(crossings)


def test_search_record_without_a_code_fails(tmp_path):
    record = tmp_path / "search.txt"
    record.write_text("timeout 200.0\n")
    with pytest.raises(MeasureError, match="never raised done"):
        model_bench.read_search(str(record))
    record.write_text("code 17\ndone_ns 74701.0\n")
    assert model_bench.read_search(str(record)) == 17


def test_parameter_changes_keep_the_other_lines(tmp_path):
    lines = ["noise_1 1e-4", "noise_2 2e-4", "trip_1 0.35"]
    path = tmp_path / "params.txt"
    model_bench.write_parameters(str(path), lines, {"noise": lambda name: "0"})
    assert path.read_text().splitlines() == ["noise_1 0", "noise_2 0", "trip_1 0.35"]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_ramp_reads_its_own_levels(tmp_path):
    parameters = tmp_path / "model_params.txt"
    shutil.copy(os.path.join(CASES, "model_tt.txt"), parameters)
    program = model_bench.compile_model(ROOT, str(tmp_path), "ramp", "model_params.txt")
    record = model_bench.run_model(str(tmp_path), program, "ramp", {
        "mode": "ramp", "trim": 16, "temp": 27, "vdd": 1.2, "vddh": 3.3, "low": 0.46, "high": 0.52, "points": 600})
    vin, codes = model_bench.read_words(record, 600)
    rising = vin[np.flatnonzero(codes >= 8)[0]]
    assert 0.485 < rising < 0.495
    assert list(np.unique(codes)) == [6, 7, 8, 9]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_refuses_a_short_parameter_file(tmp_path):
    lines = open(os.path.join(CASES, "model_tt.txt")).read().splitlines()
    (tmp_path / "model_params.txt").write_text("\n".join(line for line in lines if not line.startswith("noise_3 ")))
    program = model_bench.compile_model(ROOT, str(tmp_path), "short", "model_params.txt")
    with pytest.raises(MeasureError, match="model run failed"):
        model_bench.run_model(str(tmp_path), program, "short", {"mode": "ramp", "low": 0.4, "high": 0.5, "points": 10})
