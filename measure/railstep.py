"""Quantizer rail departure through over-range input steps and VDDH steps."""

import os
import sys

import numpy as np

from measure.codes import MeasureError, column, load_wrdata, read_header, sample_codes

# the settled value is the mean over this span before the first step, s
SETTLED_SPAN = 15e-9
# first step of each deck, s
STEP_START = {"overrange": 20e-9, "supply_step": 20e-9}
CLOCK_PERIOD = 2e-9
CLOCK_START = 0.5e-9
# the first words come out before the latches and flip-flops hold valid data
FIRST_WORD = 5e-9


def load_record(folder, name, names):
    path = os.path.join(folder, f"{name}.txt")
    header = read_header(path)
    rows = load_wrdata(path)
    time, *signals = [column(rows, header, label) for label in ["time"] + names]
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return time, signals


def departure_mv(time, vq, start):
    """Settled rail before the first step, and the largest departure from it afterwards, in mV."""
    before = (time >= start - SETTLED_SPAN) & (time < start)
    if np.count_nonzero(before) < 10:
        raise MeasureError("too few points before the first step")
    after = time >= start
    if np.count_nonzero(after) < 10 or time[-1] < start + 50e-9:
        raise MeasureError("the record ends too soon after the first step")
    settled = float(np.mean(vq[before]))
    return settled, 1e3 * float(np.max(np.abs(vq[after] - settled)))


def word_range(time, bits, vdd):
    """Lowest and highest output word, read just before each clock edge."""
    edges = np.arange(CLOCK_START + CLOCK_PERIOD, time[-1], CLOCK_PERIOD) - 0.1e-9
    edges = edges[edges >= FIRST_WORD]
    if len(edges) < 10:
        raise MeasureError("too few clock edges in the record")
    codes = sample_codes(time, bits, 0.5 * vdd, edges)
    return int(codes.min()), int(codes.max())


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    if bench == "overrange":
        time, (vin, vq) = load_record(folder, "overrange", ["v(vin)", "v(xdut.vq)"])
        if np.max(vin) - np.min(vin) < 0.5:
            raise MeasureError("the input does not step beyond the span")
        settled, departure = departure_mv(time, vq, STEP_START[bench])
        print(f"vq_settled_v = {settled:.6g}")
        print(f"vq_step_mv = {departure:.6g}")
    elif bench == "supply_step":
        names = ["v(vddh)", "v(xdut.vq)", "v(d3)", "v(d2)", "v(d1)", "v(d0)"]
        time, (vddh, vq, *bits) = load_record(folder, "supply_step", names)
        if np.max(vddh) - np.min(vddh) < 0.25:
            raise MeasureError("VDDH does not step")
        settled, departure = departure_mv(time, vq, STEP_START[bench])
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        low, high = word_range(time, bits, vdd)
        print(f"vq_settled_v = {settled:.6g}")
        print(f"vq_supply_step_mv = {departure:.6g}")
        print(f"word_low = {low}")
        print(f"word_high = {high}")
    else:
        raise MeasureError(f"unknown bench {bench!r}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"railstep: {error}", file=sys.stderr)
        sys.exit(1)
