import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import trim_bench, trim_check, trim_decks
from measure.codes import MeasureError
from measure.levels import LSB, VMID

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
SUPPLY = 1.2
RAIL = 1.1


def square_law(gate, drain, threshold, modulation):
    over = np.clip(gate - threshold, 0.0, None)
    current = np.where(drain < over, over * drain - drain ** 2 / 2, over ** 2 / 2)
    return current * (1 + modulation * drain)


def inverter(vin, threshold_n, threshold_p, modulation=0.05):
    """Output of a square-law inverter on RAIL, found by bisection."""
    low = np.zeros_like(vin)
    high = np.full_like(vin, RAIL)
    for _ in range(60):
        middle = 0.5 * (low + high)
        excess = (square_law(vin, middle, threshold_n, modulation)
                  - square_law(RAIL - vin, RAIL - middle, threshold_p, modulation))
        high = np.where(excess > 0, middle, high)
        low = np.where(excess > 0, low, middle)
    return 0.5 * (low + high)


def static_record(path, shift=0.0, code=16, next_code=17, start_pins=None, widths=None, gain=400.0, next_shift=0.005):
    """Sweep of an ideal converter along the static deck's plan.

    Level k's output rises through the tap at VMID + shift + (k - 8) LSB,
    or at the levels given by widths; the next code moves T8 up by next_shift.
    Level 8 is a square-law quantizer (window 0.5 V) and inverter (0.4 V).
    """
    corners, parts = trim_decks.sweep_plan(start_pins, code, next_code, SUPPLY)
    index = np.arange(corners[-1][0] + 1)
    vin = np.interp(index, [corner[0] for corner in corners], [corner[1] for corner in corners])
    levels = VMID + shift + (np.arange(1, 16) - 8) * LSB if widths is None else np.asarray(widths)
    offsets = np.zeros(len(index))
    if "next" in parts:
        offsets[parts["next"][0]:] = next_shift
    tap = np.full(len(index), 0.5 * RAIL)
    outputs = [0.5 * RAIL * (1 + np.tanh(gain * (vin - level - offsets) / RAIL)) for level in levels]
    # symmetric devices trip at the middle of their window
    # strong channel-length modulation holds the quantizer's gain near 20, as drawn
    q8 = inverter(vin - offsets - levels[7] + 0.5 * RAIL, 0.3, 0.3, 2.0)
    outputs[7] = inverter(q8, 0.35, 0.35)
    columns = [index.astype(float), vin, tap, np.full(len(index), RAIL), q8] + outputs
    names = ["v-sweep"] + trim_decks.STATIC_SAVED
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="", fmt="%.9e")
    return str(path), parts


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


def test_static_transitions_on_target(tmp_path):
    path, parts = static_record(tmp_path / "s.txt")
    figures = trim_bench.static_figures(path, parts, 27.0, 27.0)
    assert figures["t8"] == pytest.approx(VMID, abs=20e-6)
    assert figures["span"] == pytest.approx(14.0, abs=0.01)
    assert figures["dnl"] < 0.01
    assert figures["t8_next"] - figures["t8"] == pytest.approx(0.005, abs=20e-6)
    assert figures["windows"]["quantizer"] == pytest.approx(0.5, abs=0.01)
    assert figures["windows"]["inverter"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("cold, hot", [(2.0, -0.5), (0.5, -2.0), (-2.0, 0.7)])
def test_planted_shift_reads_in_drift(tmp_path, cold, hot):
    t8 = {}
    for temp, shift in ((27.0, 0.0), (-40.0, cold * LSB), (105.0, hot * LSB)):
        path, parts = static_record(tmp_path / f"s{temp:g}.txt", shift, next_code=None)
        t8[temp] = trim_bench.static_figures(path, parts, temp, 27.0)["t8"]
    assert trim_bench.worst_drift(t8, 27.0) == pytest.approx(2.0, abs=0.002)


def test_wide_code_reads_in_dnl(tmp_path):
    levels = VMID + (np.arange(1, 16) - 8) * LSB
    levels[10:] += 0.3 * LSB
    path, parts = static_record(tmp_path / "s.txt", widths=levels)
    figures = trim_bench.static_figures(path, parts, 27.0, 27.0)
    width = (levels[-1] - levels[0]) / 14
    assert figures["dnl"] == pytest.approx((1.3 * LSB - width) / width, abs=0.002)


def test_drift_temperature_gives_no_dnl(tmp_path):
    path, parts = static_record(tmp_path / "s.txt", next_code=None)
    figures = trim_bench.static_figures(path, parts, -40.0, 27.0)
    assert "dnl" not in figures and "span" in figures


def test_missing_crossing_fails(tmp_path):
    # T15 beyond the top of the sweep
    levels = VMID + (np.arange(1, 16) - 8) * LSB
    levels[14] = trim_decks.FULL_HIGH + 0.01
    path, parts = static_record(tmp_path / "s.txt", widths=levels)
    with pytest.raises(MeasureError, match="T15: no crossing"):
        trim_bench.static_figures(path, parts, 27.0, 27.0)


def test_next_code_out_of_reach_fails(tmp_path):
    path, parts = static_record(tmp_path / "s.txt", next_shift=0.05)
    with pytest.raises(MeasureError, match="next code"):
        trim_bench.static_figures(path, parts, 27.0, 27.0)


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        trim_bench.read_record(str(CASES / "trim_garbled.txt"))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        trim_bench.read_record(str(tmp_path / "absent.txt"))


def test_crossing_counts_once():
    vin = np.linspace(0.0, 1.0, 11)
    assert trim_bench.crossing(vin, vin, np.full(11, 0.55)) == pytest.approx(0.55)
    with pytest.raises(MeasureError, match="2 crossings"):
        trim_bench.crossing(vin, np.abs(vin - 0.5), np.full(11, 0.25))


def test_bracket():
    trim_bench.check_bracket(20, VMID - 0.002, VMID + 0.003)
    trim_bench.check_bracket(31, VMID - 0.002, None)
    with pytest.raises(MeasureError, match="not below"):
        trim_bench.check_bracket(20, VMID + 0.001, VMID + 0.006)
    with pytest.raises(MeasureError, match="not above"):
        trim_bench.check_bracket(20, VMID - 0.008, VMID - 0.002)


def test_sweep_plan_parts():
    corners, parts = trim_decks.sweep_plan([0.0] * 5, 21, 22, SUPPLY)
    index, vin, pins = zip(*corners)
    assert list(index) == list(range(len(corners)))
    assert vin[0] == pytest.approx(VMID) and pins[0] == [0.0] * 5
    first, last = parts["full"]
    full = np.array(vin[first:last])
    assert full[0] == pytest.approx(trim_decks.FULL_HIGH) and full[-1] == pytest.approx(trim_decks.FULL_LOW)
    steps = -np.diff(full)
    near = np.abs(full[1:] - VMID) < trim_decks.FINE_HALF - 1e-6
    assert np.allclose(steps[near], trim_decks.FINE_STEP)
    assert np.all(steps <= trim_decks.SWEEP_STEP + 1e-9)
    assert all(pin == trim_decks.code_levels(21, SUPPLY) for pin in pins[first:last])
    first, last = parts["next"]
    assert vin[first] == pytest.approx(trim_decks.NEXT_LOW) and vin[last - 1] == pytest.approx(trim_decks.NEXT_HIGH)
    assert all(pin == trim_decks.code_levels(22, SUPPLY) for pin in pins[first:last])


def test_static_deck_carries_the_plan():
    deck, parts = trim_decks.static_deck("h", "n", "board/harness.sp", -40, SUPPLY, 19)
    assert ".temp -40" in deck and '.include "board/harness.sp"' in deck
    assert "next" not in parts and "dc vindex 0 " in deck
    assert "btrim0 trim0_s 0 v = pwl(v(index), 0, 1.2," in deck
    assert "xbank.x" not in deck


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


def test_bench_without_corner_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run(
        [sys.executable, "-m", "measure.trim_bench"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0


def test_search_deck_holds_target():
    counts = {bit: 10 for bit in range(5)}
    deck, pattern, done_by, windows = trim_decks.search_deck("h", "n", "board/harness.sp", "s.vvp", 1.2, counts, 7)
    assert done_by == pytest.approx(trim_decks.falling_edge(windows[-1][1] + 1))
    assert f"vvin vin_s 0 {VMID}" in deck
    assert 'simulation="ivlng"' in deck and "s.vvp" in deck
    assert ".temp 27" in deck and "set xtrtol=7" in deck
    # the step is not held to 2 ns, and no pin or rail is given a starting value
    assert "tran 100n" in deck and " 0 100n" in deck
    assert ".ic" not in deck and ".nodeset" not in deck


def test_search_deck_at_the_old_limit():
    counts = {bit: 10 for bit in range(5)}
    deck, *_ = trim_decks.search_deck("h", "n", "harness.sp", "s.vvp", 1.2, counts, 7, 2e-9, None)
    assert "tran 2n" in deck and " 0 2n" in deck and "xtrtol" not in deck


def test_tester_pattern_edges():
    lines = trim_decks.tester_pattern(200e-9).splitlines()
    times = np.array([float(line.split()[0]) for line in lines])
    states = [line.split()[1:] for line in lines]
    assert np.all(np.diff(times) > 0)
    assert states[0] == ["0s", "1s", "0s"]
    clock = {time: state[0] for time, state in zip(times, states)}
    falling = [time for time, previous, state in zip(times[1:], states, states[1:]) if previous[0] == "1s" and state[0] == "0s"]
    assert falling[:3] == pytest.approx([trim_decks.falling_edge(index) for index in range(3)])
    assert clock[trim_decks.FIRST_EDGE] == "1s"
    reset = [state[1] for time, state in zip(times, states) if trim_decks.RESET[0] <= time < trim_decks.RESET[1]]
    assert reset and set(reset) == {"0s"}


def write_search_record(path, levels, done_from):
    time = np.linspace(0.0, 100e-9, 201)
    columns = [time, np.full(len(time), SUPPLY), np.where(time >= done_from, SUPPLY, 0.0)]
    for level in levels:
        columns.append(np.full(len(time), level))
    names = ["time", "v(vdd)", "v(done_d)"] + trim_decks.TRIM_NODES[:5]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="", fmt="%.9e")
    return str(path)


def test_search_result_reads_code(tmp_path):
    path = write_search_record(tmp_path / "s.txt", [1.2, 0.0, 0.0, 1.2, 1.2], 50e-9)
    assert trim_bench.search_result(path, 60e-9) == 19


def test_search_not_done_fails(tmp_path):
    path = write_search_record(tmp_path / "s.txt", [1.2, 0.0, 0.0, 0.0, 0.0], 80e-9)
    with pytest.raises(MeasureError, match="not done"):
        trim_bench.search_result(path, 60e-9)


def test_same_sample_passes_and_a_different_draw_fails():
    text = (CASES / "trim_static.log").read_text()
    other = text.replace("-2.2500000000e-04", "-2.2600000000e-04")
    draw = trim_bench.mismatch_draw(text, "static_27")
    trim_bench.check_same_sample({"search": draw, "static_27": draw})
    with pytest.raises(MeasureError, match="xmpb"):
        trim_bench.check_same_sample({"search": draw, "static_27": trim_bench.mismatch_draw(other, "static_27")})


def test_bank_witness_must_agree():
    draw = [1e-4, -2e-4]
    witness = {"v(xdut.xbank.q8)": 0.01717, "v(xdut.vq)": 0.9174}
    trim_bench.check_same_sample({"search": draw, "static_27": draw},
                                 {"search": witness, "static_27": dict(witness)})
    moved = dict(witness, **{"v(xdut.xbank.q8)": 0.01727})
    with pytest.raises(MeasureError, match="q8"):
        trim_bench.check_same_sample({"search": draw, "static_27": draw}, {"search": witness, "static_27": moved})
    with pytest.raises(MeasureError, match="only one"):
        trim_bench.check_same_sample({"search": draw}, {"search": witness})


def test_deck_without_draw_fails():
    # a log of the former ramps, which printed the bank's own devices and no xmpb
    text = (CASES / "trim_full_ramp.log").read_text()
    with pytest.raises(MeasureError, match="xmpb"):
        trim_bench.mismatch_draw(text, "ramp")
    with pytest.raises(MeasureError):
        trim_bench.check_same_sample({})


def test_no_bench_names_a_device_in_the_bank():
    counts = {bit: 10 for bit in range(5)}
    search, *_ = trim_decks.search_deck("h", "n", "harness.sp", "s.vvp", 1.2, counts, 7)
    static, _ = trim_decks.static_deck("h", "n", "harness.sp", 27, 1.2, 16, 17, [0.0] * 5)
    for text in (search, static, (ROOT / "benches" / "bank_dc.sp").read_text()):
        assert "@n.xdut.xbank" not in text.lower() and "@n.xdut.xq" not in text.lower()
        assert "@n.xdut.xf" not in text.lower()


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


def test_start_held_past_done_keeps_the_code(tmp_path):
    binary = tmp_path / "held.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "trim_search_held_start_tb.sv"),
                    str(ROOT / "rtl" / "trim_search.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == [
        "done code 19", "held code 19 done 1", "restarted code 16 done 0", "done code 19"]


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
    columns = [time, np.full(len(time), SUPPLY), done, np.full(len(time), SUPPLY)]
    for bit in range(4, -1, -1):
        columns.append(SUPPLY * ((code >> bit) & 1))
    names = ["time", "v(vdd)", "v(done_d)", "v(d3)"] + trim_decks.TRIM_NODES[:5]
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


def test_decision_record_and_tester_time(tmp_path):
    windows = trim_decks.sample_windows({bit: 10 for bit in range(5)}, 7)
    path = write_timeline_record(tmp_path / "good.txt", windows)
    samples, codes = trim_bench.decision_record(path, windows)
    assert samples == ["1111111"] * 5
    assert codes == [24, 28, 30, 31, 31]
    expected = trim_decks.falling_edge(windows[-1][1]) - trim_decks.START_HIGH[0]
    assert trim_bench.tester_time(path) == pytest.approx(expected, abs=3e-9)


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


def test_slow_ramp_steps_on_clock_edges():
    points, stop, begin = trim_check.ramp_points(VMID)
    times, values = zip(*points)
    edges = begin + 2 * trim_check.PERIOD + trim_check.PERIOD * np.arange(60)
    steps = np.diff(np.interp(edges, times, values))
    assert np.allclose(steps[steps > 1e-9], trim_check.RAMP_STEP, atol=1e-9)
    assert trim_check.RAMP_STEP <= 0.25e-3
    assert values[0] == pytest.approx(VMID - trim_check.RAMP_HALF)
    assert values[-1] == pytest.approx(VMID + trim_check.RAMP_HALF)


def test_slow_ramp_check_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError, match="PDK_ROOT"):
        trim_check.spice_environment(str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError, match="no compiled models"):
        trim_check.spice_environment(str(tmp_path))


def test_several_temperatures_must_each_have_run():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27\nDoing analysis at TEMP = -40.000000 and TNOM = 27\n"
    trim_bench.check_temperature(log, (27.0, -40.0))
    with pytest.raises(MeasureError, match="not at"):
        trim_bench.check_temperature(log, (27.0, -40.0, 105.0))
