"""The real-number model: block characterisation at the corner, its parameters, and its runs."""

import os
import re
import resource
import subprocess
import sys
from time import sleep

import numpy as np
from scipy.optimize import least_squares

from measure import delay as delay_measure
from measure import model_decks, trim_decks
from measure.codes import LEVELS, MeasureError, inl, transitions
from measure.enob import enob
from measure.levels import LSB
from measure.trim_bench import Runner, corner_settings, crossing, read_record, record_column

PARALLEL = 2
NOMINAL_CODE = model_decks.NOMINAL_CODE

# coherent sine near Nyquist: 2031 cycles in 4096 samples of 500 MS/s
SINE_SAMPLES = 4096
SINE_CYCLES = 2031
SAMPLE_RATE = 500e6
SINE_LEVEL_DB = -1.0
SINE_STEP_PS = 50

# the model's static ramp: 0.05 mV a sample across the widest span
RAMP_LOW = 0.26
RAMP_HIGH = 0.78
RAMP_POINTS = 10400

# rail fit: log-spaced times after each step, down to a residue of 0.02 % of it
FIT_FIRST = 0.2e-6
FIT_LAST = 30e-6
FIT_POINTS = 300
FIT_FLOOR = 2e-4


def temperature_name(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def run_decks(runner, decks):
    """decks: name -> (text, temperatures), PARALLEL at a time. Returns name -> log text."""
    pending = list(decks)
    running = []
    logs = {}
    try:
        while pending or running:
            while pending and len(running) < PARALLEL:
                name = pending.pop(0)
                running.append((name, runner.start(name, decks[name][0])))
            finished = [entry for entry in running if runner.done(entry[1])]
            if not finished:
                sleep(0.2)
                continue
            for entry in finished:
                running.remove(entry)
                name, job = entry
                logs[name] = runner.finish(job, tuple(decks[name][1]))
    finally:
        # a failed deck stops the others
        for _, (_, process, log) in running:
            process.kill()
            process.wait()
            log.close()
    return logs


def printed(log_text, name):
    found = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise MeasureError(f"the log prints {name} {len(found)} times")
    return float(found[0])


# regulator

def rail_figures(folder, log_text, vddh):
    header, rows = read_record(os.path.join(folder, "rail_code.txt"))
    index = record_column(header, rows, "v(index)")
    vq = record_column(header, rows, "v(vq)")
    codes = np.arange(model_decks.TOP_CODE + 1)
    at = [int(np.argmin(np.abs(index - code * model_decks.PIN_STEPS))) for code in codes]
    if any(abs(index[i] - code * model_decks.PIN_STEPS) > 1e-6 for i, code in zip(at, codes)):
        raise MeasureError("the rail sweep misses a code's index")
    vq_code = vq[at]
    if np.any(np.diff(vq_code) <= 0):
        raise MeasureError("VQ does not rise with every code")

    header, rows = read_record(os.path.join(folder, "rail_vddh.txt"))
    supply = record_column(header, rows, "v-sweep")
    vq_supply = record_column(header, rows, "v(vq)")
    if not supply.min() <= vddh <= supply.max():
        raise MeasureError(f"the VDDH sweep does not reach {vddh} V")
    # local slope at the corner's VDDH, over one step either side
    near = np.argsort(np.abs(supply - vddh))[:3]
    vq_vddh = float(np.polyfit(supply[near], vq_supply[near], 1)[0])
    vq_nominal = float(np.interp(vddh, supply, vq_supply))

    by_temp = {27.0: vq_nominal}
    for temp in model_decks.TEMPERATURES:
        if temp != 27.0:
            by_temp[temp] = printed(log_text, f"vq_{temperature_name(temp)}")
    warm = np.array(sorted(by_temp)) - 27.0
    temp2, temp1, _ = np.polyfit(warm, [by_temp[temp] for temp in sorted(by_temp)], 2)
    return {"vq_code": vq_code, "vq_vddh": vq_vddh, "vq_temp1": float(temp1), "vq_temp2": float(temp2),
            "vq_by_temp": by_temp}


def step_response(share1, tau1, tau2, age):
    return share1 * np.exp(-age / tau1) + (1.0 - share1) * np.exp(-age / tau2)


def rail_step_fit(folder):
    """Two-time-constant fit to the envelope of the rail's residue after each code step.

    The rail slews for the first few hundred nanoseconds and then rings
    slowly about its new level, so the model follows the largest residue
    left from each time on (normalised to the step), which is what the
    settle counts are sized by. The fit is on a log scale, tail included.
    """
    header, rows = read_record(os.path.join(folder, "rail_step.txt"))
    time = record_column(header, rows, "time")
    vq = record_column(header, rows, "v(vq)")
    ages = np.geomspace(FIT_FIRST, FIT_LAST, FIT_POINTS)
    envelope = np.zeros_like(ages)
    for number in range(len(model_decks.STEP_CODES) - 1):
        edge = model_decks.STEP_START + number * model_decks.STEP_HOLD
        end = edge + model_decks.STEP_HOLD
        before = float(np.interp(edge, time, vq))
        after = float(np.interp(end, time, vq))
        keep = (time >= edge) & (time <= end)
        residue = np.abs(vq[keep] - after) / abs(before - after)
        largest_after = np.maximum.accumulate(residue[::-1])[::-1]
        envelope = np.maximum(envelope, np.interp(ages, time[keep] - edge, largest_after))
    keep = envelope > FIT_FLOOR
    if np.count_nonzero(keep) < 20:
        raise MeasureError("the rail's residue falls below the fit's floor too soon")

    def residual(x):
        return np.log(step_response(x[0], x[1], x[2], ages[keep])) - np.log(envelope[keep])

    fit = least_squares(residual, [0.9, 0.2e-6, 3e-6], bounds=([0.0, 1e-9, 1e-8], [1.0, 20e-6, 40e-6]))
    if not fit.success:
        raise MeasureError("the rail's step response could not be fitted")
    share1, tau1, tau2 = fit.x
    return {"rail_share1": float(share1), "rail_tau1": float(tau1), "rail_tau2": float(tau2),
            "rail_fit_ratio": float(np.exp(np.max(np.abs(residual(fit.x)))))}


# bank

def bank_levels(path):
    """Levels of the bank on an ideal rail, where each output crosses VQ/2, and the gain there.

    Levels out of order are kept as they are: the model takes such a bank
    as it is, and its sine shows the damage.
    """
    header, rows = read_record(path)
    vin = record_column(header, rows, "v(vin)")
    tap = 0.5 * record_column(header, rows, "v(vq)")
    levels, gains = [], []
    for level, node in enumerate(model_decks.LEVEL_NODES, 1):
        output = record_column(header, rows, node)
        try:
            levels.append(crossing(vin, output, tap))
        except MeasureError as error:
            raise MeasureError(f"{os.path.basename(path)}, T{level}: {error}") from None
        gains.append(float(np.interp(levels[-1], vin, np.gradient(output, vin))))
    return np.array(levels), np.array(gains)


def bank_figures(folder, corner_temp):
    sweeps = {}
    for name, rail, temp in model_decks.bank_sweeps():
        sweeps[(rail, temp)] = bank_levels(os.path.join(folder, f"{name}.txt"))
    nominal = model_decks.BANK_NOMINAL
    rails = np.array(model_decks.BANK_RAILS) - nominal
    by_rail = np.array([sweeps[(rail, 27.0)][0] for rail in model_decks.BANK_RAILS])
    vq2, vq1, _ = np.polyfit(rails, by_rail, 2)
    temps = np.array(model_decks.TEMPERATURES) - 27.0
    by_temp = np.array([sweeps[(nominal, temp)][0] for temp in model_decks.TEMPERATURES])
    temp2, temp1, _ = np.polyfit(temps, by_temp, 2)
    trips, gains = sweeps[(nominal, 27.0)][0], sweeps[(nominal, corner_temp)][1]
    return {"trip": trips, "trip_vq1": vq1, "trip_vq2": vq2, "trip_temp1": temp1, "trip_temp2": temp2,
            "gain": gains, "corner_trips": sweeps[(nominal, corner_temp)][0]}


# delays

def sine_crossings(time, source, tap, outputs, trips, first):
    """(level, direction, input slope, delay) of every output crossing after time first.

    Each output crossing of the tap is paired with the latest crossing of
    the level's trip by the input in the same direction; an input crossing
    that the output never answered has no pair.
    """
    found = []
    slope = np.gradient(source, time)
    for level, (output, trip) in enumerate(zip(outputs, trips), 1):
        inputs = delay_measure.crossings(time, source, np.full_like(source, trip))
        for answer, direction in delay_measure.crossings(time, output, tap):
            if answer < first:
                continue
            earlier = [cause for cause, way in inputs if way == direction and cause < answer]
            if not earlier:
                continue
            cause = earlier[-1]
            found.append((level, direction, abs(float(np.interp(cause, time, slope))), answer - cause))
    return found


def fit_delays(crossings):
    """base + slope term / sqrt(slope) for each level and direction.

    The slope term is one for each direction and the base one for each level,
    fitted together by least squares over both sines. A level's output has
    not settled between the crossings of a near-Nyquist sine, and how far it
    had settled depends on the level's place in the sine, which its base
    carries.
    """
    figures = {}
    worst = 0.0
    for direction, edge in ((1, "rise"), (-1, "fall")):
        points = [(level, slope, delay) for level, way, slope, delay in crossings if way == direction]
        answered = sorted({level for level, _, _ in points})
        if len(answered) < LEVELS // 2:
            raise MeasureError(f"only {len(answered)} levels answered a {edge} of the sines")
        basis = np.zeros((len(points), LEVELS + 1))
        delays = np.zeros(len(points))
        for row, (level, slope, delay) in enumerate(points):
            basis[row, level - 1] = 1.0
            basis[row, LEVELS] = 1.0 / np.sqrt(slope)
            delays[row] = delay
        solution, *_ = np.linalg.lstsq(basis, delays, rcond=None)
        worst = max(worst, float(np.max(np.abs(delays - basis @ solution))))
        # a level that never answered takes the base of the nearest one that did
        bases = solution[:LEVELS].copy()
        for level in range(1, LEVELS + 1):
            if level not in answered:
                nearest = min(answered, key=lambda other: abs(other - level))
                bases[level - 1] = solution[nearest - 1]
        figures[f"{edge}_base"] = bases
        figures[f"{edge}_slope"] = np.full(LEVELS, solution[LEVELS])
    figures["fit_error"] = worst
    return figures


def delay_figures(folder):
    header, rows = read_record(os.path.join(folder, "delay_dc.txt"))
    names = ["v(src)", "v(xlatch.tap)"] + model_decks.LEVEL_NODES
    sweep = [record_column(header, rows, name) for name in names]
    trips = []
    for level, output in enumerate(sweep[2:], 1):
        try:
            trips.append(crossing(sweep[0], output, sweep[1]))
        except MeasureError as error:
            raise MeasureError(f"delay sweep, T{level}: {error}") from None

    first = 1.0 / model_decks.SINE_FREQUENCY
    crossings = []
    for record in ("delay_sine.txt", "delay_wider.txt"):
        header, rows = read_record(os.path.join(folder, record))
        time = record_column(header, rows, "time")
        columns = [record_column(header, rows, name) for name in names]
        crossings += sine_crossings(time, columns[0], columns[1], columns[2:], trips, first)
    figures = fit_delays(crossings)
    delays = [delay for *_, delay in crossings]
    figures["mean"] = float(np.mean(delays))
    figures["count"] = len(crossings)
    return figures


# latch

def latch_offset(path):
    """Middle of the band of inputs over which the decision changes, and the band's width.

    Within the band a slice alternates, since each decision leaves charge
    that favours the other side at the next edge.
    """
    header, rows = read_record(path)
    time = record_column(header, rows, "time")
    clock = record_column(header, rows, "v(clk)")
    difference = record_column(header, rows, "v(inp)") - record_column(header, rows, "v(inn)")
    output = record_column(header, rows, "v(q)")
    supply = float(np.max(clock))
    edges = [found for found, direction in delay_measure.crossings(time, clock, 0.5 * supply) if direction == 1]
    if len(edges) < 10:
        raise MeasureError(f"{os.path.basename(path)}: {len(edges)} clock edges")
    period = float(np.median(np.diff(edges)))
    read = [edge + 0.9 * period for edge in edges if edge + 0.9 * period < time[-1]]
    decisions = np.interp(read, time, output) > 0.5 * supply
    inputs = np.interp(edges[:len(read)], time, difference)
    ones = np.flatnonzero(decisions)
    zeros = np.flatnonzero(~decisions)
    if ones.size == 0 or zeros.size == 0 or zeros[0] != 0 or ones[-1] != len(decisions) - 1:
        raise MeasureError(f"{os.path.basename(path)}: the ramp does not take the decision from low to high")
    first_one, last_zero = ones[0], zeros[-1]
    return float(0.5 * (inputs[first_one] + inputs[last_zero])), float(inputs[last_zero] - inputs[first_one])


def latch_aperture(path):
    """Offset from the clock edge at which a crossing of the reference is last seen by the latch."""
    header, rows = read_record(path)
    time = record_column(header, rows, "time")
    output = record_column(header, rows, "v(qstep)")
    supply = float(np.max(record_column(header, rows, "v(clk)")))
    offsets = model_decks.APERTURE_FIRST + model_decks.APERTURE_STEP * np.arange(model_decks.APERTURE_CLOCKS)
    read = model_decks.CLOCK_EDGE + model_decks.CLOCK_PERIOD * np.arange(model_decks.APERTURE_CLOCKS) \
        + 0.9 * model_decks.CLOCK_PERIOD
    seen = np.interp(read, time, output) > 0.5 * supply
    if not seen[0] or seen[-1]:
        raise MeasureError(f"{os.path.basename(path)}: the aperture slice does not turn from seen to missed")
    # the split with the fewest decisions on the wrong side; near the aperture
    # a slice may decide either way, as its last decision leaves it inclined
    wrong = [np.count_nonzero(~seen[:split]) + np.count_nonzero(seen[split:]) for split in range(1, len(seen))]
    split = 1 + int(np.argmin(wrong))
    return float(0.5 * (offsets[split - 1] + offsets[split]))


def latch_figures(folder, vdd):
    found = [latch_offset(os.path.join(folder, f"latch_{supply * 100:.0f}.txt"))
             for supply in model_decks.LATCH_SUPPLIES]
    offsets = [offset for offset, _ in found]
    slope, _ = np.polyfit(model_decks.LATCH_SUPPLIES, offsets, 1)
    apertures = [latch_aperture(os.path.join(folder, f"latch_{supply * 100:.0f}.txt"))
                 for supply in model_decks.LATCH_SUPPLIES]
    return {"offset_nom": float(np.interp(vdd, model_decks.LATCH_SUPPLIES, offsets)), "offset_vdd": float(slope),
            "offsets": offsets, "band": max(band for _, band in found),
            "aperture": float(np.interp(vdd, model_decks.LATCH_SUPPLIES, apertures)), "apertures": apertures}


# noise

def noise_figures(log_text, gains):
    output = np.array([printed(log_text, f"noise_t{level}") for level in range(1, LEVELS + 1)])
    if np.any(~np.isfinite(output)) or np.any(output <= 0):
        raise MeasureError("a level's output noise is not a positive number")
    return output / np.abs(gains)


def converter_levels(columns):
    """T1 to T15 of the whole converter, where each feed-forward output crosses the latches' tap, in any order."""
    levels = []
    for level, node in enumerate(trim_decks.LEVEL_NODES, 1):
        try:
            levels.append(crossing(columns["v(vin)"], columns[node], columns["v(xdut.xlatch.tap)"]))
        except MeasureError as error:
            raise MeasureError(f"converter T{level}: {error}") from None
    return np.array(levels)


# parameters

def parameter_lines(vddh, vdd, rail, step, bank, delays, latch, noise):
    lines = [f"vq_code_{code} {value:.7g}" for code, value in enumerate(rail["vq_code"])]
    scalars = {
        "vddh_nom": vddh, "vq_vddh": rail["vq_vddh"], "vq_temp1": rail["vq_temp1"], "vq_temp2": rail["vq_temp2"],
        "rail_tau1": step["rail_tau1"], "rail_tau2": step["rail_tau2"], "rail_share1": step["rail_share1"],
        "rail_nom": model_decks.BANK_NOMINAL, "vdd_nom": vdd, "offset_nom": latch["offset_nom"],
        "offset_vdd": latch["offset_vdd"], "aperture": latch["aperture"],
    }
    lines += [f"{name} {value:.7g}" for name, value in scalars.items()]
    per_level = {
        "trip": bank["trip"], "trip_vq1": bank["trip_vq1"], "trip_vq2": bank["trip_vq2"],
        "trip_temp1": bank["trip_temp1"], "trip_temp2": bank["trip_temp2"], "gain": bank["gain"],
        "rise_base": delays["rise_base"], "rise_slope": delays["rise_slope"],
        "fall_base": delays["fall_base"], "fall_slope": delays["fall_slope"], "noise": noise,
    }
    for name, values in per_level.items():
        lines += [f"{name}_{level} {value:.7g}" for level, value in enumerate(values, 1)]
    return lines


def write_parameters(path, lines, changes=None):
    """The parameter file, with some names set to other values."""
    changes = changes or {}
    with open(path, "w") as handle:
        for line in lines:
            name = line.split()[0]
            stem = re.sub(r"_\d+$", "", name)
            if stem in changes:
                line = f"{name} {changes[stem](name)}"
            handle.write(line + "\n")


# model runs in Icarus

def compile_model(root, folder, name, parameter_file):
    sources = [os.path.join(root, path) for path in ("model/quatiq_model.sv", "benches/model_tb.sv",
                                                       "rtl/trim_search.sv")]
    target = os.path.join(folder, f"{name}.vvp")
    result = subprocess.run(["iverilog", "-g2012", f'-Pmodel_tb.PARAMETER_FILE="{parameter_file}"', "-o", target]
                            + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return target


def run_model(folder, program, name, plusargs):
    out = f"{name}.txt"
    arguments = ["vvp", "-n", program] + [f"+{key}={value}" for key, value in plusargs.items()] + [f"+out={out}"]
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(arguments, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"FATAL|error", text, re.I):
        raise MeasureError(f"{name}: the model run failed, see {name}.log")
    return os.path.join(folder, out)


def read_words(path, count):
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.shape[0] != count or rows.shape[1] != 3:
        raise MeasureError(f"{path}: {rows.shape[0]} samples, not {count}")
    return rows[:, 1], rows[:, 2].astype(int)


def read_search(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    found = re.search(r"^code (\d+)$", text, re.M)
    if not found:
        raise MeasureError("the search on the model never raised done")
    return int(found.group(1))


def sine_settings(levels):
    """Offset and amplitude of a -1 dBFS sine at the full scale of these levels, 16/14 of T15 - T1."""
    full_scale = (LEVELS + 1) / (LEVELS - 1) * (levels[-1] - levels[0])
    return 0.5 * (levels[0] + levels[-1]), 10 ** (SINE_LEVEL_DB / 20) * 0.5 * full_scale


def main():
    folder, header, netlist, corner_temp, vdd = corner_settings()
    root = os.environ.get("ROOT") or os.getcwd()
    try:
        vddh = float(os.environ["SIGNOFF_VDDH"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"corner setting missing or unreadable: {error}") from None
    if not any(abs(temp - corner_temp) < 0.01 for temp in model_decks.TEMPERATURES):
        raise MeasureError(f"the corner's temperature {corner_temp:g} C is not one of the characterised ones")
    rail_block = os.path.join(root, "benches", "rail_block.sp")
    harness = os.path.join(root, "benches", "harness.sp")
    runner = Runner(folder)

    # block characterisation, and the whole converter's levels at code 16
    converter, parts = trim_decks.static_deck(header, netlist, harness, corner_temp, vdd, NOMINAL_CODE,
                                              record="converter.txt")
    logs = run_decks(runner, {
        "converter": (converter, [corner_temp]),
        "rail": (model_decks.rail_deck(header, netlist, rail_block, vdd), model_decks.TEMPERATURES),
        "bank": (model_decks.bank_deck(header, netlist), model_decks.TEMPERATURES),
        "rail_step": (model_decks.step_deck(header, netlist, rail_block, vdd), [27.0]),
        "delay": (model_decks.delay_deck(header, netlist, corner_temp), [corner_temp]),
        "latch": (model_decks.latch_deck(header, netlist, corner_temp), [corner_temp]),
    })
    rail = rail_figures(folder, logs["rail"], vddh)
    step = rail_step_fit(folder)
    bank = bank_figures(folder, corner_temp)
    delays = delay_figures(folder)
    latch = latch_figures(folder, vdd)
    logs.update(run_decks(runner, {"noise": (model_decks.noise_deck(header, netlist, corner_temp, bank["corner_trips"]),
                                     [corner_temp])}))
    noise = noise_figures(logs["noise"], bank["gain"])

    converter_header, converter_rows = read_record(os.path.join(folder, "converter.txt"))
    first, last = parts["full"]
    columns = {name: record_column(converter_header, converter_rows, name)[first:last] for name in converter_header}
    transistor_levels = converter_levels(columns)

    lines = parameter_lines(vddh, vdd, rail, step, bank, delays, latch, noise)
    write_parameters(os.path.join(folder, "model_params.txt"), lines)
    write_parameters(os.path.join(folder, "model_quiet.txt"), lines, {"noise": lambda name: "0"})
    # every level on one delay, the mean of those read on the sines, with no slope term
    mean_delay = delays["mean"]
    write_parameters(os.path.join(folder, "model_static.txt"), lines, {
        "noise": lambda name: "0", "rise_slope": lambda name: "0", "fall_slope": lambda name: "0",
        "rise_base": lambda name: f"{mean_delay:.7g}", "fall_base": lambda name: f"{mean_delay:.7g}"})
    with open(os.path.join(folder, "rail.txt"), "w") as handle:
        handle.write("code vq\n")
        for code, value in enumerate(rail["vq_code"]):
            handle.write(f"{code} {value:.6f}\n")

    # model runs
    programs = {name: compile_model(root, folder, name, f"model_{name}.txt") for name in ("params", "quiet", "static")}
    corner = {"temp": f"{corner_temp:g}", "vdd": f"{vdd:g}", "vddh": f"{vddh:g}"}
    ramp = run_model(folder, programs["quiet"], "model_ramp",
                     dict(corner, mode="ramp", trim=NOMINAL_CODE, low=RAMP_LOW, high=RAMP_HIGH, points=RAMP_POINTS))
    vin, codes = read_words(ramp, RAMP_POINTS)
    model_levels = transitions(vin, codes)
    agreement = np.abs(model_levels - transistor_levels) / LSB

    search = run_model(folder, programs["params"], "model_search", dict(corner, mode="search", temp="27"))
    code = read_search(search)

    # the sine at the corner's own full scale, from the model's levels with the code found
    at_code = run_model(folder, programs["quiet"], "model_ramp_trimmed",
                        dict(corner, mode="ramp", trim=code, low=RAMP_LOW, high=RAMP_HIGH, points=RAMP_POINTS))
    trimmed_levels = transitions(*read_words(at_code, RAMP_POINTS))
    offset, amplitude = sine_settings(trimmed_levels)
    sine = dict(corner, mode="sine", trim=code, offset=f"{offset:.6f}", amplitude=f"{amplitude:.6f}",
                frequency=f"{SINE_CYCLES / SINE_SAMPLES * SAMPLE_RATE * 1e-9:.9f}", points=SINE_SAMPLES,
                step_ps=SINE_STEP_PS)
    results = {}
    for name in ("static", "quiet", "params"):
        record = run_model(folder, programs[name], f"model_sine_{name}", sine)
        _, words = read_words(record, SINE_SAMPLES)
        results[name] = enob(words, SINE_CYCLES)
    os.replace(os.path.join(folder, "model_sine_params.txt"), os.path.join(folder, "model_sine.txt"))

    for level in range(LEVELS):
        print(f"model: T{level + 1} model {model_levels[level]:.5f} V, transistors {transistor_levels[level]:.5f} V",
              file=sys.stderr)
    print(f"transition_error_lsb = {float(np.max(agreement)):.4f}")
    print(f"enob = {results['params'][0]:.4f}")
    print(f"enob_levels_bits = {results['static'][0]:.4f}")
    print(f"enob_no_noise_bits = {results['quiet'][0]:.4f}")
    # error contributions in LSB rms beyond ideal quantization, each the growth of the sine's residual
    levels_rms = np.sqrt(max(results["static"][1] ** 2 - 1.0 / 12.0, 0.0))
    delay_rms = np.sqrt(max(results["quiet"][1] ** 2 - results["static"][1] ** 2, 0.0))
    noise_rms = np.sqrt(max(results["params"][1] ** 2 - results["quiet"][1] ** 2, 0.0))
    print(f"error_levels_lsb = {levels_rms:.4f}")
    print(f"error_delay_lsb = {delay_rms:.4f}")
    print(f"error_noise_lsb = {noise_rms:.4f}")
    print(f"inl_lsb = {float(np.max(np.abs(inl(trimmed_levels)))):.4f}")
    print(f"trim_code = {code}")
    print(f"noise_uv = {float(np.max(noise)) * 1e6:.1f}")
    print(f"latch_offset_mv = {latch['offset_nom'] * 1e3:.3f}")
    print(f"latch_aperture_ps = {latch['aperture'] * 1e12:.1f}")
    print(f"delay_mean_ps = {delays['mean'] * 1e12:.1f}")
    print(f"delay_fit_error_ps = {delays['fit_error'] * 1e12:.1f}")
    print(f"rail_tau1_us = {step['rail_tau1'] * 1e6:.3f}")
    print(f"rail_tau2_us = {step['rail_tau2'] * 1e6:.3f}")
    print(f"rail_fit_ratio = {step['rail_fit_ratio']:.3f}")
    print(f"vq_code16_v = {rail['vq_code'][NOMINAL_CODE]:.5f}")
    for name, seconds in runner.cpu.items():
        print(f"model: {name} took {seconds:.1f} s of CPU", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
