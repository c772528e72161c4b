"""Shortest lead of a full-scale input step before the sampling edge, from a record of benches/jump_lead.sp."""

import sys

import numpy as np

from measure import jump
from measure.codes import MeasureError
from measure.sampling import BITS, converter_samples, load_record, record_columns

# a step this soon after a sampling edge may reach the latch while it decides
MIN_HOLD = 0.4e-9


def input_steps(time, vin):
    """Times at which VIN crosses mid-scale, and +1 for a rising step, -1 for a falling one."""
    above = vin > jump.VMID
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size == 0:
        raise MeasureError("the input never crosses mid-scale")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = vin[index], vin[index + 1]
    crossings = t0 + (jump.VMID - v0) * (t1 - t0) / (v1 - v0)
    return crossings, np.where(above[index + 1], 1, -1)


def sample_leads(sampled_at, crossings):
    """Lead of each sampling edge over the last step before it, and the index of that step (-1 for none).

    The lead runs from VIN's mid-scale crossing to the clock's, both at the macro's pins.
    """
    last = np.searchsorted(crossings, sampled_at, side="right") - 1
    leads = np.where(last >= 0, sampled_at - crossings[np.maximum(last, 0)], np.nan)
    holds = np.append(crossings, np.inf)[last + 1] - sampled_at
    if np.any(holds < MIN_HOLD):
        edge = sampled_at[np.argmin(holds)]
        raise MeasureError(f"the input steps {np.min(holds) * 1e9:.2f} ns after the sampling edge at {edge * 1e9:.2f} ns")
    return leads, last


def settled_inputs(time, vin, crossings, step):
    """Input each sample's step settles to, read half-way to the next step."""
    ends = np.append(crossings[1:], time[-1])
    middle = 0.5 * (crossings + ends)
    return np.interp(middle, time, vin)[step]


def shortest_lead(leads, wrong):
    """Shortest lead from which on every word is right, and the longest lead with a wrong word."""
    leads = np.asarray(leads, dtype=float)
    wrong = np.asarray(wrong, dtype=bool)
    if not np.any(wrong):
        raise MeasureError(f"every word is right down to {np.min(leads) * 1e9:.2f} ns, so the bench needs shorter leads")
    worst = float(np.max(leads[wrong]))
    right = leads[leads > worst]
    if right.size == 0:
        raise MeasureError(f"a word is wrong at the longest lead, {worst * 1e9:.2f} ns")
    return float(np.min(right)), worst


def figures(leads, codes, expected):
    wrong = np.asarray(codes) != np.asarray(expected)
    lead, wrong_lead = shortest_lead(leads, wrong)
    return {"lead_ns": lead * 1e9, "wrong_lead_ns": wrong_lead * 1e9, "wrong_words": int(np.sum(wrong)),
            "samples": len(wrong)}


def main():
    header, rows = load_record("jump_lead.txt")
    time, vin, clock, vdd = record_columns(header, rows, ["time", "v(vin)", "v(clk)", "v(vdd)"])
    bits = record_columns(header, rows, BITS)
    _, codes, sampled_at = converter_samples(time, vin, clock, bits, float(np.median(vdd)))

    crossings, directions = input_steps(time, vin)
    leads, step = sample_leads(sampled_at, crossings)
    kept = step >= 0
    codes, leads, step = codes[kept], leads[kept], step[kept]
    targets = settled_inputs(time, vin, crossings, step)
    if np.any(np.abs(targets - jump.VMID) < jump.FULL_SCALE_OFFSET):
        raise MeasureError("an input level lies inside the span; every step must be full scale")
    expected, _ = jump.expected_words(targets, codes)

    rising = directions[step] > 0
    for lead in np.unique(np.round(leads * 1e11)):
        group = np.round(leads * 1e11) == lead
        for name, mask in (("up", group & rising), ("down", group & ~rising)):
            if np.any(mask):
                words = " ".join(str(code) for code in codes[mask])
                print(f"jump_lead: {lead / 100:.2f} ns {name}: read {words}, expected {expected[mask][0]}", file=sys.stderr)

    for name, value in figures(leads, codes, expected).items():
        print(f"{name} = {value:.3f}" if name.endswith("_ns") else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"jump_lead: {error}", file=sys.stderr)
        sys.exit(1)
