import numpy as np
import pytest

from measure import codes as c

VMID = 0.48
LEVELS = VMID + (np.arange(1, 16) - 8) * c.LSB


def quantize(vin, levels):
    return np.searchsorted(levels, vin, side="right")


def ramp(low, high, step):
    return np.arange(low, high + step / 2, step)


def test_transitions_read_a_planted_shift():
    vin = ramp(0.2, 0.8, 0.0005)
    base = c.transitions(vin, quantize(vin, LEVELS))
    shifted = c.transitions(vin, quantize(vin, LEVELS + 2 * c.LSB))
    assert np.allclose((shifted - base) / c.LSB, 2.0, atol=0.03)
    assert np.allclose(base, LEVELS, atol=0.0006)


def test_falling_ramp_takes_the_last_sample():
    vin = ramp(0.2, 0.8, 0.001)[::-1]
    # a falling input keeps its code until below the level minus 1 LSB
    hysteresis = LEVELS - c.LSB
    codes = quantize(vin, hysteresis)
    falling = c.transitions(vin, codes, rising=False)
    assert np.allclose(falling, hysteresis, atol=0.0011)
    # read as a rising record, every transition would sit at its first sample
    with pytest.raises(c.MeasureError):
        c.transitions(vin, codes, rising=True)


def test_transitions_in_the_middle_of_a_step():
    # 2 mV samples with every level halfway between two of them, and an uneven code 8
    vin = ramp(0.2, 0.8, 0.002)
    levels = LEVELS + 0.001
    levels[8:] += 0.004
    rising = c.transitions(vin, quantize(vin, levels))
    assert np.allclose(rising, levels, atol=1e-9)
    falling = c.transitions(vin[::-1], quantize(vin[::-1], levels), rising=False)
    assert np.allclose(falling, levels, atol=1e-9)
    assert c.dnl_lsb(rising) == pytest.approx(c.dnl_lsb(levels), abs=1e-9)


def test_crossing_between_unequal_samples():
    vin = np.array([0.40, 0.41, 0.43, 0.47])
    assert c.crossing(vin, [7, 7, 8, 8], 8) == pytest.approx(0.42)
    assert c.crossing(vin[::-1], [8, 8, 7, 7], 8, rising=False) == pytest.approx(0.42)
    assert c.crossing(vin, [7, 8, 8, 8], 8) == pytest.approx(0.405)


def test_missing_crossing_fails():
    vin = ramp(0.2, 0.8, 0.001)
    codes = np.minimum(quantize(vin, LEVELS), 14)
    with pytest.raises(c.MeasureError):
        c.transitions(vin, codes)


def test_crossing_at_record_end_fails():
    vin = ramp(0.45, 0.8, 0.001)
    with pytest.raises(c.MeasureError):
        c.transitions(vin, quantize(vin, LEVELS))


def test_dnl_of_a_widened_step():
    levels = LEVELS.copy()
    levels[7:] += 0.5 * c.LSB
    width = c.code_width(levels)
    expected = (c.LSB * 1.5) / width - 1
    assert c.dnl_lsb(levels) == pytest.approx(expected)
    assert c.dnl_lsb(LEVELS) == pytest.approx(0.0, abs=1e-12)


def test_span_and_width():
    assert c.span_lsb(LEVELS) == pytest.approx(14.0)
    assert c.span_lsb(LEVELS * 2 - VMID) == pytest.approx(28.0)
    assert c.code_width(LEVELS) == pytest.approx(c.LSB)


def test_reversals_count_the_wrong_direction_only():
    assert c.reversals([0, 1, 2, 1, 2, 3], rising=True) == 1
    assert c.reversals([3, 2, 3, 2, 1, 0], rising=False) == 1
    assert c.reversals([0, 1, 2, 3], rising=True) == 0
    assert c.reversals([0, 1, 2, 3], rising=False) == 3


def test_sample_codes_reads_msb_first():
    time = np.linspace(0, 1, 11)
    high = np.ones_like(time)
    low = np.zeros_like(time)
    assert c.sample_codes(time, [high, low, low, high], 0.5, [0.5]).tolist() == [9]
    assert c.sample_codes(time, [low, low, high, high], 0.5, [0.5]).tolist() == [3]


def test_garbled_and_missing_records_fail(tmp_path):
    with pytest.raises(c.MeasureError):
        c.load_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vin) v(clk)\n0 1 2\n1 2\n")
    with pytest.raises(c.MeasureError):
        c.load_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(vin) v(clk)\n0 1\n1 2\n")
    with pytest.raises(c.MeasureError):
        c.load_wrdata(short)
    empty = tmp_path / "empty.txt"
    empty.write_text("time v(vin)\n")
    with pytest.raises(c.MeasureError):
        c.load_wrdata(empty)
