"""Trip points and conduction window of the quantizer bank from its dc transfer (benches/bank_dc.sp)."""

import os
import sys

import numpy as np

from measure.codes import LEVELS, MeasureError, code_width, dnl_lsb, span_lsb

NOMINAL_RAIL = 1.10
TRIMMED_RAIL = 0.94


def crossings(vin, out, level):
    """Input at which one output rises through level; exactly one crossing is allowed."""
    above = out >= level
    edges = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if len(edges) != 1 or len(falls) != 0:
        raise ValueError(f"{len(edges)} rising and {len(falls)} falling crossings")
    i = edges[0]
    return vin[i] + (level - out[i]) * (vin[i + 1] - vin[i]) / (out[i + 1] - out[i])


def trips(vin, outputs, vq):
    points = []
    for k in range(LEVELS):
        try:
            points.append(crossings(vin, outputs[:, k], vq / 2))
        except ValueError as err:
            raise ValueError(f"T{k + 1}: {err}") from None
    points = np.array(points)
    if np.any(np.diff(points) <= 0):
        raise ValueError("trip points are not in order")
    return points


def figures(points):
    return {
        "vmid_v": points[7],
        "span_lsb": span_lsb(points),
        "code_width_mv": code_width(points) * 1e3,
        "dnl_lsb": dnl_lsb(points),
    }


def stage_window(x, y, rail):
    """Input range over which an inverting stage's output leaves both rails.

    The lower edge is where sqrt((rail - y) (high - x)) extrapolates to zero,
    the upper where sqrt(y (x - low)) does, each from its steepest point; the
    second factor is the linear-region conductance of the device that is
    still fully on, and the two edges are solved together. Only points where
    the stage's gain is at most one and the output is 1 % of the rail or more
    from it are used, because the high-gain region about the trip would
    extrapolate to the trip itself.
    """
    order = np.argsort(x)
    x = np.asarray(x, dtype=float)[order]
    y = np.asarray(y, dtype=float)[order]
    keep = np.concatenate(([True], np.diff(x) > 1e-9))
    x, y = x[keep], y[keep]
    if len(x) < 10:
        raise ValueError("too few points for a window")
    flat = np.abs(np.gradient(y, x)) <= 1.0
    sides = (
        (rail - y, y > 0.5 * rail, lambda low, high: 2 * (high - x)),
        (y, y < 0.5 * rail, lambda low, high: 2 * (x - low)),
    )
    low, high = x[0], x[-1]
    for _ in range(50):
        edges = []
        for distance, side, conductance in sides:
            usable = np.flatnonzero(flat & side & (distance > 0.01 * rail))
            if usable.size < 3:
                raise ValueError("the output never leaves its rail outside the high-gain region")
            root = np.sqrt(np.clip(distance * (conductance(low, high) - distance), 0.0, None))
            rise = np.gradient(root, x)
            steepest = usable[np.argmax(np.abs(rise[usable]))]
            if rise[steepest] == 0:
                raise ValueError("no slope to extrapolate")
            edges.append(x[steepest] - root[steepest] / rise[steepest])
        settled = abs(edges[0] - low) < 1e-6 and abs(edges[1] - high) < 1e-6
        low, high = edges
        if high <= low:
            raise ValueError("the window's edges are out of order")
        if settled:
            return high - low
    raise ValueError("the window's edges do not settle")


def read(path, columns=LEVELS + 1):
    """wrdata columns: sweep and value pairs, T1 to T15 and then level 8's quantizer output."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise ValueError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    vin = data[:, 0]
    if np.any(np.diff(vin) <= 0):
        raise ValueError(f"{path}: sweep is not rising")
    return vin, data[:, 1::2]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vin, outputs = read(os.path.join(folder, "bank_dc.txt"))
    points = trips(vin, outputs[:, :LEVELS], NOMINAL_RAIL)
    for k, point in enumerate(points, 1):
        print(f"trip{k}_v = {point:.5f}")
    for name, value in figures(points).items():
        print(f"{name} = {value:.5g}")

    # level 8's quantizer, VIN to q8, on the nominal and the lowest trimmed rail
    print(f"window_v = {stage_window(vin, outputs[:, LEVELS], NOMINAL_RAIL):.5g}")
    low_vin, low_outputs = read(os.path.join(folder, "bank_dc_trimmed.txt"), 1)
    print(f"window_trimmed_v = {stage_window(low_vin, low_outputs[:, 0], TRIMMED_RAIL):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, MeasureError) as err:
        print(f"bank: {err}", file=sys.stderr)
        sys.exit(1)
