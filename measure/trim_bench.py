"""Production trim at 27 C against the transistors, then the static transfer at -40, 27 and 105 C."""

import os
import re
import resource
import subprocess
import sys
from time import sleep

import numpy as np

from measure import bank, trim_decks
from measure.codes import LEVELS, MeasureError, dnl_lsb, load_wrdata, read_header, span_lsb
from measure.levels import LSB, VMID

TEMPERATURES = (27.0, -40.0, 105.0)
TARGET_LEVEL = 8
PARALLEL = 2
TOP_CODE = 31

# ngspice errors, and a co-simulation that did not load its search
FAILURES = r"^\s*Error|simulation interrupted|Timestep too small|Unable to open input file|mismatched XSPICE/co-simulator"

# two decks of one sample solve the same operating point to the solver's tolerance
WITNESS_TOLERANCE = 20e-6


def temperature_name(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def analysis_temperatures(log_text):
    found = re.findall(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)", log_text)
    return [float(value) for value in found]


def check_temperature(log_text, wanted):
    """Every analysis ran at wanted, or, for several temperatures, each ran and no other."""
    temps = analysis_temperatures(log_text)
    if not temps:
        raise MeasureError("the log names no analysis temperature")
    if isinstance(wanted, (tuple, list)):
        found = sorted({round(temp, 2) for temp in temps})
        if found != sorted({round(temp, 2) for temp in wanted}):
            raise MeasureError(f"analyses ran at {found} C, not at {sorted(set(wanted))} C")
        return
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


def worst_drift(t8_by_temp, reference):
    others = [value for temp, value in t8_by_temp.items() if temp != reference]
    if not others:
        raise MeasureError("no temperature besides the reference")
    return max(abs(value - t8_by_temp[reference]) for value in others) / LSB


# search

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


def decision_record(path, windows):
    """MSB read at every sampling edge, and the code after each bit's decision."""
    header, rows = read_record(path)
    time = record_column(header, rows, "time")
    supply = float(np.median(record_column(header, rows, "v(vdd)")))
    msb = record_column(header, rows, "v(d3)")
    samples = []
    decided = []
    for first, last in windows:
        edges = [trim_decks.falling_edge(index) for index in range(first, last + 1)]
        samples.append("".join(str(int(level > 0.5 * supply)) for level in np.interp(edges, time, msb)))
        after = trim_decks.falling_edge(last) + 0.25 * trim_decks.SEARCH_PERIOD
        decided.append(trim_codes(header, rows, [after], supply)[0])
    return samples, decided


def tester_time(path):
    """Start's rising edge to done's, in seconds."""
    header, rows = read_record(path)
    time = record_column(header, rows, "time")
    done = record_column(header, rows, "v(done_d)")
    supply = float(np.median(record_column(header, rows, "v(vdd)")))
    high = np.flatnonzero(done > 0.5 * supply)
    if high.size == 0:
        raise MeasureError("done never rose")
    return float(time[high[0]]) - trim_decks.START_HIGH[0]


def initial_witness(path):
    """Bank node and rail at the search's first operating point."""
    header, rows = read_record(path)
    return {name: float(record_column(header, rows, name)[0]) for name in ("v(xdut.xbank.q8)", "v(xdut.vq)")}


# static transfer

def crossing(vin, output, tap):
    """Input where output crosses the tap, interpolated between the points either side.

    Exactly one crossing is allowed in the part given.
    """
    difference = np.asarray(output) - np.asarray(tap)
    above = difference > 0
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size == 0:
        raise MeasureError("no crossing")
    if index.size > 1:
        raise MeasureError(f"{index.size} crossings")
    i = index[0]
    return float(vin[i] + (0 - difference[i]) * (vin[i + 1] - vin[i]) / (difference[i + 1] - difference[i]))


def part(header, rows, span):
    first, last = span
    return {name: record_column(header, rows, name)[first:last] for name in header}


def static_transitions(columns):
    """T1 to T15 on a sweep of the full range."""
    vin = columns["v(vin)"]
    tap = columns["v(xdut.xlatch.tap)"]
    levels = []
    for level, node in enumerate(trim_decks.LEVEL_NODES, 1):
        try:
            levels.append(crossing(vin, columns[node], tap))
        except MeasureError as error:
            raise MeasureError(f"T{level}: {error} of the tap between {vin.min():.3f} and {vin.max():.3f} V") from None
    levels = np.array(levels)
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("transitions are not in order")
    return levels


def conduction_windows(columns, fine=None):
    """Level 8's windows on its quantizer (VIN to q8) and its inverter (q8 to T8).

    The inverter's is read on the fine sweep about T8 where there is one.
    """
    fine = columns if fine is None else fine
    rail = float(np.median(columns["v(xdut.vq)"]))
    stages = {
        "quantizer": (columns["v(vin)"], columns["v(xdut.xbank.q8)"]),
        "inverter": (fine["v(xdut.xbank.q8)"], fine["v(xdut.t8)"]),
    }
    windows = {}
    for stage, (stage_in, stage_out) in stages.items():
        try:
            windows[stage] = bank.stage_window(stage_in, stage_out, rail)
        except ValueError as error:
            raise MeasureError(f"level 8's {stage} window: {error}") from None
    return rail, windows


def static_figures(path, parts, temp, corner_temp, zoom=None):
    header, rows = read_record(path)
    full = part(header, rows, parts["full"])
    levels = static_transitions(full)
    figures = {"levels": levels, "t8": levels[TARGET_LEVEL - 1], "span": span_lsb(levels)}
    if abs(temp - corner_temp) < 0.01:
        figures["dnl"] = dnl_lsb(levels)
        fine = full if zoom is None else part(*read_record(zoom), (0, None))
        figures["rail"], figures["windows"] = conduction_windows(full, fine)
        figures["gain"] = t8_gain(fine, figures["t8"])
    if "next" in parts:
        following = part(header, rows, parts["next"])
        try:
            figures["t8_next"] = crossing(following["v(vin)"], following["v(xdut.t8)"], following["v(xdut.xlatch.tap)"])
        except MeasureError as error:
            raise MeasureError(
                f"T8 with the next code: {error} of the tap between {trim_decks.NEXT_LOW:.3f} and "
                f"{trim_decks.NEXT_HIGH:.3f} V") from None
    if "witness" in parts:
        first = parts["witness"][0]
        figures["witness"] = {name: float(record_column(header, rows, name)[first]) for name in ("v(xdut.xbank.q8)", "v(xdut.vq)")}
    return figures


def t8_gain(columns, t8):
    """dV(T8)/dVIN at T8, through the quantizer and the feed-forward inverter."""
    vin = columns["v(vin)"]
    order = np.argsort(vin)
    slope = np.gradient(columns["v(xdut.t8)"][order], vin[order])
    return float(np.interp(t8, vin[order], slope))


def check_bracket(code, t8, t8_next):
    """The search ends on the highest code whose T8 lies below VMID."""
    if t8 >= VMID:
        raise MeasureError(f"T8 with the found code {code} is {t8:.5f} V, not below VMID {VMID:.3f} V")
    if t8_next is not None and t8_next <= VMID:
        raise MeasureError(f"T8 with code {code + 1} is {t8_next:.5f} V, not above VMID {VMID:.3f} V")


# same sample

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


def check_same_sample(draws, witnesses=None):
    """The search and every sweep must simulate the same mismatch sample.

    draws holds each deck's threshold shifts outside the bank; witnesses
    holds, for the decks that share the search's first operating point,
    the bank node and the rail there.
    """
    decks = list(draws)
    if not decks:
        raise MeasureError("no deck printed its mismatch draw")
    reference = draws[decks[0]]
    for deck in decks[1:]:
        for name, first, other in zip(trim_decks.MISMATCH_DEVICES, reference, draws[deck]):
            if first != other:
                raise MeasureError(f"{name} is {first:g} in {decks[0]} but {other:g} in {deck}")
    witnesses = witnesses or {}
    names = list(witnesses)
    if len(names) == 1:
        raise MeasureError("only one deck gave the bank's operating point")
    for deck in names[1:]:
        for node, value in witnesses[names[0]].items():
            other = witnesses[deck].get(node)
            if other is None or abs(other - value) > WITNESS_TOLERANCE:
                raise MeasureError(f"{node} is {value:.6f} V in {names[0]} but {other} in {deck}")


class Runner:
    def __init__(self, folder, environment=None):
        self.folder = folder
        self.environment = environment
        self.cpu = {}
        self.ended = {}

    def start(self, name, text):
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        log = open(os.path.join(self.folder, f"{name}.log"), "w")
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=self.environment)
        return name, process, log

    def done(self, job):
        """Whether the deck has ended; its CPU is read as it is reaped."""
        name, process, _ = job
        if name not in self.ended:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid == 0:
                return False
            self.ended[name] = status, usage
        return True

    def finish(self, job, temp):
        name, process, log = job
        if name not in self.ended:
            self.ended[name] = os.wait4(process.pid, 0)[1:]
        status, usage = self.ended[name]
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        log.close()
        with open(os.path.join(self.folder, f"{name}.log")) as handle:
            text = handle.read()
        if process.returncode != 0 or re.search(FAILURES, text, re.I | re.M):
            raise MeasureError(f"{name}: ngspice failed (exit {process.returncode}), see {name}.log")
        check_temperature(text, temp)
        return text


def corner_settings():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"corner setting missing or unreadable: {error}") from None
    return folder, header, netlist, temp, vdd


def run_search(runner, folder, root, header, netlist, vdd, tmax=trim_decks.SEARCH_TMAX, trtol=trim_decks.SEARCH_TRTOL,
               name="search"):
    source = os.path.join(root, "rtl", "trim_search.sv")
    with open(source) as handle:
        counts, samples = trim_decks.settle_counts(handle.read())

    # ngspice lowers the case of the deck's strings, so the compiled search
    # is named relative to the run folder, where ngspice runs
    search_object = "trim_search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, search_object), source], check=True)

    harness = os.path.join(root, "benches", "harness.sp")
    text, pattern, done_by, windows = trim_decks.search_deck(
        header, netlist, harness, search_object, vdd, counts, samples, tmax, trtol)
    text = text.replace("wrdata search.txt", f"wrdata {name}.txt")
    with open(os.path.join(folder, trim_decks.PATTERN), "w") as handle:
        handle.write(pattern)
    log_text = runner.finish(runner.start(name, text), 27.0)
    record = os.path.join(folder, f"{name}.txt")
    code = search_result(record, done_by, windows)
    return {
        "code": code,
        "draw": mismatch_draw(log_text, name),
        "decisions": decision_record(record, windows),
        "tester_time": tester_time(record),
        "witness": initial_witness(record),
        "windows": windows,
    }


def run_static(runner, folder, root, header, netlist, vdd, code, temperatures, corner_temp):
    """Sweeps at each temperature, two at a time; the 27 C one also with the next code."""
    harness = os.path.join(root, "benches", "harness.sp")
    pending = list(temperatures)
    running = []
    results = {}
    try:
        while pending or running:
            while pending and len(running) < PARALLEL:
                temp = pending.pop(0)
                name = f"static_{temperature_name(temp)}"
                at_trim = abs(temp - 27.0) < 0.01
                next_code = code + 1 if at_trim and code < TOP_CODE else None
                # the search's first operating point: VMID, and the trim pins low at power-up
                start = [0.0] * 5 if at_trim else None
                own = abs(temp - corner_temp) < 0.01
                text, parts = trim_decks.static_deck(
                    header, netlist, harness, temp, vdd, code, next_code, start, f"{name}.txt",
                    f"{name}_zoom.txt" if own else None)
                running.append((temp, name, parts, runner.start(name, text)))
            finished = [entry for entry in running if runner.done(entry[3])]
            if not finished:
                sleep(0.5)
                continue
            running.remove(finished[0])
            temp, name, parts, job = finished[0]
            log_text = runner.finish(job, temp)
            zoom = os.path.join(folder, f"{name}_zoom.txt") if abs(temp - corner_temp) < 0.01 else None
            figures = static_figures(os.path.join(folder, f"{name}.txt"), parts, temp, corner_temp, zoom)
            figures["draw"] = mismatch_draw(log_text, name)
            results[temp] = figures
    finally:
        # a failed sweep stops the others
        for *_, (_, process, log) in running:
            process.kill()
            process.wait()
            log.close()
    return results


def main():
    folder, header, netlist, corner_temp, vdd = corner_settings()
    root = os.environ.get("ROOT") or os.getcwd()
    runner = Runner(folder)
    if not any(abs(temp - corner_temp) < 0.01 for temp in TEMPERATURES):
        raise MeasureError(f"the corner's temperature {corner_temp:g} C is not one of the trim temperatures")

    # a mismatch sample is judged on error and DNL alone, so it skips the
    # drift temperatures where the corner itself is at 27 C
    temperatures = TEMPERATURES
    if os.environ.get("SIGNOFF_SEED") and abs(corner_temp - 27.0) < 0.01:
        temperatures = (27.0,)
        print("trim: mismatch sample, drift sweeps not run", file=sys.stderr)

    search = run_search(runner, folder, root, header, netlist, vdd)
    code = search["code"]
    static = run_static(runner, folder, root, header, netlist, vdd, code, temperatures, corner_temp)

    draws = {"search": search["draw"]}
    draws.update({f"static_{temperature_name(temp)}": figures["draw"] for temp, figures in static.items()})
    check_same_sample(draws, {"search": search["witness"], "static_27": static[27.0]["witness"]})
    witness = ", ".join(f"{node} {value:.6f} V" for node, value in search["witness"].items())
    print(f"trim: search and static_27 agree at VMID with the pins low: {witness}", file=sys.stderr)

    at_trim = static[27.0]
    own = static[corner_temp]
    t8 = {temp: figures["t8"] for temp, figures in static.items()}
    samples, decided = search["decisions"]
    print(f"trim: samples {' '.join(samples)}, codes {' '.join(map(str, decided))}", file=sys.stderr)

    print(f"code = {code}")
    print(f"tester_time_us = {search['tester_time'] * 1e6:.3f}")
    print(f"error_lsb = {abs(at_trim['t8'] - VMID) / LSB:.4f}")
    if len(t8) > 1:
        print(f"drift_lsb = {worst_drift(t8, 27.0):.4f}")
    print(f"dnl_lsb = {own['dnl']:.4f}")
    for temp in temperatures:
        print(f"span_lsb_{temperature_name(temp)} = {static[temp]['span']:.4f}")
    print(f"t1_v = {own['levels'][0]:.5f}")
    print(f"t15_v = {own['levels'][-1]:.5f}")
    for temp in temperatures:
        print(f"t8_{temperature_name(temp)}_v = {t8[temp]:.5f}")
    if "t8_next" in at_trim:
        print(f"t8_next_v = {at_trim['t8_next']:.5f}")
        print(f"trim_step_mv = {(at_trim['t8_next'] - at_trim['t8']) * 1e3:.3f}")
    print(f"t8_gain = {own['gain']:.1f}")
    print(f"vq_trimmed_v = {own['rail']:.5f}")
    print(f"window_quantizer_v = {own['windows']['quantizer']:.4f}")
    print(f"window_inverter_v = {own['windows']['inverter']:.4f}")
    print(f"window_trimmed_v = {min(own['windows'].values()):.4f}")
    for name, seconds in runner.cpu.items():
        print(f"trim: {name} took {seconds:.1f} s of CPU", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")

    # every figure is printed first, so that a failed bracket can be read
    if code == TOP_CODE:
        print(f"trim: code {TOP_CODE} has no next code, so only its own T8 is checked against VMID", file=sys.stderr)
    check_bracket(code, at_trim["t8"], at_trim.get("t8_next"))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
