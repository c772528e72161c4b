import numpy as np
import pytest

from measure import ripple
from measure.codes import MeasureError

HELD = 1.1


def sine_record(frequency, dip_volts, rise_volts=0.0):
    period = 1 / frequency
    time = np.linspace(0, 0.5e-6 + 2 * period, 4001)
    vin = 0.49 + 0.16 * np.sin(2 * np.pi * frequency * time)
    # the bank draws most at VMID, so the rail rises away from it; here it
    # dips at the input's zero crossings and rises at its peaks, unevenly
    phase = np.sin(2 * np.pi * frequency * time) ** 2
    vq = HELD - dip_volts * (1 - phase) + rise_volts * phase
    return time, vin, vq


def hold_record():
    time = np.linspace(0, 2e-6, 201)
    return time, 0.49 + 0 * time, HELD + 1e-4 * np.exp(-time / 1e-7)


def test_uneven_ripple_reads_the_largest_departure():
    # 1 mV down and 3 mV up from the held value: half the swing would read 2 mV
    assert ripple.ripple_mv(*sine_record(2.5e6, 1e-3, 3e-3), 2.5e6, HELD) == pytest.approx(3.0, abs=0.01)
    assert ripple.ripple_mv(*sine_record(2.5e6, 3e-3, 1e-3), 2.5e6, HELD) == pytest.approx(3.0, abs=0.01)


def test_one_sided_ripple_is_not_halved():
    assert ripple.ripple_mv(*sine_record(1e6, 0.0, 4e-3), 1e6, HELD) == pytest.approx(4.0, abs=0.01)


def test_reference_offset_counts():
    # a rail that sits 2 mV off its held value with no ripple reads 2 mV
    time, vin, vq = sine_record(1e6, 0.0)
    assert ripple.ripple_mv(time, vin, vq + 2e-3, 1e6, HELD) == pytest.approx(2.0, abs=0.01)


def test_hold_reference():
    assert ripple.hold_reference(*hold_record()) == pytest.approx(HELD, abs=1e-6)
    time, vin, vq = hold_record()
    with pytest.raises(MeasureError):
        ripple.hold_reference(time, vin + 0.1 * np.sin(1e7 * time), vq)


def test_worst_frequency_in_both_orders():
    for first, second in [(4.0, 1.0), (1.0, 4.0)]:
        result = ripple.figures({1e6: first, 1e7: second})
        assert result["vq_ripple_mv"] == 4.0
        assert result["ripple_worst_mhz"] == (1.0 if first > second else 10.0)


def test_impedance_peak_and_worst_load_in_both_orders():
    frequency = np.logspace(5, np.log10(5e8), 80)
    resonance = 1 / np.abs(1 + 0.2j * (frequency / 5e7 - 5e7 / frequency))
    impedance = 2 + 10 * resonance
    peak, at = ripple.peak_impedance(frequency, impedance)
    assert peak == pytest.approx(12.0, abs=0.1)
    assert at == pytest.approx(5e7, rel=0.1)
    for first, second in [((12.0, 5e7), (6.0, 1e6)), ((6.0, 1e6), (12.0, 5e7))]:
        values = ripple.figures({1e6: 1.0}, {"0.17": first, "0.49": second})
        assert values["zrail_ohm"] == 12.0
        assert values["zrail_worst_mhz"] == pytest.approx(50.0)


def test_short_impedance_sweep_fails():
    frequency = np.logspace(5, 8, 40)
    with pytest.raises(MeasureError):
        ripple.peak_impedance(frequency, 0 * frequency + 1)


def test_short_record_fails():
    time, vin, vq = sine_record(1e5, 1e-3)
    keep = time < 1.5e-5
    with pytest.raises(MeasureError):
        ripple.ripple_mv(time[keep], vin[keep], vq[keep], 1e5, HELD)


def test_missing_sine_fails():
    time, vin, vq = sine_record(1e6, 1e-3)
    with pytest.raises(MeasureError):
        ripple.ripple_mv(time, 0 * vin + 0.49, vq, 1e6, HELD)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        ripple.load_case(str(tmp_path), "1e6")
    path = tmp_path / "ripple_1e6.txt"
    path.write_text("time v(vin) v(vq)\n0 0.49\n1e-9 0.5 1.1\n")
    with pytest.raises(MeasureError):
        ripple.load_case(str(tmp_path), "1e6")
    with pytest.raises(MeasureError):
        ripple.load_impedance(str(tmp_path), "0.49")
    path = tmp_path / "impedance_0.49.txt"
    path.write_text("frequency v(vq)\n1e5 1.0\n")
    with pytest.raises(MeasureError):
        ripple.load_impedance(str(tmp_path), "0.49")
