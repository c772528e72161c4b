import numpy as np
import pytest

from measure import settle
from measure.trim_decks import settle_counts
from measure.codes import MeasureError

SOURCE = """module trim_search #(
  parameter int SETTLE4 = 100,
  parameter int SETTLE3 = 80,
  parameter int SETTLE2 = 60,
  parameter int SETTLE1 = 40,
  parameter int SETTLE0 = 20,
  parameter int SAMPLES = 7
) ();
"""
COUNTS = {4: 100, 3: 80, 2: 60, 1: 40, 0: 20}
CODES = [0, 16, 8, 4, 2, 1, 16, 24, 28, 30, 31, 16, 24]
HOLD = 16e-6
EDGE = 1e-9
SUPPLY = 1.2
CODE_STEP = 11.4e-3
TAU = 1.5e-6
# overshoot after each step, as a fraction of the step
OVERSHOOT = 0.1


def record(codes=CODES, hold=HOLD, tau=TAU, creep=0.0):
    """Tester pins and a rail that overshoots each step and decays with tau."""
    time = np.arange(0.0, len(codes) * hold, 10e-9)
    steps = [hold * index for index in range(1, len(codes))]
    for at in steps:
        time = np.append(time, [at, at + EDGE])
    time = np.unique(time)

    code = np.full(len(time), codes[0])
    vq = np.full(len(time), 0.9 + CODE_STEP * codes[0])
    for at, before, after in zip(steps, codes, codes[1:]):
        later = time >= at + EDGE
        code[later] = after
        size = CODE_STEP * (after - before)
        vq[later] = 0.9 + CODE_STEP * after + OVERSHOOT * size * np.exp(-(time[later] - at) / tau)
    vq += creep * time
    pins = [SUPPLY * ((code >> bit) & 1) for bit in range(4, -1, -1)]
    return time, pins, vq


def expected_residue(bit, size_codes):
    return OVERSHOOT * CODE_STEP * size_codes * np.exp(-COUNTS[bit] * settle.SEARCH_PERIOD / TAU)


def test_counts_are_read_from_the_source():
    assert settle_counts(SOURCE) == (COUNTS, 7)


def test_missing_or_zero_count_fails():
    with pytest.raises(ValueError):
        settle_counts(SOURCE.replace("SETTLE2", "SETTLE_2"))
    with pytest.raises(ValueError, match="SETTLE0 is 0"):
        settle_counts(SOURCE.replace("SETTLE0 = 20", "SETTLE0 = 0"))


def test_steps_and_their_bits():
    time, pins, _ = record()
    steps = settle.find_steps(time, pins)
    assert [(before, after) for _, before, after in steps] == list(zip(CODES, CODES[1:]))
    assert steps[0][0] == pytest.approx(HOLD + 0.5 * EDGE, abs=1e-12)
    bits = [settle.step_bit(before, after) for _, before, after in steps]
    assert bits == [4, 3, 2, 1, 0, 4, 3, 2, 1, 0, 4, 3]
    assert settle.step_bit(24, 20) == 2
    assert settle.step_bit(22, 21) == 0


@pytest.mark.parametrize("before, after", [(16, 20), (24, 30), (8, 0), (21, 31), (16, 16 + 8 + 4)])
def test_steps_the_search_never_makes_fail(before, after):
    with pytest.raises(MeasureError):
        settle.step_bit(before, after)


def test_known_exponential_gives_its_residue():
    time, pins, vq = record()
    results = settle.residues(time, vq, settle.find_steps(time, pins), COUNTS)
    # 0 to 16 is the largest step that a bit 4 interval covers
    assert max(result["residue"] for result in results) == pytest.approx(expected_residue(4, 16), rel=1e-3)
    first = results[0]
    assert first["settled"] == pytest.approx(TAU * np.log(OVERSHOOT * 16 * CODE_STEP / settle.RESIDUE_LIMIT), rel=1e-3)
    last = results[-1]
    assert (last["before"], last["after"], last["bit"]) == (16, 24, 3)
    assert last["residue"] == pytest.approx(expected_residue(3, 8), rel=1e-3)


def test_record_that_ends_inside_an_interval_fails():
    time, pins, vq = record()
    keep = time <= time[-1] - HOLD + 2e-6
    with pytest.raises(MeasureError):
        settle.residues(time[keep], vq[keep], settle.find_steps(time[keep], pins_at(pins, keep)), COUNTS)


def test_hold_shorter_than_an_interval_fails():
    time, pins, vq = record(hold=3e-6)
    with pytest.raises(MeasureError):
        settle.residues(time, vq, settle.find_steps(time, pins), COUNTS)


def test_rail_still_moving_at_the_end_of_a_hold_fails():
    time, pins, vq = record(creep=300.0)
    with pytest.raises(MeasureError):
        settle.residues(time, vq, settle.find_steps(time, pins), COUNTS)


def test_whole_post(tmp_path, monkeypatch, capsys):
    time, pins, vq = record()
    rows = np.column_stack([time, *pins, vq])
    names = "time " + " ".join(settle.PINS) + " v(vq)"
    np.savetxt(tmp_path / "settle.txt", rows, header=names, comments="")
    source = tmp_path / "trim_search.sv"
    source.write_text(SOURCE)
    monkeypatch.setattr(settle, "SEARCH_SOURCE", str(source))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settle.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["residue_mv"]) == pytest.approx(1e3 * expected_residue(4, 16), rel=1e-3)
    assert set(figures) == {"residue_mv"} | {f"settle_bit{bit}_us" for bit in range(5)}


def pins_at(pins, keep):
    return [pin[keep] for pin in pins]
