"""Quantizer rail impedance and ripple for full-scale input sines."""

import os
import sys

import numpy as np

from measure.codes import MeasureError, column, load_wrdata, read_header

# sine frequencies and AC load points as the deck names its records
FREQUENCIES = ["1e5", "5e5", "1e6", "2.5e6", "1e7", "5e7", "2.5e8"]
LOAD_POINTS = ["0.17", "0.49", "0.81"]
PERIODS = 2
# band of the impedance figure, Hz
BAND = (1e5, 5e8)
# the reference is the mean of the held record's last part
HOLD_SPAN = 0.5e-6


def ripple_mv(time, vin, vq, frequency, reference):
    """Largest departure of the rail from its value with VIN held at VMID, over the last periods."""
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    window = PERIODS / frequency
    if time[-1] - time[0] < window:
        raise MeasureError(f"record shorter than {PERIODS} periods at {frequency:g} Hz")
    keep = time >= time[-1] - window
    if np.count_nonzero(keep) < 20 * PERIODS:
        raise MeasureError(f"too few points in the last periods at {frequency:g} Hz")
    swing = np.max(vin[keep]) - np.min(vin[keep])
    if swing < 0.2:
        raise MeasureError(f"the input swings only {swing * 1e3:.0f} mV at {frequency:g} Hz")
    return 1e3 * float(np.max(np.abs(vq[keep] - reference)))


def hold_reference(time, vin, vq):
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("hold record: time does not rise")
    tail = time >= time[-1] - HOLD_SPAN
    if np.count_nonzero(tail) < 10:
        raise MeasureError("hold record: too few points at its end")
    if np.max(vin) - np.min(vin) > 1e-3:
        raise MeasureError("hold record: the input is not held")
    return float(np.mean(vq[tail]))


def load_case(folder, name):
    path = os.path.join(folder, f"ripple_{name}.txt")
    header = read_header(path)
    rows = load_wrdata(path)
    return [column(rows, header, label) for label in ["time", "v(vin)", "v(vq)"]]


def load_impedance(folder, point):
    path = os.path.join(folder, f"impedance_{point}.txt")
    header = read_header(path)
    if header != ["frequency", "v(vq)", "v(vq)"]:
        raise MeasureError(f"{path}: unexpected columns {header}")
    rows = load_wrdata(path)
    frequency = rows[:, 0]
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies are not a rising sweep")
    return frequency, np.hypot(rows[:, 1], rows[:, 2])


def peak_impedance(frequency, impedance):
    """Largest impedance in the band and its frequency; the sweep must cover the band."""
    if frequency[0] > BAND[0] * 1.001 or frequency[-1] < BAND[1] * 0.999:
        raise MeasureError("the impedance sweep does not cover 0.1 to 500 MHz")
    keep = (frequency >= BAND[0] * 0.999) & (frequency <= BAND[1] * 1.001)
    k = int(np.argmax(impedance[keep]))
    return float(impedance[keep][k]), float(frequency[keep][k])


def figures(ripples, impedances=None):
    if not ripples:
        raise MeasureError("no ripple records")
    worst = max(ripples, key=ripples.get)
    values = {"vq_ripple_mv": ripples[worst], "ripple_worst_mhz": worst / 1e6}
    if impedances is not None:
        if not impedances:
            raise MeasureError("no impedance records")
        point = max(impedances, key=lambda name: impedances[name][0])
        values["zrail_ohm"] = impedances[point][0]
        values["zrail_worst_mhz"] = impedances[point][1] / 1e6
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    impedances = {}
    for point in LOAD_POINTS:
        impedances[point] = peak_impedance(*load_impedance(folder, point))
        print(f"vin {point} V: rail impedance peak {impedances[point][0]:.2f} ohm at "
              f"{impedances[point][1] / 1e6:.3g} MHz", file=sys.stderr)
    reference = hold_reference(*load_case(folder, "hold"))
    print(f"rail with VIN held at VMID: {reference:.5f} V", file=sys.stderr)
    ripples = {}
    for name in FREQUENCIES:
        frequency = float(name)
        ripples[frequency] = ripple_mv(*load_case(folder, name), frequency, reference)
        print(f"{frequency / 1e6:g} MHz: {ripples[frequency]:.3f} mV", file=sys.stderr)
    for name, value in figures(ripples, impedances).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)
