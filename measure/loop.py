"""Regulator loop gains by Tian's method, phase margins and unity-gain frequencies."""

import os
import sys

import numpy as np

from measure.codes import MeasureError, load_wrdata, read_header

# VIN at T1 - 180 mV, VMID and T15 + 180 mV, as the deck names its records
POINTS = ["0.17", "0.49", "0.81"]
# record prefix, node at the probe's positive terminal, probe current
LOOPS = {
    "main": ("loop", "v(xdut.vfb_ota)", "i(v.xdut.vprobe)"),
    "local": ("local", "v(xdut.sense)", "i(v.xdut.vlocal)"),
}
# Where its gain peaks, a negative-feedback loop is nearer 0 than 180 deg.
# The local loop peaks between its hold corner and its second pole, so its
# phase there can lie 60 deg from 0.
SIGN_LIMIT_DEG = 90.0


def read_injection(path, node, probe):
    header = read_header(path)
    if header != ["frequency", node, node, probe, probe]:
        raise MeasureError(f"{path}: unexpected columns {header}")
    rows = load_wrdata(path)
    frequency = rows[:, 0]
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies are not a rising sweep")
    return frequency, rows[:, 1] + 1j * rows[:, 2], rows[:, 3] + 1j * rows[:, 4]


def tian_loop_gain(voltage_node, voltage_probe, current_node, current_probe):
    """Loop gain T (closed loop 1 + T) from a voltage and a current injection.

    The node is the probe's positive terminal, where the current is injected,
    and the probe current flows into that terminal.
    """
    cross = voltage_probe * current_node - voltage_node * current_probe
    return -1.0 / (1.0 - 1.0 / (2.0 * cross + voltage_node + current_probe))


def margins(frequency, gain):
    """Peak gain in dB, the worst crossing's frequency in Hz and the least phase margin in degrees.

    The phase is referred to the frequency of the largest gain, where negative
    feedback gives a phase near 0. A loop whose phase there is far from 0 has
    the wrong sign and fails. Every unity-gain crossing, rising or falling,
    gives a margin of 180 degrees less its distance from 0, and the least one
    is returned.
    """
    magnitude = 20.0 * np.log10(np.abs(gain))
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("loop gain is not finite")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    peak = int(np.argmax(magnitude))
    phase -= 360.0 * np.round(phase[peak] / 360.0)
    if magnitude[peak] <= 0:
        raise MeasureError("loop gain stays below one")
    if abs(phase[peak]) > SIGN_LIMIT_DEG:
        raise MeasureError(f"loop phase is {phase[peak]:.0f} deg where its gain peaks: wrong sign")
    above = magnitude > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise MeasureError("no unity-gain crossing in the sweep")
    results = []
    for k in crossings:
        fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_f = np.log(frequency[k]) + fraction * (np.log(frequency[k + 1]) - np.log(frequency[k]))
        phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
        results.append((180.0 - abs(phase_at), float(np.exp(log_f))))
    margin, unity = min(results)
    return float(magnitude[peak]), unity, float(margin)


def point_margins(folder, point, loop="main"):
    prefix, node, probe = LOOPS[loop]
    frequency, v1, i1 = read_injection(os.path.join(folder, f"{prefix}_voltage_{point}.txt"), node, probe)
    frequency2, v2, i2 = read_injection(os.path.join(folder, f"{prefix}_current_{point}.txt"), node, probe)
    if len(frequency) != len(frequency2) or not np.allclose(frequency, frequency2):
        raise MeasureError(f"the two injections at {point} V differ in frequency")
    return margins(frequency, tian_loop_gain(v1, i1, v2, i2))


def figures(results, local=None):
    """Worst phase margin over every loop and point, and each loop's own figures."""
    if not results:
        raise MeasureError("no loop records")
    worst = min(results, key=lambda point: results[point][2])
    values = {
        "main_pm_deg": results[worst][2],
        "ugf_mhz": results[worst][1] / 1e6,
        "dc_gain_db": min(value[0] for value in results.values()),
        "ugf_min_mhz": min(value[1] for value in results.values()) / 1e6,
        "ugf_max_mhz": max(value[1] for value in results.values()) / 1e6,
    }
    margin = values["main_pm_deg"]
    if local is not None:
        if not local:
            raise MeasureError("no local loop records")
        worst_local = min(local, key=lambda point: local[point][2])
        values["local_pm_deg"] = local[worst_local][2]
        values["local_ugf_mhz"] = local[worst_local][1] / 1e6
        values["local_peak_db"] = min(value[0] for value in local.values())
        margin = min(margin, values["local_pm_deg"])
    values["pm_deg"] = margin
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    results, local = {}, {}
    for point in POINTS:
        for loop, store in [("main", results), ("local", local)]:
            store[point] = point_margins(folder, point, loop)
            gain, unity, margin = store[point]
            print(f"{loop} loop, vin {point} V: peak gain {gain:.1f} dB, worst crossing {unity / 1e6:.3f} MHz, "
                  f"phase margin {margin:.1f} deg", file=sys.stderr)
    for name, value in figures(results, local).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
