import numpy as np
import pytest

from measure import codes as c
from measure import ramp
from measure.levels import LSB
from measure.sampling import converter_samples, rising_edges

MIDDLE = 0.48
LEVELS = MIDDLE + (np.arange(1, 16) - 8) * LSB
PERIOD = 2e-9
VDD = 1.2


def rising(samples, low=MIDDLE - 0.26, high=MIDDLE + 0.26):
    return np.linspace(low, high, samples)


def test_clean_ramp():
    vin = rising(261)
    result = ramp.figures(vin, np.searchsorted(LEVELS, vin, side="right"))
    assert result["codes"] == 16
    assert result["reversals"] == 0
    assert result["span_rise_lsb"] == pytest.approx(14.0, abs=0.2)
    assert result["t8_rise_v"] == pytest.approx(MIDDLE, abs=0.0021)
    assert result["narrowest_code_samples"] == pytest.approx(10.0, abs=1.01)


def test_margin_beyond_the_end_levels():
    vin = rising(261)
    result = ramp.figures(vin, np.searchsorted(LEVELS, vin, side="right"))
    # T1 at 0.34 V, T15 at 0.62 V, ramp from 0.22 to 0.74 V
    assert result["margin_lsb"] == pytest.approx(6.0, abs=0.1)


@pytest.mark.parametrize("low, high", [(MIDDLE - 0.15, MIDDLE + 0.26), (MIDDLE - 0.26, MIDDLE + 0.15)])
def test_ramp_short_of_1_lsb_beyond_either_end_fails(low, high):
    vin = rising(261, low, high)
    with pytest.raises(c.MeasureError, match="LSB beyond"):
        ramp.figures(vin, np.searchsorted(LEVELS, vin, side="right"))


def test_missing_code_is_counted():
    vin = rising(261)
    codes = np.searchsorted(LEVELS, vin, side="right")
    codes[codes == 9] = 10
    assert ramp.figures(vin, codes)["codes"] == 15


def test_each_reversal_counts():
    vin = rising(261)
    codes = np.searchsorted(LEVELS, vin, side="right")
    codes[int(np.flatnonzero(codes == 9)[0])] = 7
    assert ramp.figures(vin, codes)["reversals"] == 1
    codes[int(np.flatnonzero(codes == 4)[-1])] = 2
    assert ramp.figures(vin, codes)["reversals"] == 2


@pytest.mark.parametrize("vin", [
    np.concatenate([np.linspace(0.2, 0.8, 60), np.linspace(0.8, 0.2, 60)[1:]]),
    np.linspace(0.8, 0.2, 100),
])
def test_record_that_is_no_rising_ramp_fails(vin):
    with pytest.raises(c.MeasureError, match="rising ramp"):
        ramp.figures(vin, np.searchsorted(LEVELS, vin, side="right"))


def synthetic_record(latency, step=0.02):
    # converter whose word of edge n appears after edge n + latency
    edges = 1e-9 + PERIOD * np.arange(40)
    time = np.arange(0, edges[-1] + PERIOD, 10e-12)
    clock = np.where(((time - 1e-9) % PERIOD) < PERIOD / 2, VDD, 0.0) * (time >= 1e-9)
    vin = 0.205 + step * (time - 1e-9) / PERIOD
    sampled = np.searchsorted(LEVELS, np.interp(edges, time, vin), side="right")
    word = np.zeros_like(time, dtype=int)
    for n, code in enumerate(sampled):
        start = edges[n] + latency * PERIOD + 0.2e-9
        word[time >= start] = code
    bits = [VDD * ((word >> b) & 1) for b in (3, 2, 1, 0)]
    return time, vin, clock, bits


def test_edges_are_found_once_each():
    time, _, clock, _ = synthetic_record(1)
    edges = rising_edges(time, clock)
    assert len(edges) == 40
    assert np.allclose(np.diff(edges), PERIOD, rtol=1e-3)


def test_latency_aligns_code_with_its_input():
    time, vin, clock, bits = synthetic_record(1)
    vin_at, codes, _ = converter_samples(time, vin, clock, bits, VDD)
    assert np.array_equal(codes, np.searchsorted(LEVELS, vin_at, side="right"))
    # reading with the wrong latency shifts every code by one sample
    time, vin, clock, bits = synthetic_record(2)
    vin_at, codes, _ = converter_samples(time, vin, clock, bits, VDD)
    assert not np.array_equal(codes, np.searchsorted(LEVELS, vin_at, side="right"))


def test_still_clock_fails():
    time = np.linspace(0, 1e-7, 1000)
    with pytest.raises(c.MeasureError):
        converter_samples(time, time, np.zeros_like(time), [time] * 4, VDD)
