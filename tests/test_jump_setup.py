import numpy as np
import pytest

from measure import jump, jump_setup
from measure.codes import MeasureError

LOW = jump.VMID - 0.26
HIGH = jump.VMID + 0.26
SETUPS = [0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.5, 2.5, 3.5]
PERIOD = 2e-9
FIRST = 5e-9


def stimulus(setups=SETUPS):
    """VIN on a 10 ps grid: full-scale steps ending setup ahead of every other rising edge."""
    time = np.arange(0, FIRST + 4e-9 * 2 * len(setups) + 4e-9, 10e-12)
    vin = np.full_like(time, LOW)
    ends = []
    level = LOW
    for slot, setup in enumerate(np.repeat(setups, 2)):
        end = FIRST + 4e-9 * slot - setup * 1e-9
        target = HIGH if level == LOW else LOW
        ramp = (time >= end - 0.1e-9) & (time < end)
        vin[ramp] = level + (target - level) * (time[ramp] - (end - 0.1e-9)) / 0.1e-9
        vin[time >= end] = target
        ends.append(end)
        level = target
    edges = np.arange(1e-9, time[-1] - PERIOD, PERIOD)
    return time, vin, edges


def converter(time, vin, edges, needed):
    """Codes of an ideal converter that reads the input as it stood `needed` before each edge."""
    seen = np.interp(edges - needed, time, vin)
    return np.where(seen > jump.VMID, 15, 0)


def measured(needed):
    time, vin, edges = stimulus()
    crossings, _ = jump_setup.input_steps(time, vin)
    setups, step = jump_setup.sample_setups(edges, crossings)
    kept = step >= 0
    codes = converter(time, vin, edges, needed)[kept]
    targets = jump_setup.settled_inputs(time, vin, crossings, step[kept])
    expected, _ = jump.expected_words(targets, codes)
    return jump_setup.figures(setups[kept], codes, expected)


def test_shortest_lead_brackets_the_converter():
    result = measured(0.5e-9)
    # setups are read at mid-scale, 50 ps after the ramp starts
    assert result["setup_ns"] == pytest.approx(0.55, abs=0.01)
    assert result["wrong_setup_ns"] == pytest.approx(0.45, abs=0.01)
    assert result["wrong_words"] == 6


def test_steps_are_found_both_ways():
    time, vin, _ = stimulus()
    crossings, directions = jump_setup.input_steps(time, vin)
    assert len(crossings) == 2 * len(SETUPS)
    assert list(directions[:4]) == [1, -1, 1, -1]


def test_leads_beyond_a_clock_also_test_the_edge_before():
    time, vin, edges = stimulus()
    crossings, _ = jump_setup.input_steps(time, vin)
    setups, step = jump_setup.sample_setups(edges, crossings)
    assert np.any(np.isclose(setups[step >= 0], 0.55e-9, atol=0.01e-9))
    assert np.any(np.isclose(setups[step >= 0], 2.55e-9, atol=0.01e-9))


def test_every_word_right_has_no_figure():
    with pytest.raises(MeasureError, match="shorter setups"):
        measured(0.0)


def test_wrong_word_at_the_longest_lead_fails():
    with pytest.raises(MeasureError, match="longest setup"):
        jump_setup.shortest_setup([0.2e-9, 0.5e-9, 3.5e-9], [True, False, True])


def test_step_right_after_an_edge_fails():
    time, vin, edges = stimulus([0.2, 1.8])
    crossings, _ = jump_setup.input_steps(time, vin)
    with pytest.raises(MeasureError, match="after the sampling edge"):
        jump_setup.sample_setups(edges, crossings)


def test_input_that_never_steps_fails():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasureError):
        jump_setup.input_steps(time, np.full_like(time, LOW))
