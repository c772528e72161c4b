"""Production trim at 27 C against the transistors, then error, drift, span and DNL."""

import os
import re
import resource
import subprocess
import sys
from time import sleep

import numpy as np

from measure import trim_decks
from measure.codes import LSB, MeasureError, crossing, dnl_lsb, load_wrdata, read_header, span_lsb, transitions
from measure.sampling import BITS, converter_samples

TEMPERATURES = (27.0, -40.0, 105.0)
TARGET_LEVEL = 8
PARALLEL = 2

# ngspice errors, and a co-simulation that did not load its search
FAILURES = r"^\s*Error|simulation interrupted|Timestep too small|Unable to open input file|mismatched XSPICE/co-simulator"
MARGIN = 2 * LSB


def temperature_name(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def analysis_temperatures(log_text):
    found = re.findall(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)", log_text)
    return [float(value) for value in found]


def check_temperature(log_text, wanted):
    temps = analysis_temperatures(log_text)
    if not temps:
        raise MeasureError("the log names no analysis temperature")
    wrong = [temp for temp in temps if abs(temp - wanted) > 0.01]
    if wrong:
        raise MeasureError(f"analysis ran at {wrong[0]:g} C, not {wanted:g} C")


def read_record(path):
    header = read_header(path)
    rows = load_wrdata(path)
    if len(header) != rows.shape[1]:
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(header)} names")
    return header, rows


def record_column(header, rows, name):
    if name not in header:
        raise MeasureError(f"no column {name}")
    return rows[:, header.index(name)]


def ramp_samples(path, begin):
    """Input and code of every sample taken at or after begin."""
    header, rows = read_record(path)
    time = record_column(header, rows, "time")
    vin = record_column(header, rows, "v(vin)")
    clock = record_column(header, rows, "v(clk)")
    supply = float(np.median(record_column(header, rows, "v(vdd)")))
    bits = [record_column(header, rows, name) for name in BITS]
    vin_at, codes, sampled_at = converter_samples(time, vin, clock, bits, supply)
    keep = sampled_at >= begin
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"{path}: no ramp samples after {begin * 1e9:.1f} ns")
    return vin_at[keep], codes[keep]


def first_crossing(vin, codes, level=TARGET_LEVEL):
    return crossing(vin, codes, level, rising=True)


def worst_drift(t8_by_temp, reference):
    others = [value for temp, value in t8_by_temp.items() if temp != reference]
    if not others:
        raise MeasureError("no temperature besides the reference")
    return max(abs(value - t8_by_temp[reference]) for value in others) / LSB


def trim_code(levels, supply):
    """Code on the TRIM[4:0] drivers, most significant bit first."""
    code = 0
    for level in levels:
        if abs(level - 0.5 * supply) < 0.25 * supply:
            raise MeasureError(f"trim pin at {level:.3f} V, neither high nor low")
        code = code * 2 + int(level > 0.5 * supply)
    return code


def trim_codes(header, rows, times, supply):
    time = record_column(header, rows, "time")
    pins = [np.interp(times, time, record_column(header, rows, name)) for name in trim_decks.TRIM_NODES[:5]]
    return [trim_code([pin[index] for pin in pins], supply) for index in range(len(times))]


def check_timeline(header, rows, windows, supply):
    """Each decision must follow the last sample of its window, as the converter's clock assumes."""
    quarter = 0.25 * trim_decks.SEARCH_PERIOD
    done = record_column(header, rows, "v(done_d)")
    time = record_column(header, rows, "time")
    for bit, (first, last) in zip(range(4, -1, -1), windows):
        # from the clock before the window's lead edges up to the decision
        times = [trim_decks.falling_edge(index) + quarter for index in range(first - trim_decks.SAMPLE_LEAD - 1, last + 1)]
        codes = trim_codes(header, rows, times, supply)
        if len(set(codes[:-1])) != 1:
            raise MeasureError(f"the trim code moved while bit {bit} was sampled")
        if bit > 0 and not (codes[-1] >> (bit - 1)) & 1:
            raise MeasureError(f"bit {bit - 1} was not tried right after the samples of bit {bit}")
        if bit == 0:
            before, after = np.interp([times[-2], times[-1]], time, done)
            if before > 0.5 * supply or after < 0.5 * supply:
                raise MeasureError("done did not follow the samples of bit 0")


def search_result(path, done_by, windows=None):
    """Code found by the search, which must be done and hold still from done_by on."""
    header, rows = read_record(path)
    time = record_column(header, rows, "time")
    supply = float(np.median(record_column(header, rows, "v(vdd)")))
    after = time >= done_by
    if np.count_nonzero(after) < 2:
        raise MeasureError("the search record ends before the search is done")
    if np.min(record_column(header, rows, "v(done_d)")[after]) < 0.5 * supply:
        raise MeasureError("the search was not done in time")
    if windows is not None:
        check_timeline(header, rows, windows, supply)
    levels = []
    for name in trim_decks.TRIM_NODES[:5]:
        values = record_column(header, rows, name)[after]
        if np.ptp(values) > 0.25 * supply:
            raise MeasureError(f"{name} moved after the search was done")
        levels.append(float(values[-1]))
    return trim_code(levels, supply)


def ramp_figures(vin, codes, full):
    figures = {"t8": first_crossing(vin, codes)}
    if full:
        levels = transitions(vin, codes, rising=True)
        if levels[0] - vin[0] < MARGIN or vin[-1] - levels[-1] < MARGIN:
            raise MeasureError(
                f"the full ramp ({vin[0]:.3f} to {vin[-1]:.3f} V) does not reach 2 LSB beyond "
                f"T1 = {levels[0]:.3f} V and T15 = {levels[-1]:.3f} V")
        figures["t1"] = levels[0]
        figures["t15"] = levels[-1]
        figures["span"] = span_lsb(levels)
        figures["dnl"] = dnl_lsb(levels)
    return figures


def printed_values(log_text):
    """Every 'name = number' line that ngspice's print wrote."""
    values = {}
    for name, value in re.findall(r"^(\S+) = ([-+0-9.eE]+)\s*$", log_text, re.M):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable value {value} of {name}") from None
    return values


def mismatch_draw(log_text, deck):
    values = printed_values(log_text)
    missing = [name for name in trim_decks.MISMATCH_DEVICES if name.lower() not in values]
    if missing:
        raise MeasureError(f"{deck}: the log prints no {missing[0]}")
    return [values[name.lower()] for name in trim_decks.MISMATCH_DEVICES]


def check_same_sample(draws):
    """The search and every ramp must simulate the same mismatch sample."""
    decks = list(draws)
    if not decks:
        raise MeasureError("no deck printed its mismatch draw")
    reference = draws[decks[0]]
    for deck in decks[1:]:
        for name, first, other in zip(trim_decks.MISMATCH_DEVICES, reference, draws[deck]):
            if first != other:
                raise MeasureError(f"{name} is {first:g} in {decks[0]} but {other:g} in {deck}")


def conduction_windows(log_text):
    """Level 8's windows, VQ - Vtn - |Vtp|, from the operating point of a deck."""
    values = printed_values(log_text)
    if "v(xdut.vq)" not in values:
        raise MeasureError("the log prints no operating point of VQ")
    windows = {}
    for stage, (nmos, pmos) in trim_decks.WINDOW_DEVICES.items():
        if nmos.lower() not in values or pmos.lower() not in values:
            raise MeasureError(f"the log prints no threshold of level 8's {stage}")
        windows[stage] = values["v(xdut.vq)"] - values[nmos.lower()] - abs(values[pmos.lower()])
    return values["v(xdut.vq)"], windows


class Runner:
    def __init__(self, folder):
        self.folder = folder

    def start(self, name, text):
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        log = open(os.path.join(self.folder, f"{name}.log"), "w")
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        return name, process, log

    def finish(self, job, temp):
        name, process, log = job
        status = process.wait()
        log.close()
        with open(os.path.join(self.folder, f"{name}.log")) as handle:
            text = handle.read()
        if status != 0 or re.search(FAILURES, text, re.I | re.M):
            raise MeasureError(f"{name}: ngspice failed (exit {status}), see {name}.log")
        check_temperature(text, temp)
        return text


def corner_settings():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddh = float(os.environ["SIGNOFF_VDDH"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"corner setting missing or unreadable: {error}") from None
    return folder, header, netlist, temp, vdd, vddh


def main():
    folder, header, netlist, corner_temp, vdd, vddh = corner_settings()
    root = os.environ.get("ROOT") or os.getcwd()
    top = os.path.join(root, "spice", "quatiq.spice")
    source = os.path.join(root, "rtl", "trim_search.sv")
    with open(source) as handle:
        counts, samples = trim_decks.settle_counts(handle.read())

    # the compiled search stays in the run folder
    # ngspice lowers the case of the deck's strings, so the search is named
    # relative to the run folder, where ngspice runs
    search_object = "trim_search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, search_object), source], check=True)

    runner = Runner(folder)
    if not any(abs(temp - corner_temp) < 0.01 for temp in TEMPERATURES):
        raise MeasureError(f"the corner's temperature {corner_temp:g} C is not one of the trim temperatures")

    # a mismatch sample is judged on error and DNL alone, so it skips the
    # drift ramps where the corner itself is at 27 C
    temperatures = TEMPERATURES
    if os.environ.get("SIGNOFF_SEED") and abs(corner_temp - 27.0) < 0.01:
        temperatures = (27.0,)
        print("trim: mismatch sample, drift ramps not run", file=sys.stderr)

    # search at 27 C
    text, done_by, windows = trim_decks.search_deck(
        header, netlist, top, search_object, vdd, vddh, counts, samples)
    log_text = runner.finish(runner.start("search", text), 27.0)
    draws = {"search": mismatch_draw(log_text, "search")}
    code = search_result(os.path.join(folder, "search.txt"), done_by, windows)

    # the code held at each temperature, two ramps at a time, the full one first.
    # T8 always comes from a short ramp, because the rail sags while a full
    # ramp climbs into the span and would move T8 with it.
    pending = [(corner_temp, True)] + [(temp, False) for temp in temperatures]
    running = []
    t8 = {}
    try:
        while pending or running:
            while pending and len(running) < PARALLEL:
                temp, full_ramp = pending.pop(0)
                name = f"{'full' if full_ramp else 'ramp'}_{temperature_name(temp)}"
                text, begin = trim_decks.ramp_deck(
                    header, netlist, top, vdd, vddh, code, temp, full_ramp, f"{name}.txt")
                running.append((temp, full_ramp, name, begin, runner.start(name, text)))
            finished = [entry for entry in running if entry[4][1].poll() is not None]
            if not finished:
                sleep(1)
                continue
            running.remove(finished[0])
            temp, full_ramp, name, begin, job = finished[0]
            log_text = runner.finish(job, temp)
            draws[name] = mismatch_draw(log_text, name)
            figures = ramp_figures(*ramp_samples(os.path.join(folder, f"{name}.txt"), begin), full_ramp)
            if full_ramp:
                rail, conduction = conduction_windows(log_text)
                full = figures
            else:
                t8[temp] = figures["t8"]
    finally:
        # a failed ramp stops the others
        for *_, (_, process, log) in running:
            process.kill()
            process.wait()
            log.close()

    check_same_sample(draws)

    print(f"code = {code}")
    print(f"error_lsb = {abs(t8[27.0] - trim_decks.VMID) / LSB:.4f}")
    if len(t8) > 1:
        print(f"drift_lsb = {worst_drift(t8, 27.0):.4f}")
    print(f"dnl_lsb = {full['dnl']:.4f}")
    print(f"span_lsb_{temperature_name(corner_temp)} = {full['span']:.4f}")
    print(f"t1_v = {full['t1']:.5f}")
    print(f"t15_v = {full['t15']:.5f}")
    print(f"vq_trimmed_v = {rail:.5f}")
    print(f"window_quantizer_v = {conduction['quantizer']:.4f}")
    print(f"window_inverter_v = {conduction['inverter']:.4f}")
    print(f"window_trimmed_v = {min(conduction.values()):.4f}")
    for temp in temperatures:
        print(f"t8_{temperature_name(temp)}_v = {t8[temp]:.5f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
