import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import trim_bench, trim_decks
from measure.codes import LSB, MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
SUPPLY = 1.2


def ideal_codes(vin, shift):
    levels = trim_decks.VMID + shift + (np.arange(1, 16) - 8) * LSB
    return np.searchsorted(levels, vin, side="right")


def write_record(path, shift, full=False, start=0.0, drift=False):
    """Ideal converter on a trim ramp: word of edge n on D from edge n + 1."""
    if drift:
        points, stop, begin = trim_decks.ramp_points(start, full, trim_decks.DRIFT_STEP, trim_decks.DRIFT_HALF)
    else:
        points, stop, begin = trim_decks.ramp_points(start, full)
    point_times, point_values = zip(*points)
    time = np.arange(0.0, stop, 25e-12)
    vin = np.interp(time, point_times, point_values)
    phase = np.mod(time - trim_decks.FIRST_EDGE, trim_decks.PERIOD)
    clock = np.where((time >= trim_decks.FIRST_EDGE) & (phase < 0.5 * trim_decks.PERIOD), SUPPLY, 0.0)

    edges = trim_decks.FIRST_EDGE + trim_decks.PERIOD * np.arange(int(stop / trim_decks.PERIOD) + 1)
    codes = ideal_codes(np.interp(edges, point_times, point_values), shift)
    word = np.zeros(len(time), dtype=int)
    for index in range(len(edges) - 1):
        word[time >= edges[index + 1] + 0.3e-9] = codes[index]
    bits = [SUPPLY * ((word >> bit) & 1) for bit in (3, 2, 1, 0)]

    columns = np.column_stack([time, vin, clock, np.full(len(time), SUPPLY)] + bits)
    names = ["time", "v(vin)", "v(clk)", "v(vdd)", "v(d3)", "v(d2)", "v(d1)", "v(d0)"]
    np.savetxt(path, columns, header=" ".join(names), comments="", fmt="%.9e")
    return path, begin


def t8_of(record):
    path, begin = record
    vin, codes = trim_bench.ramp_samples(str(path), begin)
    return trim_bench.first_crossing(vin, codes)


def test_right_temperature_passes():
    text = (CASES / "trim_wrong_temperature.log").read_text()
    trim_bench.check_temperature(text, 27.0)


def test_wrong_temperature_fails():
    text = (CASES / "trim_wrong_temperature.log").read_text()
    with pytest.raises(MeasureError, match="not -40"):
        trim_bench.check_temperature(text, -40.0)


def test_log_without_temperature_fails():
    with pytest.raises(MeasureError):
        trim_bench.check_temperature("Circuit: quatiq\nNo. of Data Rows : 10\n", 27.0)


def test_transition_on_target(tmp_path):
    t8 = t8_of(write_record(tmp_path / "zero.txt", 0.0))
    assert abs(t8 - trim_decks.VMID) < 0.6e-3


@pytest.mark.parametrize("cold, hot", [(2.0, -0.5), (0.5, -2.0), (-2.0, 0.7)])
def test_planted_shift_reads_in_drift(tmp_path, cold, hot):
    t8 = {
        27.0: t8_of(write_record(tmp_path / "r27.txt", 0.0)),
        -40.0: t8_of(write_record(tmp_path / "rm40.txt", cold * LSB, drift=True)),
        105.0: t8_of(write_record(tmp_path / "r105.txt", hot * LSB, drift=True)),
    }
    assert trim_bench.worst_drift(t8, 27.0) == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("shift", [1.4, -1.4])
def test_error_within_reach_of_the_fine_ramp(tmp_path, shift):
    t8 = t8_of(write_record(tmp_path / "r27.txt", shift * LSB))
    assert (t8 - trim_decks.VMID) / LSB == pytest.approx(shift, abs=0.05)


@pytest.mark.parametrize("shift", [1.7, -1.7])
def test_error_beyond_the_fine_ramp_fails(tmp_path, shift):
    with pytest.raises(MeasureError):
        t8_of(write_record(tmp_path / "r27.txt", shift * LSB))


def test_full_ramp_span_and_dnl(tmp_path):
    # every level a quarter step above a sample
    path, begin = write_record(tmp_path / "full.txt", 0.0105, full=True)
    vin, codes = trim_bench.ramp_samples(str(path), begin)
    figures = trim_bench.ramp_figures(vin, codes, full=True)
    assert figures["span"] == pytest.approx(14.0, abs=0.05)
    assert figures["dnl"] < 0.05
    assert figures["t8"] == pytest.approx(trim_decks.VMID + 0.0105, abs=0.6e-3)
    assert figures["t1"] == pytest.approx(trim_decks.VMID + 0.0105 - 7 * LSB, abs=0.6e-3)


def test_full_ramp_reaches_the_widest_span():
    points, _, _ = trim_decks.ramp_points(0.0, full=True)
    values = [value for _, value in points]
    assert min(values) <= 0.304 - 2 * LSB
    assert max(values) >= 0.738 + 2 * LSB


def test_full_ramp_without_margin_fails(tmp_path):
    # T1 10 mV above the ramp's start
    path, begin = write_record(tmp_path / "low.txt", trim_decks.FULL_LOW + 0.010 + 7 * LSB - trim_decks.VMID, full=True)
    vin, codes = trim_bench.ramp_samples(str(path), begin)
    with pytest.raises(MeasureError, match="2 LSB beyond"):
        trim_bench.ramp_figures(vin, codes, full=True)


def test_missing_crossing_fails(tmp_path):
    # every transition far above the short ramp
    path = write_record(tmp_path / "low.txt", 0.2)
    with pytest.raises(MeasureError, match="no crossing"):
        t8_of(path)


def test_crossing_before_the_ramp_fails(tmp_path):
    path = write_record(tmp_path / "high.txt", -0.2)
    with pytest.raises(MeasureError, match="below the start"):
        t8_of(path)


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        trim_bench.ramp_samples(str(CASES / "trim_garbled.txt"), 0.0)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        trim_bench.ramp_samples(str(tmp_path / "absent.txt"), 0.0)


def test_trim_code_msb_first():
    assert trim_bench.trim_code([1.2, 0.0, 0.0, 1.19, 1.2], SUPPLY) == 19
    assert trim_bench.trim_code([0.0, 1.2, 1.2, 0.01, 0.0], SUPPLY) == 12
    with pytest.raises(MeasureError):
        trim_bench.trim_code([1.2, 0.6, 0.0, 0.0, 0.0], SUPPLY)


def test_settle_counts_from_source():
    counts, samples = trim_decks.settle_counts((ROOT / "rtl" / "trim_search.sv").read_text())
    assert samples == 7
    assert set(counts) == {0, 1, 2, 3, 4}
    windows = trim_decks.sample_windows({4: 20, 3: 17, 2: 14, 1: 11, 0: 7}, 7)
    assert windows == [(21, 27), (45, 51), (66, 72), (84, 90), (98, 104)]
    with pytest.raises(ValueError):
        trim_decks.settle_counts("module trim_search; endmodule")


def test_fine_ramp_step_on_clock_edges():
    points, _, begin = trim_decks.ramp_points(0.0, full=False)
    assert begin > trim_decks.FIRST_EDGE
    times, values = zip(*points)
    edges = trim_decks.FIRST_EDGE + trim_decks.PERIOD * np.arange(200)
    steps = np.diff(np.interp(edges, times, values))
    rising = steps[steps > 0]
    assert np.allclose(rising, trim_decks.FINE_STEP, atol=1e-9)
    assert values[0] == pytest.approx(trim_decks.VMID - 1.5 * LSB)
    assert values[-1] == pytest.approx(trim_decks.VMID + 1.5 * LSB)


def test_drift_ramp_reaches_further():
    points, _, _ = trim_decks.ramp_points(0.0, False, trim_decks.DRIFT_STEP, trim_decks.DRIFT_HALF)
    times, values = zip(*points)
    assert values[0] == pytest.approx(trim_decks.VMID - 2.5 * LSB)
    assert values[-1] == pytest.approx(trim_decks.VMID + 2.5 * LSB)


def test_bench_without_corner_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run(
        [sys.executable, "-m", "measure.trim_bench"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0


def pwl_of(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    fields = line[line.index("pwl(") + 4: line.rindex(")")].split()
    times = [float(value.rstrip("n")) * 1e-9 for value in fields[0::2]]
    return np.array(times), np.array([float(value) for value in fields[1::2]])


def test_search_deck_holds_target():
    counts = {bit: 10 for bit in range(5)}
    deck, done_by, windows = trim_decks.search_deck("h", "n", "t", "s.vvp", 1.2, 3.3, counts, 7)
    assert done_by == pytest.approx(trim_decks.falling_edge(windows[-1][1] + 1))
    assert f"vvin vin_s 0 {trim_decks.VMID}" in deck
    assert 'simulation="ivlng"' in deck and "s.vvp" in deck
    assert ".temp 27" in deck


def test_drift_ramp_takes_the_coarse_step():
    deck, begin = trim_decks.ramp_deck("h", "n", "t", 1.2, 3.3, 19, -40, False, "r.txt")
    times, values = pwl_of(deck, "vvin")
    edges = begin + trim_decks.PERIOD * np.arange(60)
    steps = np.diff(np.interp(edges, times, values))
    assert np.allclose(steps[steps > 0], trim_decks.DRIFT_STEP, atol=1e-9)


def test_ramp_deck_leads_into_ramp():
    deck, begin = trim_decks.ramp_deck("h", "n", "t", 1.2, 3.3, 19, 27, False, "r.txt")
    times, values = pwl_of(deck, "vvin")
    assert np.all(np.diff(times) > 0)
    low = trim_decks.VMID - trim_decks.FINE_HALF
    # lead-in samples at the low end, then 0.5 mV a clock
    edges = begin + trim_decks.PERIOD * np.arange(6)
    assert np.interp(edges[:3], times, values) == pytest.approx([low] * 3)
    assert np.interp(edges[3], times, values) - low == pytest.approx(trim_decks.FINE_STEP, abs=1e-9)
    assert ".temp 27" in deck
    # code 19 on the trim pins
    assert "vtrim4 trim4_d 0 1.2" in deck and "vtrim3 trim3_d 0 0" in deck and "vtrim0 trim0_d 0 1.2" in deck


def write_search_record(path, levels, done_from):
    time = np.linspace(0.0, 100e-9, 201)
    columns = [time, np.full(len(time), SUPPLY), np.where(time >= done_from, SUPPLY, 0.0)]
    for level in levels:
        columns.append(np.full(len(time), level))
    names = ["time", "v(vdd)", "v(done_d)", "v(trim4_d)", "v(trim3_d)", "v(trim2_d)", "v(trim1_d)", "v(trim0_d)"]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="", fmt="%.9e")
    return str(path)


def test_search_result_reads_code(tmp_path):
    path = write_search_record(tmp_path / "s.txt", [1.2, 0.0, 0.0, 1.2, 1.2], 50e-9)
    assert trim_bench.search_result(path, 60e-9) == 19


def test_search_not_done_fails(tmp_path):
    path = write_search_record(tmp_path / "s.txt", [1.2, 0.0, 0.0, 0.0, 0.0], 80e-9)
    with pytest.raises(MeasureError, match="not done"):
        trim_bench.search_result(path, 60e-9)


def test_windows_from_the_operating_point():
    rail, windows = trim_bench.conduction_windows((CASES / "trim_full_ramp.log").read_text())
    assert rail == pytest.approx(1.0)
    assert windows["quantizer"] == pytest.approx(0.35)
    assert windows["inverter"] == pytest.approx(0.20)


def test_windows_missing_threshold_fails():
    text = (CASES / "trim_full_ramp.log").read_text()
    text = "\n".join(line for line in text.splitlines() if "xfp8" not in line or "delvto" in line)
    with pytest.raises(MeasureError, match="inverter"):
        trim_bench.conduction_windows(text)


def draw_of(text, deck="ramp"):
    return trim_bench.mismatch_draw(text, deck)


def test_same_sample_passes_and_a_different_draw_fails():
    text = (CASES / "trim_full_ramp.log").read_text()
    other = text.replace("-1.2500000000e-03", "-1.2600000000e-03")
    trim_bench.check_same_sample({"search": draw_of(text), "ramp_27": draw_of(text)})
    with pytest.raises(MeasureError, match="xfn8"):
        trim_bench.check_same_sample({"search": draw_of(text), "ramp_27": draw_of(other)})
    with pytest.raises(MeasureError, match="xfn8"):
        trim_bench.check_same_sample({"search": draw_of(other), "ramp_27": draw_of(text), "ramp_m40": draw_of(text)})


def test_deck_without_draw_fails():
    text = (CASES / "trim_full_ramp.log").read_text()
    text = "\n".join(line for line in text.splitlines() if "xmpa" not in line)
    with pytest.raises(MeasureError, match="xmpa"):
        draw_of(text)
    with pytest.raises(MeasureError):
        trim_bench.check_same_sample({})


def test_converter_clock_pulses_only_around_samples():
    windows = [(21, 27), (45, 51)]
    points = trim_decks.gated_clock(windows, SUPPLY)
    times, values = map(np.array, zip(*points))
    assert np.all(np.diff(times) > 0)
    rising = times[1:][(values[1:] > 0.5 * SUPPLY) & (values[:-1] < 0.5 * SUPPLY)]
    indices = np.round((rising - trim_decks.FIRST_EDGE) / trim_decks.SEARCH_PERIOD).astype(int)
    lead = trim_decks.SAMPLE_LEAD
    assert indices.tolist() == list(range(21 - lead, 28)) + list(range(45 - lead, 52))
    # high for half a period
    assert np.interp(rising[0] + 0.25 * trim_decks.SEARCH_PERIOD, times, values) == pytest.approx(SUPPLY)
    assert np.interp(rising[0] + 0.75 * trim_decks.SEARCH_PERIOD, times, values) == pytest.approx(0.0)


def run_search_rtl(tmp_path):
    """Edges on which the search itself samples, from Icarus."""
    binary = tmp_path / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "trim_search_tb.sv"),
                    str(ROOT / "rtl" / "trim_search.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    return [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("sample ")]


def test_windows_match_the_search(tmp_path):
    counts, samples = trim_decks.settle_counts((ROOT / "rtl" / "trim_search.sv").read_text())
    sampled = run_search_rtl(tmp_path)
    expected = [edge for first, last in trim_decks.sample_windows(counts, samples) for edge in range(first, last + 1)]
    assert sampled == expected


def write_timeline_record(path, windows, shift=0):
    """Trim pins of a search whose decisions fall shift edges after each window."""
    time = np.arange(0.0, trim_decks.falling_edge(windows[-1][1] + 4), 1e-9)
    code = np.full(len(time), 16)
    done = np.zeros(len(time))
    value = 16
    for bit, (_, last) in zip(range(4, -1, -1), windows):
        # keep every bit
        if bit > 0:
            value |= 1 << (bit - 1)
        change = time > trim_decks.falling_edge(last + shift) + 1e-9
        code[change] = value
        if bit == 0:
            done[change] = SUPPLY
    columns = [time, np.full(len(time), SUPPLY), done]
    for bit in range(4, -1, -1):
        columns.append(SUPPLY * ((code >> bit) & 1))
    names = ["time", "v(vdd)", "v(done_d)", "v(trim4_d)", "v(trim3_d)", "v(trim2_d)", "v(trim1_d)", "v(trim0_d)"]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="", fmt="%.9e")
    return str(path)


@pytest.mark.parametrize("shift", [-1, 1])
def test_decisions_off_the_windows_fail(tmp_path, shift):
    windows = trim_decks.sample_windows({bit: 10 for bit in range(5)}, 7)
    good = write_timeline_record(tmp_path / "good.txt", windows)
    done_by = trim_decks.falling_edge(windows[-1][1] + 1)
    assert trim_bench.search_result(good, done_by, windows) == 31
    bad = write_timeline_record(tmp_path / "bad.txt", windows, shift)
    with pytest.raises(MeasureError):
        trim_bench.search_result(bad, trim_decks.falling_edge(windows[-1][1] + 2), windows)


def test_search_that_did_not_load_fails(tmp_path):
    runner = trim_bench.Runner(str(tmp_path))
    log = open(tmp_path / "search.log", "w")
    log.write("Doing analysis at TEMP = 27.000000\n"
              "trim_search.vvp: Unable to open input file.\n"
              "Instance: asearch   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.\n")
    log.flush()
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    with pytest.raises(MeasureError, match="ngspice failed"):
        runner.finish(("search", process, log), 27.0)
