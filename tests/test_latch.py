import os
import subprocess
import sys

import numpy as np
import pytest

from measure import latch
from measure.codes import MeasureError

VDD = 1.2
PERIOD = 2e-9
STEP = 5e-12
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def record(q15_rise, q14_fall, q15_fall, q14_rise, early=None):
    """Clock from 1 ns, T15 rises before edge 2 and falls before edge 3."""
    time = np.arange(0, 7e-9, STEP)
    clock = np.where((time >= 1e-9) & (((time - 1e-9) % PERIOD) < PERIOD / 2), VDD, 0.0)
    edge2, edge3 = 3e-9, 5e-9
    q15 = np.where((time >= edge2 + q15_rise) & (time < edge3 + q15_fall), VDD, 0.0)
    q14 = np.where((time >= edge2 + q14_fall) & (time < edge3 + q14_rise), 0.0, VDD)
    if early is not None:
        q15[(time > early) & (time < edge2)] = VDD
    return time, clock, {"v(q15)": q15, "v(q14)": q14}


def test_known_delays_are_read():
    time, clock, outputs = record(0.30e-9, 0.20e-9, 0.25e-9, 0.35e-9)
    times = latch.decision_times(time, clock, outputs, VDD)
    assert times["q15_rise"] == pytest.approx(0.30e-9, abs=2 * STEP)
    assert times["q14_fall"] == pytest.approx(0.20e-9, abs=2 * STEP)
    assert times["q15_fall"] == pytest.approx(0.25e-9, abs=2 * STEP)
    assert times["q14_rise"] == pytest.approx(0.35e-9, abs=2 * STEP)


@pytest.mark.parametrize("slow, fast", [(0.45e-9, 0.15e-9), (0.15e-9, 0.45e-9)])
def test_worst_is_taken_in_either_order(slow, fast):
    time, clock, outputs = record(slow, fast, fast, fast)
    worst = max(latch.decision_times(time, clock, outputs, VDD).values())
    assert worst == pytest.approx(max(slow, fast), abs=2 * STEP)
    time, clock, outputs = record(fast, fast, fast, slow)
    worst = max(latch.decision_times(time, clock, outputs, VDD).values())
    assert worst == pytest.approx(max(slow, fast), abs=2 * STEP)


def test_output_that_never_resolves_fails():
    # q14 stays high after edge 2: the low input was not resolved
    time, clock, outputs = record(0.3e-9, 3e-9, 0.3e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        latch.decision_times(time, clock, outputs, VDD)


def test_output_that_moves_before_the_edge_fails():
    time, clock, outputs = record(0.3e-9, 0.3e-9, 0.3e-9, 0.3e-9, early=2.4e-9)
    with pytest.raises(MeasureError):
        latch.decision_times(time, clock, outputs, VDD)


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, "-m", "measure.latch"], cwd=ROOT, env=env, capture_output=True, text=True)


def node_record(folder, rail, peak, dip, kicked):
    time = np.arange(0, 7e-9, STEP)
    clock = np.where((time >= 1e-9) & (((time - 1e-9) % PERIOD) < PERIOD / 2), VDD, 0.0)
    t8 = np.full_like(time, 0.6)
    t8[(time > 3e-9) & (time < 3.1e-9)] -= kicked
    nodes = np.full((len(time), 30), VDD)
    nodes[(time > 1e-9) & (time < 1.02e-9), 7] = VDD + peak
    nodes[(time > 3.5e-9) & (time < 3.6e-9), 20] = -dip
    names = " ".join(f"v(xdut.xl{k}.dip) v(xdut.xl{k}.din)" for k in range(1, 16))
    rows = np.column_stack([time, clock, np.full_like(time, VDD), t8, nodes])
    np.savetxt(folder / f"latch_nodes_{rail}.txt", rows, header=f"time v(clk) v(vdd) v(t8) {names}", comments=" ")


def test_node_peaks_and_kick_are_read():
    vdd = np.full(4, VDD)
    nodes = np.array([[VDD, 0.0], [VDD + 0.25, -0.05], [0.1, VDD], [VDD, 0.0]])
    assert latch.node_peaks(vdd, nodes) == pytest.approx((0.25, 0.05))
    assert latch.node_peaks(vdd, nodes[:, ::-1]) == pytest.approx((0.25, 0.05))
    assert latch.node_peaks(vdd, np.full((4, 2), 0.5)) == (0.0, 0.0)
    with pytest.raises(MeasureError):
        latch.node_peaks(vdd, np.zeros((4, 0)))


def test_written_record_gives_the_figure(tmp_path):
    time, clock, outputs = record(0.30e-9, 0.20e-9, 0.25e-9, 0.35e-9)
    rows = np.column_stack([time, clock, np.full_like(time, VDD), outputs["v(q15)"], outputs["v(q14)"]])
    np.savetxt(tmp_path / "latch.txt", rows, header="time v(clk) v(vdd) v(q15) v(q14)", comments=" ")
    time, clock, outputs = record(0.20e-9, 0.20e-9, 0.40e-9, 0.20e-9)
    rows = np.column_stack([time, clock, np.full_like(time, VDD), outputs["v(q15)"], outputs["v(q14)"]])
    np.savetxt(tmp_path / "latch_high.txt", rows, header="time v(clk) v(vdd) v(q15) v(q14)", comments=" ")
    node_record(tmp_path, "low", 0.1, 0.02, 0.05)
    node_record(tmp_path, "high", 0.4, 0.01, 0.2)
    result = run_main(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "resolve_ns = 0.40" in result.stdout
    assert "q15_fall_high_ns = 0.40" in result.stdout
    assert "node_above_vdd_v = 0.4000" in result.stdout
    assert "node_below_vss_v = 0.0200" in result.stdout
    assert "kick_t8_high_mv = 200.0" in result.stdout
    assert "kick_t8_low_mv = 50.0" in result.stdout


def test_missing_node_record_fails(tmp_path):
    time, clock, outputs = record(0.30e-9, 0.20e-9, 0.25e-9, 0.35e-9)
    rows = np.column_stack([time, clock, np.full_like(time, VDD), outputs["v(q15)"], outputs["v(q14)"]])
    np.savetxt(tmp_path / "latch.txt", rows, header="time v(clk) v(vdd) v(q15) v(q14)", comments=" ")
    np.savetxt(tmp_path / "latch_high.txt", rows, header="time v(clk) v(vdd) v(q15) v(q14)", comments=" ")
    node_record(tmp_path, "low", 0.1, 0.02, 0.05)
    result = run_main(str(tmp_path))
    assert result.returncode != 0
    assert "node_above_vdd_v" not in result.stdout


def test_wrong_decision_on_the_high_rail_fails(tmp_path):
    time, clock, outputs = record(0.30e-9, 0.20e-9, 0.25e-9, 0.35e-9)
    rows = np.column_stack([time, clock, np.full_like(time, VDD), outputs["v(q15)"], outputs["v(q14)"]])
    np.savetxt(tmp_path / "latch.txt", rows, header="time v(clk) v(vdd) v(q15) v(q14)", comments=" ")
    # q15 never rises on the high rail
    rows[:, 3] = 0.0
    np.savetxt(tmp_path / "latch_high.txt", rows, header="time v(clk) v(vdd) v(q15) v(q14)", comments=" ")
    node_record(tmp_path, "low", 0.1, 0.02, 0.05)
    node_record(tmp_path, "high", 0.1, 0.02, 0.05)
    result = run_main(str(tmp_path))
    assert result.returncode != 0
    assert "resolve_ns" not in result.stdout


def test_garbled_record_fails():
    result = run_main(os.path.join(HERE, "cases", "latch_garbled"))
    assert result.returncode != 0
    assert "resolve_ns" not in result.stdout


def test_missing_record_fails(tmp_path):
    result = run_main(str(tmp_path))
    assert result.returncode != 0
