"""Per-level delay of the quantizer bank, from benches/delay.sp."""

import sys

import numpy as np

from measure.codes import MeasureError
from measure.sampling import load_record, record_columns

LEVELS = 15
OUTPUTS = [f"v(t{k})" for k in range(1, LEVELS + 1)]


def crossings(x, y, level):
    """Interpolated x at every crossing of y through level, with its direction (+1 or -1)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    level = np.broadcast_to(np.asarray(level, dtype=float), y.shape)
    above = y > level
    index = np.flatnonzero(above[:-1] != above[1:])
    found = []
    for i in index:
        d0, d1 = y[i] - level[i], y[i + 1] - level[i + 1]
        found.append((x[i] + (x[i + 1] - x[i]) * d0 / (d0 - d1), 1 if d1 > d0 else -1))
    return found


def static_trips(vin, tap, outputs):
    """Input at which each output rises through the tap; exactly one crossing each."""
    trips = []
    for k, out in enumerate(outputs, 1):
        found = crossings(vin, out, tap)
        if len(found) != 1 or found[0][1] != 1:
            raise MeasureError(f"T{k}: {len(found)} crossings of the tap in the dc sweep")
        trips.append(found[0][0])
    trips = np.array(trips)
    if np.any(np.diff(trips) <= 0):
        raise MeasureError("static trips are not in order")
    return trips


def level_delays(time, source, tap, outputs, trips):
    """Delay of each level on the rising and on the falling ramp, in s."""
    rise, fall = np.empty(len(trips)), np.empty(len(trips))
    for k, (out, trip) in enumerate(zip(outputs, trips)):
        inputs = crossings(time, source, np.full_like(source, trip))
        answers = crossings(time, out, tap)
        if [d for _, d in inputs] != [1, -1] or [d for _, d in answers] != [1, -1]:
            raise MeasureError(f"T{k + 1}: expected one rise and one fall of input and output")
        rise[k] = answers[0][0] - inputs[0][0]
        fall[k] = answers[1][0] - inputs[1][0]
    if np.any(rise <= 0) or np.any(fall <= 0):
        raise MeasureError("an output answered before its input crossed the trip")
    return rise, fall


def spread(rise, fall):
    """Rms departure of every crossing's delay from the mean of all of them."""
    delays = np.concatenate([rise, fall])
    return float(np.sqrt(np.mean((delays - delays.mean()) ** 2)))


def main():
    header, rows = load_record("delay_dc.txt")
    columns = record_columns(header, rows, ["v-sweep", "v(xdut.tap)"] + OUTPUTS)
    trips = static_trips(columns[0], columns[1], columns[2:])

    header, rows = load_record("delay.txt")
    columns = record_columns(header, rows, ["time", "v(src)", "v(xdut.tap)"] + OUTPUTS)
    rise, fall = level_delays(columns[0], columns[1], columns[2], columns[3:], trips)

    for k in range(LEVELS):
        print(f"delay{k + 1}_rise_ps = {rise[k] * 1e12:.1f}")
        print(f"delay{k + 1}_fall_ps = {fall[k] * 1e12:.1f}")
    print(f"delay_mean_ps = {np.mean(np.concatenate([rise, fall])) * 1e12:.1f}")
    print(f"delay_spread_ps = {spread(rise, fall) * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"delay: {error}", file=sys.stderr)
        sys.exit(1)
