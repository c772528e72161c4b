import numpy as np
import pytest

from measure import startup
from measure.codes import MeasureError

TIME = np.linspace(0, 6e-6, 6001)
TAU = 0.3e-6


def record(peak=1.25, final=1.10, ramp=1e-6, settle_from=1e-6, bias_at=0.0):
    vddh = np.clip(TIME / ramp, 0, 1) * 3.3
    vdd = np.clip(TIME / ramp, 0, 1) * 1.2
    vref = np.clip(TIME / ramp, 0, 1) * 1.2
    bias = -10e-6 * np.clip((TIME - bias_at) / 1e-7, 0, 1)
    vq = np.where(TIME < settle_from, peak * TIME / settle_from,
                  final + (peak - final) * np.exp(-(TIME - settle_from) / TAU))
    vtap = np.clip(TIME / ramp, 0, 1) * 0.55
    return TIME, {"v(vddh)": vddh, "v(vdd)": vdd, "v(vref)": vref, "i(vbias)": bias, "v(vq)": vq,
                  "v(vtap)": vtap}


def expected_settle(peak=1.25, final=1.10, ramp=1e-6, settle_from=1e-6):
    entered = settle_from + TAU * np.log((peak - final) / (startup.BAND * final))
    # VREF is the last input to arrive on this ramp, at 1.18 V of 1.2 V
    return entered - 1.18 / 1.2 * ramp


def write(folder, case, time, signals):
    rows = np.column_stack([time] + [signals[name] for name in startup.COLUMNS[1:]])
    np.savetxt(folder / f"startup_{case}.txt", rows, header=" ".join(startup.COLUMNS), comments="")


def test_known_waveform():
    peak, settle, final = startup.case_figures(*record())
    assert peak == pytest.approx(1.25, abs=1e-6)
    assert final == pytest.approx(1.10, abs=1e-4)
    assert settle == pytest.approx(expected_settle(), abs=5e-9)


def test_late_input_starts_the_clock():
    # the bias current arriving at 2 us, after VDDH, is where settling is timed from
    time, signals = record(settle_from=2.5e-6, bias_at=2e-6)
    _, settle, _ = startup.case_figures(time, signals)
    arrived = 2e-6 + 0.99 * 1e-7
    assert settle == pytest.approx(2.5e-6 + TAU * np.log(0.15 / 0.0055) - arrived, abs=5e-9)


def test_worst_case_in_both_orders(tmp_path):
    slow = record(peak=1.40, settle_from=1.5e-6)
    fast = record(peak=1.20)
    for first, second in [(slow, fast), (fast, slow)]:
        result, _, _ = startup.figures({"one": first, "two": second})
        assert result["vq_peak_v"] == pytest.approx(1.40, abs=1e-6)
        assert result["settle_us"] == pytest.approx(expected_settle(1.40, settle_from=1.5e-6) * 1e6, abs=0.005)


def test_no_bias_peak_is_reported():
    time, signals = record()
    signals_off = dict(signals, **{"v(vq)": 0.12 * np.clip(TIME / 1e-6, 0, 1)})
    result, _, _ = startup.figures({"one": (time, signals)}, (time, signals_off))
    assert result["vq_nobias_v"] == pytest.approx(0.12, abs=1e-6)


def test_rail_at_the_wrong_code_fails():
    # the tap says code 0 (0.46 V) while the rail settles at code 16's 1.10 V, and the reverse
    time, signals = record()
    signals["v(vtap)"] = np.clip(TIME / 1e-6, 0, 1) * 0.46
    with pytest.raises(MeasureError):
        startup.case_figures(time, signals)
    time, signals = record(final=0.92)
    with pytest.raises(MeasureError):
        startup.case_figures(time, signals)


def test_rail_within_half_a_percent_passes():
    time, signals = record(final=1.10 * 1.004)
    startup.case_figures(time, signals)
    time, signals = record(final=1.10 * 0.994)
    with pytest.raises(MeasureError):
        startup.case_figures(time, signals)


def test_rail_that_never_settles_fails():
    time, signals = record()
    signals["v(vq)"] = 1.1 + 0.05 * np.sin(2 * np.pi * 2e6 * TIME)
    with pytest.raises(MeasureError):
        startup.case_figures(time, signals)


def test_input_that_never_arrives_fails():
    time, signals = record()
    signals["v(vdd)"] = 0 * TIME
    with pytest.raises(MeasureError):
        startup.case_figures(time, signals)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        startup.load_case(str(tmp_path), "ramp_1us")
    write(tmp_path, "ramp_1us", *record())
    path = tmp_path / "startup_ramp_1us.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].split()[0] + " 3.3"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        startup.load_case(str(tmp_path), "ramp_1us")
