"""Static T8 of a finished trim run against a slow 500 MS/s ramp, and its search against a 2 ns step limit."""

import argparse
import glob
import os
import re
import sys

import numpy as np

from measure import trim_bench, trim_decks
from measure.codes import MeasureError
from measure.levels import LSB
from measure.sampling import BITS, converter_samples

PERIOD = 2e-9
FIRST_EDGE = 1e-9
RAMP_STEP = 0.25e-3
RAMP_HALF = 5e-3
# the rail and the tap take up the clocked load before the ramp starts
LEAD_SAMPLES = 20
TAIL_SAMPLES = 6
AGREEMENT = 0.05 * LSB
RAMP_SAVED = ["v(vin)", "v(clk)", "v(vdd)"] + BITS


def bench_figures(folder):
    with open(os.path.join(folder, "command.log")) as handle:
        text = handle.read()
    figures = trim_bench.printed_values(text)
    for name in ("code", "t8_27_v", "t8_gain"):
        if name not in figures:
            raise MeasureError(f"{folder}: the bench printed no {name}")
    return figures


def ramp_points(center):
    """PWL corners of a rising ramp whose samples fall on the clock edges, and where its samples begin."""
    low = center - RAMP_HALF
    high = center + RAMP_HALF
    edge = FIRST_EDGE + LEAD_SAMPLES * PERIOD
    points = [(0.0, low), (edge, low)]
    samples = int(round((high - low) / RAMP_STEP))
    edge += samples * PERIOD
    points.append((edge, high))
    stop = edge + TAIL_SAMPLES * PERIOD
    points.append((stop, high))
    return points, stop, points[1][0] - 2 * PERIOD


def ramp_deck(header, netlist, harness, vdd, code, center):
    points, stop, begin = ramp_points(center)
    text = trim_decks.preamble(f"quatiq slow ramp through level 8 at 27 C, trim code {code}", header, netlist, harness, 27)
    edge = 50e-12
    text += f"""
vclk clk_s 0 pulse(0 {vdd:g} {FIRST_EDGE * 1e9:g}n {edge * 1e12:g}p {edge * 1e12:g}p {(PERIOD / 2 - edge) * 1e9:g}n {PERIOD * 1e9:g}n)
vvin vin_s 0 pwl({trim_decks.pwl(points)})
rvin vin_s vin 50
"""
    for bit, level in zip(range(4, -1, -1), trim_decks.code_levels(code, vdd)):
        text += f"vtrim{bit} trim{bit}_s 0 {level:g}\n"
    saves = " ".join(RAMP_SAVED)
    text += f"""
.control
save {saves}
tran 200p {stop * 1e9:.4f}n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt {saves}
.endc
.end
"""
    return text, begin


def ramp_t8(path, begin):
    header, rows = trim_bench.read_record(path)
    time = trim_bench.record_column(header, rows, "time")
    supply = float(np.median(trim_bench.record_column(header, rows, "v(vdd)")))
    bits = [trim_bench.record_column(header, rows, name) for name in BITS]
    vin, codes, sampled_at = converter_samples(
        time, trim_bench.record_column(header, rows, "v(vin)"), trim_bench.record_column(header, rows, "v(clk)"), bits, supply)
    keep = sampled_at >= begin
    vin, codes = vin[keep], codes[keep]
    hits = np.flatnonzero(codes >= trim_bench.TARGET_LEVEL)
    if hits.size == 0 or hits[0] == 0:
        raise MeasureError("the ramp does not cross level 8")
    return 0.5 * float(vin[hits[0] - 1] + vin[hits[0]])


def spice_environment(folder):
    """The start-up file of signoff's own runs: one thread and the kit's compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set")
    models = sorted(glob.glob(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi", "*.osdi")))
    if not models:
        raise MeasureError("no compiled models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines += [f"osdi {path}" for path in models]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=folder)


def corner_vdd(header):
    with open(header) as handle:
        found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", handle.read(), re.M)
    if not found:
        raise MeasureError(f"{header} sets no vdd")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="run folder of the trim bench")
    parser.add_argument("--search", action="store_true", help="repeat the search at the old 2 ns step limit")
    args = parser.parse_args()

    folder = os.path.abspath(args.folder)
    root = os.getcwd()
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    harness = os.path.join(root, "benches", "harness.sp")
    vdd = corner_vdd(header)
    figures = bench_figures(folder)
    code = int(figures["code"])
    static = figures["t8_27_v"]
    check = os.path.join(folder, "check")
    os.makedirs(check, exist_ok=True)
    environment = spice_environment(check)
    runner = trim_bench.Runner(check, environment)

    text, begin = ramp_deck(header, netlist, harness, vdd, code, static)
    runner.finish(runner.start("ramp", text), 27.0)
    ramp = ramp_t8(os.path.join(check, "ramp.txt"), begin)
    difference = ramp - static
    print(f"code = {code}")
    print(f"t8_static_v = {static:.5f}")
    print(f"t8_ramp_v = {ramp:.5f}")
    print(f"t8_ramp_minus_static_lsb = {difference / LSB:.4f}")
    print(f"ramp_cpu_s = {runner.cpu['ramp']:.1f}")
    # a latch offset reaches T8 divided by the quantizer and inverter gain
    print(f"t8_gain = {figures['t8_gain']:.1f}")
    failed = abs(difference) > AGREEMENT
    if failed:
        print(f"trim: the ramp's T8 is {difference / LSB:+.3f} LSB from the static one", file=sys.stderr)

    if args.search:
        found = trim_bench.run_search(runner, check, root, header, netlist, vdd, tmax=2e-9, trtol=None, name="search_2ns")
        windows = found["windows"]
        bench_record = trim_bench.decision_record(os.path.join(folder, "search.txt"), windows)
        print(f"search_2ns_code = {found['code']}")
        print(f"search_2ns_cpu_s = {runner.cpu['search_2ns']:.1f}")
        print(f"trim: bench search samples {' '.join(bench_record[0])}, codes {' '.join(map(str, bench_record[1]))}")
        print(f"trim: 2 ns search samples {' '.join(found['decisions'][0])}, codes {' '.join(map(str, found['decisions'][1]))}")
        if found["code"] != code or tuple(found["decisions"]) != tuple(bench_record):
            print("trim: the 2 ns search does not agree with the bench's", file=sys.stderr)
            failed = True
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
