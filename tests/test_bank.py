import os
import subprocess
import sys

import numpy as np
import pytest

from measure import bank
from measure.levels import LSB

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
VQ = 1.10
TRIPS = 0.49 + (np.arange(1, 16) - 8) * LSB


def transfer(vin, trips, gain=40.0):
    # each output rises through VQ/2 at its own trip, like a feed-forward inverter
    return np.clip(VQ / 2 + gain * (vin[:, None] - trips[None, :]), 0, VQ)


def square_law(gate, drain, threshold):
    over = np.clip(gate - threshold, 0.0, None)
    current = np.where(drain < over, over * drain - drain ** 2 / 2, over ** 2 / 2)
    return current * (1 + 0.05 * drain)


def quantizer(vin, rail, threshold_n, threshold_p, ratio=1.0):
    """Output of a square-law inverter, NMOS ratio times as strong, found by bisection."""
    low = np.zeros_like(vin)
    high = np.full_like(vin, rail)
    for _ in range(60):
        middle = 0.5 * (low + high)
        excess = ratio * square_law(vin, middle, threshold_n) - square_law(rail - vin, rail - middle, threshold_p)
        high = np.where(excess > 0, middle, high)
        low = np.where(excess > 0, low, middle)
    return 0.5 * (low + high)


@pytest.mark.parametrize("ratio", [0.3, 1.0, 3.0])
@pytest.mark.parametrize("rail", [VQ, 0.94])
def test_window_of_a_square_law_stage(ratio, rail):
    vin = np.arange(0.1, 0.9, 0.0005)
    out = quantizer(vin, rail, 0.25, 0.35, ratio)
    assert bank.stage_window(vin, out, rail) == pytest.approx(rail - 0.60, abs=0.002)


def test_window_of_a_railed_output_fails():
    vin = np.arange(0.1, 0.9, 0.0005)
    with pytest.raises(ValueError):
        bank.stage_window(vin, np.where(vin < 0.5, VQ, 0.0), VQ)


def test_trips_are_found():
    vin = np.arange(0.1, 0.9, 0.0005)
    points = bank.trips(vin, transfer(vin, TRIPS), VQ)
    assert np.allclose(points, TRIPS, atol=1e-5)
    shifted = bank.trips(vin, transfer(vin, TRIPS + 0.002), VQ)
    assert np.allclose(shifted - points, 0.002, atol=1e-5)


@pytest.mark.parametrize("level", [3, 11])
def test_dnl_reads_a_wide_code_in_either_half(level):
    trips = TRIPS.copy()
    trips[level:] += 0.3 * LSB
    vin = np.arange(0.1, 0.9, 0.0005)
    result = bank.figures(bank.trips(vin, transfer(vin, trips), VQ))
    width = (trips[-1] - trips[0]) / 14
    assert result["dnl_lsb"] == pytest.approx((LSB * 1.3 - width) / width, abs=0.01)
    assert result["span_lsb"] == pytest.approx(14.3, abs=0.01)


def test_missing_crossing_fails():
    vin = np.arange(0.1, 0.6, 0.0005)
    with pytest.raises(ValueError):
        bank.trips(vin, transfer(vin, TRIPS), VQ)


def test_trips_out_of_order_fail():
    trips = TRIPS.copy()
    trips[[4, 5]] = trips[[5, 4]]
    vin = np.arange(0.1, 0.9, 0.0005)
    with pytest.raises(ValueError):
        bank.trips(vin, transfer(vin, trips), VQ)


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.bank"], cwd=ROOT, env=env, capture_output=True, text=True)


def write_sweep(folder):
    """The bank's sweep at 1.10 V as benches/bank_dc.sp writes it: T1 to T15, then q8."""
    vin = np.arange(0.1, 0.9, 0.0005)
    outputs = transfer(vin, TRIPS)
    columns = []
    for k in range(15):
        columns += [vin, outputs[:, k]]
    columns += [vin, quantizer(vin, VQ, 0.25, 0.35)]
    np.savetxt(folder / "bank_dc.txt", np.column_stack(columns))
    return vin


def test_written_sweep_gives_the_figures(tmp_path):
    vin = write_sweep(tmp_path)
    np.savetxt(tmp_path / "bank_dc_trimmed.txt", np.column_stack([vin, quantizer(vin, 0.94, 0.25, 0.35)]))
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "trip8_v = 0.49" in result.stdout
    assert "span_lsb = 14" in result.stdout
    assert "window_v = 0.50" in result.stdout or "window_v = 0.49" in result.stdout
    assert "window_trimmed_v = 0.34" in result.stdout or "window_trimmed_v = 0.33" in result.stdout


def test_sweep_without_the_trimmed_rail_fails(tmp_path):
    write_sweep(tmp_path)
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "window_trimmed_v" not in result.stdout


def test_garbled_sweep_fails():
    result = run_main(os.path.join(HERE, "cases", "bank_garbled"))
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout


def test_missing_sweep_fails(tmp_path):
    assert run_main(tmp_path).returncode != 0
