"""Decision time of the latch bank from a record of benches/latch.sp."""

import sys

import numpy as np

from measure.codes import MeasureError
from measure.sampling import load_record, record_columns, rising_edges

# clock edges that evaluate a changed input: T15 rises at edge 2 and falls at edge 3
EDGES = {2: {"v(q15)": "rise", "v(q14)": "fall"}, 3: {"v(q15)": "fall", "v(q14)": "rise"}}


def crossing(time, signal, level, start, stop, direction):
    """First time after start at which signal crosses level in direction, before stop."""
    window = (time >= start) & (time <= stop)
    index = np.flatnonzero(window)
    if index.size < 2:
        raise MeasureError("no samples in the window")
    values = signal[index]
    above = values > level
    if direction == "rise":
        steps = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        steps = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(direction)
    if steps.size == 0:
        raise MeasureError(f"no {direction} through {level:.3f} V between {start:.4g} and {stop:.4g} s")
    i = index[steps[0]]
    return time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])


def decision_times(time, clock, outputs, supply):
    edges = rising_edges(time, clock)
    if len(edges) < max(EDGES):
        raise MeasureError(f"{len(edges)} clock edges, need {max(EDGES)}")
    period = float(np.median(np.diff(edges)))
    times = {}
    for edge, wanted in EDGES.items():
        start = edges[edge - 1]
        for name, direction in wanted.items():
            # the output must not have moved before the edge
            settled = crossing_or_none(time, outputs[name], 0.5 * supply, edges[edge - 1] - 0.5 * period, start, direction)
            if settled is not None:
                raise MeasureError(f"{name} moved before clock edge {edge}")
            end = crossing(time, outputs[name], 0.5 * supply, start, start + period, direction)
            times[f"{name[2:-1]}_{direction}"] = end - start
    return times


def crossing_or_none(*args):
    try:
        return crossing(*args)
    except MeasureError:
        return None


def node_peaks(vdd, nodes):
    """Largest excursion of the internal nodes above VDD and below VSS, in V."""
    nodes = np.asarray(nodes, dtype=float)
    if nodes.ndim != 2 or nodes.shape[1] == 0 or nodes.shape[0] != len(vdd):
        raise MeasureError("no internal node records")
    # a node that never leaves the rails reads zero
    above = max(0.0, float(np.max(nodes - np.asarray(vdd)[:, None])))
    below = max(0.0, float(np.max(-nodes)))
    return above, below


def kick(time, clock, node):
    """Largest departure of a latch input from its value just before each clock edge, in V."""
    edges = rising_edges(time, clock)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} clock edges, need 2")
    period = float(np.median(np.diff(edges)))
    worst = 0.0
    for edge in edges:
        before = np.interp(edge - 0.05 * period, time, node)
        window = (time >= edge) & (time < edge + period)
        if not np.any(window):
            raise MeasureError("no samples after a clock edge")
        worst = max(worst, float(np.max(np.abs(node[window] - before))))
    return worst


def rail_figures(name):
    header, rows = load_record(name)
    nodes = [n for n in header if n.endswith(".dip)") or n.endswith(".din)")]
    if len(nodes) != 30:
        raise MeasureError(f"{name}: {len(nodes)} internal nodes, not 30")
    time, clock, vdd, t8 = record_columns(header, rows, ["time", "v(clk)", "v(vdd)", "v(t8)"])
    above, below = node_peaks(vdd, np.column_stack(record_columns(header, rows, nodes)))
    return above, below, kick(time, clock, t8)


def rail_decisions(name):
    header, rows = load_record(name)
    time, clock, vdd, q15, q14 = record_columns(header, rows, ["time", "v(clk)", "v(vdd)", "v(q15)", "v(q14)"])
    return decision_times(time, clock, {"v(q15)": q15, "v(q14)": q14}, float(np.median(vdd)))


def main():
    # the lowest rail gives the least overdrive, the highest the shortest head start between dip and din
    worst = 0.0
    for rail, name in (("low", "latch.txt"), ("high", "latch_high.txt")):
        times = rail_decisions(name)
        for edge, value in times.items():
            print(f"{edge}_{rail}_ns = {value * 1e9:.4f}")
        worst = max(worst, max(times.values()))
    print(f"resolve_ns = {worst * 1e9:.4f}")

    above, below, kicks = [], [], []
    for rail in ("low", "high"):
        high, low, moved = rail_figures(f"latch_nodes_{rail}.txt")
        print(f"node_above_vdd_{rail}_v = {high:.4f}")
        print(f"node_below_vss_{rail}_v = {low:.4f}")
        print(f"kick_t8_{rail}_mv = {moved * 1e3:.1f}")
        above.append(high)
        below.append(low)
    print(f"node_above_vdd_v = {max(above):.4f}")
    print(f"node_below_vss_v = {max(below):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"latch: {error}", file=sys.stderr)
        sys.exit(1)
