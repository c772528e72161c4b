import os
import subprocess
import sys

import numpy as np
import pytest

from measure import clockrate
from measure.codes import MeasureError

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
VDD = 1.2


def test_transition_lies_between_the_samples():
    vin = 0.484 + 0.0005 * np.arange(24)
    codes = np.where(vin >= 0.4903, 8, 7)
    assert clockrate.transition(vin, codes) == pytest.approx(0.49025, abs=1e-6)
    shifted = np.where(vin >= 0.4923, 8, 7)
    assert clockrate.transition(vin, shifted) - clockrate.transition(vin, codes) == pytest.approx(0.002, abs=1e-6)


@pytest.mark.parametrize("codes", [
    [7] * 24,
    [8] * 24,
    [7] * 10 + [8, 7] + [8] * 12,
])
def test_no_single_crossing_fails(codes):
    vin = 0.484 + 0.0005 * np.arange(24)
    with pytest.raises(MeasureError):
        clockrate.transition(vin, codes)


def ramp_record(folder, name, period, start, trip, samples):
    step = period / 40
    edges = 1e-9 + period * np.arange(int((start + (samples + 3) * period) / period))
    time = np.arange(0, edges[-1] + 2 * period, step)
    low, high = trip - 0.002, trip - 0.002 + 0.0005 * samples
    vin = np.interp(time, [0, start, start + samples * period], [low, low, high])
    clock = np.where((time >= 1e-9) & (((time - 1e-9) % period) < period / 2), VDD, 0.0)
    sampled = np.interp(edges, time, vin)
    codes = np.where(sampled >= trip, 8, 7)
    index = np.clip(np.floor((time - 1e-9) / period).astype(int) - 1, 0, len(edges) - 1)
    word = np.where(time >= edges[1], codes[index], 7)
    bits = [VDD * ((word >> b) & 1) for b in (3, 2, 1, 0)]
    rows = np.column_stack([time, vin, clock, np.full_like(time, VDD)] + bits)
    np.savetxt(folder / name, rows, header="time v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0)", comments=" ")


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.clockrate"], cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("slow_trip, fast_trip", [(0.4900, 0.4950), (0.4950, 0.4900)])
def test_written_records_give_the_shift(tmp_path, slow_trip, fast_trip):
    ramp_record(tmp_path, "clockrate_slow.txt", 40e-9, 80e-9, slow_trip, clockrate.SLOW_SAMPLES)
    ramp_record(tmp_path, "clockrate_fast.txt", 2e-9, 20e-9, fast_trip, clockrate.FAST_SAMPLES)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    shift = float(result.stdout.split("t8_clock_shift_lsb = ")[1].split()[0])
    assert shift == pytest.approx(0.25, abs=0.03)


def test_missing_record_fails(tmp_path):
    ramp_record(tmp_path, "clockrate_slow.txt", 40e-9, 80e-9, 0.49, clockrate.SLOW_SAMPLES)
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "t8_clock_shift_lsb" not in result.stdout
