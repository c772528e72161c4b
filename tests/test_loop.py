import numpy as np
import pytest

from measure import loop
from measure.codes import MeasureError

FREQUENCY = np.logspace(1, 9, 161)


def two_pole(dc_gain, first_pole, second_pole):
    s = 2j * np.pi * FREQUENCY
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def expected_margin(dc_gain, first_pole, second_pole):
    # unity gain of the two-pole response, solved on a fine grid
    fine = np.logspace(1, 9, 400001)
    s = 2j * np.pi * fine
    gain = dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))
    k = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[k])), fine[k]


def injections(gain):
    """Node voltage and probe current of both injections in a small network.

    The driver's output (node a, admittance 1 S) drives the loop input (node b,
    1 S) through the probe, whose positive terminal and the test current sit
    at node b as in the deck. The driver draws gm vb from node a, with gm set
    so that the closed loop has exactly the given loop gain.
    """
    y_a, y_b = 1.0, 1.0
    gm = gain * (y_a + y_b)
    results = []
    for probe_volts, test_amps in [(1.0, 0.0), (0.0, 1.0)]:
        node, probe = np.empty_like(gain), np.empty_like(gain)
        for k, transconductance in enumerate(gm):
            # unknowns va, vb and the probe current into its positive terminal
            matrix = np.array([[y_a, transconductance, -1], [0, y_b, 1], [-1, 1, 0]], dtype=complex)
            va, vb, current = np.linalg.solve(matrix, [0, test_amps, probe_volts])
            node[k], probe[k] = vb, current
        results += [node, probe]
    return results


def write_case(folder, point, gain, loop_name="main"):
    prefix, node_name, probe_name = loop.LOOPS[loop_name]
    v1, i1, v2, i2 = injections(gain)
    for name, node, probe in [("voltage", v1, i1), ("current", v2, i2)]:
        rows = np.column_stack([FREQUENCY, node.real, node.imag, probe.real, probe.imag])
        header = f"frequency {node_name} {node_name} {probe_name} {probe_name}"
        np.savetxt(folder / f"{prefix}_{name}_{point}.txt", rows, header=header, comments="")


def test_tian_formula_returns_the_loop_gain():
    gain = two_pole(1000, 1e3, 5e6)
    assert np.allclose(loop.tian_loop_gain(*injections(gain)), gain)


def test_two_pole_margin():
    gain = two_pole(1000, 2e3, 4e6)
    dc_gain, unity, margin = loop.margins(FREQUENCY, gain)
    want_margin, want_unity = expected_margin(1000, 2e3, 4e6)
    assert dc_gain == pytest.approx(60, abs=0.01)
    assert margin == pytest.approx(want_margin, abs=0.5)
    assert unity == pytest.approx(want_unity, rel=0.02)


def test_unequal_margins_pick_the_worst_in_both_orders(tmp_path, monkeypatch):
    low = two_pole(3000, 1e3, 3e6)
    high = two_pole(3000, 1e3, 30e6)
    low_margin = expected_margin(3000, 1e3, 3e6)[0]
    assert low_margin < expected_margin(3000, 1e3, 30e6)[0] - 20
    for first, last in [(low, high), (high, low)]:
        write_case(tmp_path, "0.17", first)
        write_case(tmp_path, "0.49", high)
        write_case(tmp_path, "0.81", last)
        results = {point: loop.point_margins(str(tmp_path), point) for point in loop.POINTS}
        assert loop.figures(results)["pm_deg"] == pytest.approx(low_margin, abs=0.5)


def test_local_loop_sets_the_worst_margin(tmp_path):
    main_gain = two_pole(3000, 1e3, 30e6)
    weak = two_pole(200, 1e5, 20e6)
    strong = two_pole(100, 1e5, 300e6)
    weak_margin = expected_margin(200, 1e5, 20e6)[0]
    assert weak_margin < expected_margin(3000, 1e3, 30e6)[0] - 10
    for first, last in [(weak, strong), (strong, weak)]:
        results, local = {}, {}
        for point, gain in zip(loop.POINTS, [first, strong, last]):
            write_case(tmp_path, point, main_gain)
            write_case(tmp_path, point, gain, "local")
            results[point] = loop.point_margins(str(tmp_path), point)
            local[point] = loop.point_margins(str(tmp_path), point, "local")
        values = loop.figures(results, local)
        assert values["local_pm_deg"] == pytest.approx(weak_margin, abs=0.5)
        assert values["pm_deg"] == pytest.approx(weak_margin, abs=0.5)
        assert values["main_pm_deg"] > weak_margin + 10


def test_wrong_sign_fails():
    # about 259 deg once moved to the nearest multiple of 360, as the first cut read it
    gain = -two_pole(1000, 1e3, 5e6)
    with pytest.raises(MeasureError):
        loop.margins(FREQUENCY, gain)


def test_sign_read_where_the_gain_peaks():
    # a loop whose gain peaks on a damped resonance is still negative feedback
    # 69 deg late there
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * 1e6
    band = 3 * (s / (2 * np.pi * 1e3)) / (1 + s / (2 * np.pi * 1e3)) / (1 + 0.6 * s / w0 + (s / w0) ** 2)
    assert abs(np.degrees(np.angle(band[np.argmax(np.abs(band))]))) > 60
    loop.margins(FREQUENCY, band)
    # the same loop with its sign turned, 111 deg from 0 at the peak, fails
    with pytest.raises(MeasureError):
        loop.margins(FREQUENCY, -band)


def test_least_margin_over_three_crossings():
    # a resonance lifts the gain back above one after the first crossing
    def gain_at(frequency):
        s = 2j * np.pi * frequency
        peak = 1.0 / (1 + 0.02 * s / (2 * np.pi * 2e7) + (s / (2 * np.pi * 2e7)) ** 2)
        return 2e3 / (1 + s / (2 * np.pi * 1e3)) / (1 + s / (2 * np.pi * 1e9)) * peak

    frequency = np.logspace(1, 9, 4001)
    _, unity, margin = loop.margins(frequency, gain_at(frequency))
    fine = np.logspace(1, 9, 800001)
    dense = gain_at(fine)
    above = np.abs(dense) > 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    assert len(crossings) == 3
    phase = np.degrees(np.unwrap(np.angle(dense)))
    phase -= 360 * np.round(phase[0] / 360)
    want = [180 - abs(phase[k]) for k in crossings]
    assert want[0] > min(want) + 30
    assert margin == pytest.approx(min(want), abs=1)
    assert unity == pytest.approx(fine[crossings[int(np.argmin(want))]], rel=0.01)


def test_band_pass_loop_reads_both_crossings():
    # the local loop fades below its hold corner, so its gain rises through one first
    s = 2j * np.pi * FREQUENCY
    gain = 50 * (s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 2e6)) / (1 + s / (2 * np.pi * 2e8))
    peak_gain, unity, margin = loop.margins(FREQUENCY, gain)
    assert peak_gain == pytest.approx(20 * np.log10(50), abs=0.5)
    # the falling crossing near 90 MHz lags by about 113 deg, the rising one near 200 Hz leads by 89
    fine = np.logspace(6, 9, 300001)
    z = 2j * np.pi * fine
    dense = 50 * (z / (2 * np.pi * 1e4)) / (1 + z / (2 * np.pi * 1e4)) / (1 + z / (2 * np.pi * 2e6)) / (1 + z / (2 * np.pi * 2e8))
    k = np.argmin(np.abs(np.abs(dense) - 1))
    assert unity == pytest.approx(fine[k], rel=0.02)
    assert margin == pytest.approx(180 + np.degrees(np.angle(dense[k])), abs=0.5)


def test_no_unity_crossing_fails():
    gain = two_pole(1000, 1e3, 5e6) * 1e-6 + two_pole(0.5, 1e9, 1e10)
    with pytest.raises(MeasureError):
        loop.margins(FREQUENCY, gain)
    with pytest.raises(MeasureError):
        loop.margins(FREQUENCY, 1e6 * np.ones_like(FREQUENCY, dtype=complex))


def test_garbled_record_fails(tmp_path):
    write_case(tmp_path, "0.49", two_pole(1000, 1e3, 5e6))
    path = tmp_path / "loop_voltage_0.49.txt"
    lines = path.read_text().splitlines()
    lines[40] = "1e5 nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        loop.point_margins(str(tmp_path), "0.49")


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop.point_margins(str(tmp_path), "0.17")
