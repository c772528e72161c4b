import os
import subprocess
import sys

import numpy as np
import pytest

from measure import jump
from measure.codes import LSB, MeasureError

VMID = jump.VMID
LEVELS = VMID + (np.arange(1, 16) - 8) * LSB
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
VDD = 1.2
PERIOD = 2e-9


def stimulus():
    def segment(a, b, alternations):
        return [a, a, b, b] + [a, b] * (alternations // 2)
    return VMID + np.array(segment(-0.26, 0.26, 10) + segment(-0.09, 0.09, 10) + segment(-0.01, 0.01, 8))


def quantize(vin, levels=LEVELS):
    return np.searchsorted(levels, vin, side="right")


def test_clean_converter_has_no_wrong_words():
    vin = stimulus()
    result = jump.figures(vin, quantize(vin))
    assert result == {"wrong_words": 0, "wrong_after_jump": 0, "samples": 40, "jumps": 34}


def test_scaled_levels_are_no_error():
    # a cold corner shrinks the span by a third; held words follow it
    vin = stimulus()
    assert jump.figures(vin, quantize(vin, VMID + 0.65 * (LEVELS - VMID)))["wrong_words"] == 0


def test_word_of_the_previous_sample_counts():
    # a hold failure registers the previous sample's word after every jump
    vin = stimulus()
    codes = quantize(vin)
    late = codes.copy()
    late[1:] = codes[:-1]
    late[0] = codes[0]
    held = np.concatenate([[True], vin[1:] == vin[:-1]])
    assert jump.figures(vin, late)["wrong_words"] == int(np.sum(~held))


def test_one_wrong_word_in_either_half():
    vin = stimulus()
    for index, wrong in ((5, 12), (33, 6)):
        codes = quantize(vin)
        codes[index] = wrong
        assert jump.figures(vin, codes)["wrong_words"] == 1


def test_full_scale_must_read_zero_and_fifteen():
    # a converter that never reaches 15 is wrong even while held
    vin = stimulus()
    codes = np.minimum(quantize(vin), 14)
    assert jump.figures(vin, codes)["wrong_words"] == int(np.sum(vin > VMID + jump.FULL_SCALE_OFFSET))


def test_held_words_out_of_order_fail():
    vin = stimulus()
    codes = quantize(vin)
    codes[vin == VMID + 0.09] = 2
    with pytest.raises(MeasureError):
        jump.figures(vin, codes)


def test_level_never_held_fails():
    vin = VMID + np.array([-0.09, 0.09] * 10)
    with pytest.raises(MeasureError):
        jump.figures(vin, quantize(vin))


def record(codes, vin):
    """Clocked record whose word of edge n appears after edge n + 1."""
    edges = 1e-9 + PERIOD * np.arange(len(codes) + 2)
    time = np.arange(0, edges[-1] + PERIOD, 10e-12)
    clock = np.where((time >= 1e-9) & (((time - 1e-9) % PERIOD) < PERIOD / 2), VDD, 0.0)
    level = np.full_like(time, vin[0])
    word = np.zeros_like(time, dtype=int)
    for n, (v, code) in enumerate(zip(vin, codes)):
        level[time >= edges[n] - 1e-9] = v
        word[time >= edges[n + 1] + 0.2e-9] = code
    bits = [VDD * ((word >> b) & 1) for b in (3, 2, 1, 0)]
    return np.column_stack([time, level, clock, np.full_like(time, VDD)] + bits)


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.jump"], cwd=ROOT, env=env, capture_output=True, text=True)


def logic_record(settle, late_edge=None, late=0.0):
    """Flip-flop inputs that move a given time after every clock edge, one edge later still."""
    period_count = 8
    time = np.arange(0, 1e-9 + PERIOD * period_count, 5e-12)
    clock = np.where((time >= 1e-9) & (((time - 1e-9) % PERIOD) < PERIOD / 2), VDD, 0.0)
    inputs = np.zeros((len(time), 4))
    for n in range(period_count):
        edge = 1e-9 + PERIOD * n
        delay = late if n == late_edge else settle
        inputs[:, n % 4] = np.where(time >= edge + delay, VDD * ((n // 4 + 1) % 2), inputs[:, n % 4])
    return time, clock, [inputs[:, k] for k in range(4)]


def test_settle_time_is_the_latest_move():
    time, clock, inputs = logic_record(0.6e-9)
    assert jump.settle_time(time, clock, inputs, VDD) == pytest.approx(0.6e-9, abs=10e-12)
    time, clock, inputs = logic_record(0.6e-9, late_edge=2, late=1.7e-9)
    assert jump.settle_time(time, clock, inputs, VDD) == pytest.approx(1.7e-9, abs=10e-12)
    time, clock, inputs = logic_record(1.7e-9, late_edge=2, late=0.6e-9)
    assert jump.settle_time(time, clock, inputs, VDD) == pytest.approx(1.7e-9, abs=10e-12)


def write_logic(folder, settle):
    time, clock, inputs = logic_record(settle)
    rows = np.column_stack([time, clock, np.full_like(time, VDD)] + inputs)
    names = " ".join(jump.FLOP_INPUTS)
    np.savetxt(folder / "jump_logic.txt", rows, comments=" ", header=f"time v(clk) v(vdd) {names}")


def test_written_record_gives_the_count(tmp_path):
    vin = np.concatenate([[VMID, VMID], stimulus()])
    codes = quantize(vin)
    codes[10] = 3
    np.savetxt(tmp_path / "jump.txt", record(codes, vin), comments=" ",
               header="time v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0)")
    write_logic(tmp_path, 0.8e-9)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "wrong_words = 1\n" in result.stdout
    assert "logic_settle_ns = 0.80" in result.stdout


def test_missing_logic_record_fails(tmp_path):
    vin = np.concatenate([[VMID, VMID], stimulus()])
    np.savetxt(tmp_path / "jump.txt", record(quantize(vin), vin), comments=" ",
               header="time v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0)")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "logic_settle_ns" not in result.stdout


def test_garbled_record_fails():
    result = run_main(os.path.join(HERE, "cases", "jump_garbled"))
    assert result.returncode != 0
    assert "wrong_words" not in result.stdout


def test_missing_record_fails(tmp_path):
    assert run_main(tmp_path).returncode != 0
