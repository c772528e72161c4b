"""Peak and settling time of the quantizer rail at start-up."""

import os
import sys

import numpy as np

from measure.codes import MeasureError, column, load_wrdata, read_header

CASES = ["ramp_1us", "ramp_100us", "late_ibias", "late_vref", "late_vdd", "code0", "code31"]
NO_BIAS = "no_ibias"
COLUMNS = ["time", "v(vddh)", "v(vdd)", "v(vref)", "i(vbias)", "v(vq)", "v(vtap)"]
# where each input counts as arrived: VDDH at 2.7 V less the drop on its
# source resistance, the others just under their lowest corner value
ARRIVED = {"v(vddh)": 2.69, "v(vdd)": 1.07, "v(vref)": 1.18, "i(vbias)": 9.9e-6}
BAND = 0.005
# the settled rail must sit this close to twice the trim tap
TARGET_TOLERANCE = 0.005
# the last part of each record gives the final value
FINAL_SPAN = 1e-6


def load_case(folder, case):
    path = os.path.join(folder, f"startup_{case}.txt")
    header = read_header(path)
    rows = load_wrdata(path)
    time, *signals = [column(rows, header, name) for name in COLUMNS]
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return time, dict(zip(COLUMNS[1:], signals))


def arrival(time, signal, level):
    """First time the signal reaches the level, interpolated."""
    above = np.flatnonzero(signal >= level)
    if above.size == 0:
        raise MeasureError(f"an input never reaches {level:.4g}")
    k = above[0]
    if k == 0:
        return float(time[0])
    return float(np.interp(level, [signal[k - 1], signal[k]], [time[k - 1], time[k]]))


def start_time(time, signals):
    """When VDDH has reached 2.7 V and every other input has arrived."""
    times = []
    for name, level in ARRIVED.items():
        # the bias source pushes current out of the ammeter, so it reads negative
        signal = np.abs(signals[name]) if name.startswith("i(") else signals[name]
        times.append(arrival(time, signal, level))
    return max(times)


def settle_time(time, vq, start):
    tail = time >= time[-1] - FINAL_SPAN
    if np.count_nonzero(tail) < 3:
        raise MeasureError("too few points to find the final value")
    final = float(np.mean(vq[tail]))
    error = np.abs(vq - final)
    band = BAND * final
    outside = np.flatnonzero(error > band)
    if outside.size and time[outside[-1]] >= time[-1] - FINAL_SPAN:
        raise MeasureError("the rail does not settle within the record")
    if outside.size == 0:
        return 0.0, final
    k = outside[-1]
    entered = np.interp(band, [error[k + 1], error[k]], [time[k + 1], time[k]])
    return max(0.0, float(entered) - start), final


def check_target(time, final, vtap):
    """The settled rail must be twice the tap of the code that the pins set."""
    tail = time >= time[-1] - FINAL_SPAN
    target = 2.0 * float(np.mean(vtap[tail]))
    if abs(final - target) > TARGET_TOLERANCE * target:
        raise MeasureError(f"the rail settles at {final:.4f} V, not at twice the tap ({target:.4f} V)")


def case_figures(time, signals):
    vq = signals["v(vq)"]
    settle, final = settle_time(time, vq, start_time(time, signals))
    check_target(time, final, signals["v(vtap)"])
    return float(np.max(vq)), settle, final


def figures(records, no_bias=None):
    """Worst peak and settling time over the cases, and the rail without bias."""
    if not records:
        raise MeasureError("no start-up records")
    peaks, settles, failed = {}, {}, []
    for case, (time, signals) in records.items():
        try:
            peaks[case], settles[case], _ = case_figures(time, signals)
        except MeasureError as error:
            vq = signals["v(vq)"]
            failed.append(f"{case}: {error} (peak {np.max(vq):.4f} V, last {vq[-1]:.4f} V)")
    if failed:
        raise MeasureError("; ".join(failed))
    result = {"vq_peak_v": max(peaks.values()), "settle_us": max(settles.values()) * 1e6}
    if no_bias is not None:
        time, signals = no_bias
        result["vq_nobias_v"] = float(np.max(signals["v(vq)"]))
        result["vq_peak_v"] = max(result["vq_peak_v"], result["vq_nobias_v"])
    return result, peaks, settles


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    records = {case: load_case(folder, case) for case in CASES}
    result, peaks, settles = figures(records, load_case(folder, NO_BIAS))
    for case in CASES:
        print(f"{case}: peak {peaks[case]:.4f} V, settled {settles[case] * 1e6:.2f} us", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
