import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
VDD = 1.2
PERIOD = 2e-9
STEP = 50e-12


def sine_record(folder, amplitude_codes=7.13, offset_codes=8.0, samples=270, wrong_every=0):
    """Ideal 4-bit codes of a coherent sine, registered one clock late as the converter does."""
    edges = 1e-9 + PERIOD * np.arange(samples)
    phase = 2 * np.pi * 127 / 256 * np.arange(samples) + 0.3
    codes = np.clip(np.floor(offset_codes + amplitude_codes * np.sin(phase)), 0, 15).astype(int)
    if wrong_every:
        codes[::wrong_every] = np.clip(codes[::wrong_every] + 6, 0, 15)
    time = np.arange(0, edges[-1] + 2 * PERIOD, STEP)
    clock = np.where((time >= 1e-9) & (((time - 1e-9) % PERIOD) < PERIOD / 2), VDD, 0.0)
    held = np.clip(np.floor((time - 1e-9) / PERIOD).astype(int) - 1, 0, samples - 1)
    word = np.where(time >= edges[1], codes[held], 0)
    bits = [VDD * ((word >> b) & 1) for b in (3, 2, 1, 0)]
    vin = 0.49 + 0.14 * np.sin(2 * np.pi * 248.046875e6 * time)
    rows = np.column_stack([time, vin, clock, np.full_like(time, VDD)] + bits)
    np.savetxt(folder / "power.txt", rows, header="time v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0)", comments=" ")


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.power"], cwd=ROOT, env=env, capture_output=True, text=True)


def figure(stdout, name):
    return float(stdout.split(f"{name} = ")[1].split()[0])


def test_ideal_quantizer_reads_its_enob(tmp_path):
    # an ideal 4-bit quantizer at -1 dBFS gives 3.90 bits
    sine_record(tmp_path)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "sine_codes") == 16
    assert abs(figure(result.stdout, "enob_schematic_bits") - 3.90) < 0.06


def test_small_sine_loses_codes(tmp_path):
    sine_record(tmp_path, amplitude_codes=3.5)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "sine_codes") == 8


def test_wrong_words_cost_bits(tmp_path):
    sine_record(tmp_path, wrong_every=8)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "enob_schematic_bits") < 2.5


def test_short_record_fails(tmp_path):
    sine_record(tmp_path, samples=200)
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "enob_schematic_bits" not in result.stdout


def test_missing_and_garbled_records_fail(tmp_path):
    assert run_main(tmp_path).returncode != 0
    (tmp_path / "power.txt").write_text(" time v(vin) v(clk)\n 0 0.4 0\n 1e-9 nan 1.2\n")
    assert run_main(tmp_path).returncode != 0
