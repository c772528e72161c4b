import os
import subprocess
import sys

import numpy as np
import pytest

from measure import delay
from measure.codes import MeasureError

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
VQ = 1.10
TAP = VQ / 2
TRIPS = 0.49 + (np.arange(1, 16) - 8) * 0.02
SLOPE = 0.222e9
STEP = 1e-12


def transfer(vin, trips, gain=40.0):
    return np.clip(TAP + gain * (np.asarray(vin)[:, None] - trips[None, :]), 0, VQ)


def ramp(time):
    up = 0.23 + SLOPE * (time - 0.5e-9)
    down = 0.75 - SLOPE * (time - 4.342e-9)
    return np.clip(np.where(time < 3.6e-9, up, down), 0.23, 0.75)


def record(rise, fall):
    """Each output follows the static transfer of the source, late by its own delay."""
    time = np.arange(0, 8.184e-9, STEP)
    source = ramp(time)
    outputs = np.empty((len(time), 15))
    for k in range(15):
        late = np.where(time < 3.6e-9, rise[k], fall[k])
        outputs[:, k] = transfer(ramp(time - late), TRIPS[k:k + 1])[:, 0]
    return time, source, np.full_like(time, TAP), outputs


def test_known_delays_are_read():
    rise = 400e-12 + 10e-12 * np.arange(15)
    fall = 450e-12 - 5e-12 * np.arange(15)
    time, source, tap, outputs = record(rise, fall)
    found_rise, found_fall = delay.level_delays(time, source, tap, outputs.T, TRIPS)
    assert np.allclose(found_rise, rise, atol=2 * STEP)
    assert np.allclose(found_fall, fall, atol=2 * STEP)


def test_spread_is_rms_about_the_mean():
    rise = np.full(15, 500e-12)
    fall = np.full(15, 500e-12)
    assert delay.spread(rise, fall) == pytest.approx(0, abs=1e-18)
    rise[7] = 800e-12
    expected = np.std(np.concatenate([rise, fall]))
    assert delay.spread(rise, fall) == pytest.approx(expected)
    assert delay.spread(fall, rise) == pytest.approx(expected)
    # a spread of 50 ps on alternate crossings reads 50 ps, not 25 or 100
    assert delay.spread(np.full(15, 450e-12), np.full(15, 550e-12)) == pytest.approx(50e-12)


def test_static_trips_are_interpolated():
    vin = np.arange(0.25, 0.73, 0.001)
    found = delay.static_trips(vin, np.full_like(vin, TAP), transfer(vin, TRIPS + 0.0004).T)
    assert np.allclose(found, TRIPS + 0.0004, atol=1e-6)


def test_missing_crossing_fails():
    vin = np.arange(0.25, 0.60, 0.001)
    with pytest.raises(MeasureError):
        delay.static_trips(vin, np.full_like(vin, TAP), transfer(vin, TRIPS).T)


def test_output_that_never_falls_fails():
    rise = np.full(15, 400e-12)
    time, source, tap, outputs = record(rise, rise)
    outputs[time > 4e-9, 3] = VQ
    with pytest.raises(MeasureError):
        delay.level_delays(time, source, tap, outputs.T, TRIPS)


def write(folder, rise, fall):
    vin = np.arange(0.25, 0.73, 0.001)
    names = " ".join(f"v(t{k})" for k in range(1, 16))
    np.savetxt(folder / "delay_dc.txt", np.column_stack([vin, np.full_like(vin, TAP), transfer(vin, TRIPS)]),
               header=f"v-sweep v(xdut.tap) {names}", comments=" ")
    time, source, tap, outputs = record(rise, fall)
    keep = slice(None, None, 5)
    np.savetxt(folder / "delay.txt", np.column_stack([time, source, tap, outputs])[keep],
               header=f"time v(src) v(xdut.tap) {names}", comments=" ")


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.delay"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_written_records_give_the_figures(tmp_path):
    rise = np.full(15, 450e-12)
    fall = np.full(15, 450e-12)
    rise[7] = fall[7] = 750e-12
    write(tmp_path, rise, fall)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "delay8_rise_ps = 750" in result.stdout
    spread = float(result.stdout.split("delay_spread_ps = ")[1].split()[0])
    assert spread == pytest.approx(np.std(np.concatenate([rise, fall])) * 1e12, abs=0.2)


def test_garbled_and_missing_records_fail(tmp_path):
    assert run_main(tmp_path).returncode != 0
    (tmp_path / "delay_dc.txt").write_text(" v-sweep v(xdut.tap)\n 0.1 0.55\n 0.2 garbled\n")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "delay_spread_ps" not in result.stdout
