import numpy as np
import pytest

from measure import railstep
from measure.codes import MeasureError

TIME = np.arange(0, 180e-9, 0.1e-9)
START = railstep.STEP_START["overrange"]


def bumps(rise, dip):
    # a rise after the first step and a dip after the second, each decaying over 5 ns
    vq = 1.1 + 0 * TIME
    for at, size in [(START, rise), (100e-9, -dip)]:
        later = TIME >= at
        vq[later] += size * np.exp(-(TIME[later] - at) / 5e-9)
    return vq


def test_largest_departure_in_both_orders():
    for rise, dip in [(5e-3, 7e-3), (7e-3, 5e-3)]:
        settled, departure = railstep.departure_mv(TIME, bumps(rise, dip), START)
        assert settled == pytest.approx(1.1, abs=1e-9)
        assert departure == pytest.approx(7.0, abs=0.05)


def test_settled_value_comes_from_before_the_step():
    vq = bumps(0, 0)
    vq[TIME >= START] -= 3e-3
    settled, departure = railstep.departure_mv(TIME, vq, START)
    assert settled == pytest.approx(1.1, abs=1e-9)
    assert departure == pytest.approx(3.0, abs=1e-6)


def test_record_without_settled_part_fails():
    keep = TIME >= START - 0.5e-9
    with pytest.raises(MeasureError):
        railstep.departure_mv(TIME[keep], bumps(1e-3, 1e-3)[keep], START)


def test_record_cut_after_the_step_fails():
    keep = TIME < START + 20e-9
    with pytest.raises(MeasureError):
        railstep.departure_mv(TIME[keep], bumps(1e-3, 1e-3)[keep], START)


def test_word_range():
    time = np.arange(0, 40e-9, 0.05e-9)
    # word 0 before the first valid output, 8 until 20 ns, then 13
    word = np.where(time < 20e-9, 8, 13)
    word[time < 3e-9] = 0
    bits = [1.2 * ((word >> shift) & 1) for shift in (3, 2, 1, 0)]
    assert railstep.word_range(time, bits, 1.2) == (8, 13)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        railstep.load_record(str(tmp_path), "overrange", ["v(vin)", "v(xdut.vq)"])
    path = tmp_path / "overrange.txt"
    path.write_text("time v(vin) v(xdut.vq)\n0 0.49 1.1\n1e-10 0.49\n")
    with pytest.raises(MeasureError):
        railstep.load_record(str(tmp_path), "overrange", ["v(vin)", "v(xdut.vq)"])
    path.write_text("time v(vin)\n0 0.49\n1e-10 0.49\n")
    with pytest.raises(MeasureError):
        railstep.load_record(str(tmp_path), "overrange", ["v(vin)", "v(xdut.vq)"])
