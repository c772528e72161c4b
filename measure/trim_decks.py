"""ngspice decks of the trim bench: the co-simulated search and the static sweeps."""

import re

from measure.levels import LSB, VMID

# the tester trims with a 25 MHz clock, so the search's settle counts are in
# its cycles
SEARCH_PERIOD = 40e-9
FIRST_EDGE = 1e-9
EDGE = 50e-12

# search control; start spans two falling edges of the trim clock
RESET = (2e-9, 4e-9)
START_HIGH = (6e-9, 66e-9)
# converter clocks ahead of each bit's first sample, and trim clocks after done;
# the first clock after the converter has idled decides the first sample
SAMPLE_LEAD = 1
SEARCH_TAIL = 2
# the step may grow to half a trim clock between the converter's bursts
SEARCH_TMAX = 100e-9
# XSPICE devices make ngspice cut trtol from 7 to 1 for the whole circuit,
# which nearly doubles the points of every converter clock; the sweeps run at 7
SEARCH_TRTOL = 7

SEARCH_SAVED = ["v(clk)", "v(vdd)", "v(d3)", "v(xdut.vq)", "v(xdut.xbank.q8)"]
TRIM_NODES = ["v(trim4_s)", "v(trim3_s)", "v(trim2_s)", "v(trim1_s)", "v(trim0_s)", "v(done_d)"]
PATTERN = "pattern.txt"

# static sweeps: the full one reaches 2 LSB beyond the widest span measured
# (T1 0.304 V and T15 0.738 V at ff_hot), at 1 mV a point and 0.25 mV about T8
FULL_LOW = 0.260
FULL_HIGH = 0.780
SWEEP_STEP = 1e-3
FINE_STEP = 0.25e-3
FINE_HALF = 12e-3
# level 8's inverter switches within a few millivolts of VIN, where the
# quantizer's gain of 40 to 90 spreads q8 too thinly for its window; a
# second sweep of a fifth of an index step covers 7 mV either side of T8
ZOOM_HALF = 28
ZOOM_STEP = 0.4
# the next code's T8 is looked for from 0.5 LSB below the target to 1.5 LSB above
NEXT_LOW = VMID - 0.5 * LSB
NEXT_HIGH = VMID + 1.5 * LSB
NEXT_STEP = 0.5e-3
MOVE_STEP = 10e-3
PIN_STEPS = 4

LEVEL_NODES = [f"v(xdut.t{level})" for level in range(1, 16)]
STATIC_SAVED = ["v(vin)", "v(xdut.xlatch.tap)", "v(xdut.vq)", "v(xdut.xbank.q8)"] + LEVEL_NODES

# threshold shifts of schematic devices outside the bank, printed by every deck
MISMATCH_DEVICES = [
    "@n.xdut.xota.xmpa.nsg13_hv_pmos[delvto]",
    "@n.xdut.xota.xmpb.nsg13_hv_pmos[delvto]",
]


def settle_counts(source_text):
    counts = {}
    for bit in range(5):
        found = re.search(rf"parameter\s+int\s+SETTLE{bit}\s*=\s*(\d+)", source_text)
        if not found:
            raise ValueError(f"no SETTLE{bit} parameter in the search source")
        counts[bit] = int(found.group(1))
        if counts[bit] < 1:
            raise ValueError(f"SETTLE{bit} is {counts[bit]}")
    samples = re.search(r"parameter\s+int\s+SAMPLES\s*=\s*(\d+)", source_text)
    if not samples:
        raise ValueError("no SAMPLES parameter in the search source")
    return counts, int(samples.group(1))


def sample_windows(counts, samples):
    """First and last falling edge of the trim clock on which each bit is sampled.

    Edge 0 is the first falling edge, where start takes the search out of
    IDLE. Bits run from 4 down to 0, each settling for its count.
    """
    windows = []
    edge = 1
    for bit in range(4, -1, -1):
        edge += counts[bit]
        windows.append((edge, edge + samples - 1))
        edge += samples
    return windows


def falling_edge(index, period=SEARCH_PERIOD):
    return FIRST_EDGE + (index + 0.5) * period


def gated_clock(windows, vdd, period=SEARCH_PERIOD):
    """PWL of the converter's clock, one burst for each window of samples.

    The word read on falling edge k was decided on rising edge k - 1, so each
    burst starts SAMPLE_LEAD rising edges ahead of its first sample.
    """
    points = [(0.0, 0.0)]
    for first, last in windows:
        for index in range(first - SAMPLE_LEAD, last + 1):
            rise = FIRST_EDGE + index * period
            fall = rise + 0.5 * period
            points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points


def tester_pattern(stop, period=SEARCH_PERIOD):
    """d_source lines for the trim clock, reset and start, changes only."""
    events = {0.0: {"clock": 0, "reset": 1, "start": 0}}
    edge = FIRST_EDGE
    level = 1
    while edge < stop:
        events.setdefault(edge, {})["clock"] = level
        edge += 0.5 * period
        level = 1 - level
    events.setdefault(RESET[0], {})["reset"] = 0
    events.setdefault(RESET[1], {})["reset"] = 1
    events.setdefault(START_HIGH[0], {})["start"] = 1
    events.setdefault(START_HIGH[1], {})["start"] = 0

    state = {"clock": 0, "reset": 1, "start": 0}
    lines = []
    for time in sorted(events):
        state.update(events[time])
        levels = " ".join(f"{state[name]}s" for name in ("clock", "reset", "start"))
        lines.append(f"{time:.6e} {levels}")
    return "\n".join(lines) + "\n"


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {value:.6f}" for time, value in points)


def preamble(title, header, netlist, harness, temp):
    # the header sets the corner's temperature, and the later .temp wins.
    # Plain Newton never finds the converter's operating point and gmin
    # stepping always does, so the first attempt is skipped: 5 s a deck.
    return f"""{title}
.include "{header}"
.include "{netlist}"
.include "{harness}"
.temp {temp:g}
.option noopiter
"""


def code_levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(4, -1, -1)]


def search_deck(header, netlist, harness, search_object, vdd, counts, samples, tmax=SEARCH_TMAX, trtol=SEARCH_TRTOL):
    """The search at 27 C while the tester holds VMID at the input.

    Returns the deck, the tester pattern, the time by which the search must
    be done, and the windows of samples.
    """
    windows = sample_windows(counts, samples)
    done_by = falling_edge(windows[-1][1] + 1)
    stop = falling_edge(windows[-1][1] + 1 + SEARCH_TAIL)
    half = 0.5 * vdd
    text = preamble("quatiq trim search co-simulated with the converter", header, netlist, harness, 27)
    text += f"""
* tester: VMID from 50 ohm
vvin vin_s 0 {VMID}
rvin vin_s vin 50

* the converter is clocked only around the samples, and stopped while VQ settles
vclk clk_s 0 pwl({pwl(gated_clock(windows, vdd))})

* the tester's 25 MHz clock, reset and start are digital events, which cost
* one time point an edge where an analog pulse costs several
apattern [tck_b rst_b start_b] pattern
.model pattern d_source input_file="{PATTERN}"

* the search runs on the falling edge of the clock, half a period after D changes
amsb [d3] [msb_b] tomsb
.model tomsb adc_bridge in_low={0.3 * vdd:g} in_high={0.7 * vdd:g} rise_delay=1p fall_delay=1p
asearch [~tck_b rst_b start_b msb_b] [trim4_b trim3_b trim2_b trim1_b trim0_b done_b] search
.model search d_cosim simulation="ivlng" sim_args=["{search_object}"]
alevels [trim4_b trim3_b trim2_b trim1_b trim0_b done_b] [trim4_s trim3_s trim2_s trim1_s trim0_s done_d] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd:g} out_undef={half:g} input_load=1f t_rise=100p t_fall=100p
"""
    saves = " ".join(SEARCH_SAVED + TRIM_NODES)
    xtrtol = f"set xtrtol={trtol:g}\n" if trtol else ""
    text += f"""
.control
save {saves}
print {" ".join(MISMATCH_DEVICES)}
{xtrtol}tran {tmax * 1e9:g}n {stop * 1e9:.4f}n 0 {tmax * 1e9:g}n
set wr_singlescale
set wr_vecnames
wrdata search.txt {saves}
.endc
.end
"""
    return text, tester_pattern(stop), done_by, windows


def sweep_plan(start_pins, code, next_code, vdd):
    """Corners of the static sweep's index against input and trim pins.

    One dc sweep of an index carries the whole plan, since every sweep starts
    from an operating point that costs as much as 200 points. The plan holds
    VMID with the starting code, moves to the found code, runs the full
    sweep down with 0.25 mV points about T8, and, for a next code, climbs
    through T8 once more with it. Returns the corners and the index ranges
    of the parts.
    """
    corners = []
    parts = {}

    def add(vin, pins):
        corners.append((len(corners), vin, list(pins)))

    def move(vin_to, pins_to, steps):
        _, vin_from, pins_from = corners[-1]
        for step in range(1, steps + 1):
            share = step / steps
            add(vin_from + share * (vin_to - vin_from),
                [a + share * (b - a) for a, b in zip(pins_from, pins_to)])

    def sweep(high, low, step):
        pins = corners[-1][2]
        for point in range(1, int(round((high - low) / step)) + 1):
            add(high - point * step, pins)

    add(VMID, start_pins if start_pins is not None else code_levels(code, vdd))
    parts["witness"] = (0, 1)
    found = code_levels(code, vdd)
    move(VMID, found, PIN_STEPS)
    move(FULL_HIGH, found, int(round((FULL_HIGH - VMID) / MOVE_STEP)))

    first = len(corners) - 1
    fine_high = VMID + FINE_HALF
    fine_low = VMID - FINE_HALF
    sweep(FULL_HIGH, fine_high, SWEEP_STEP)
    sweep(fine_high, fine_low, FINE_STEP)
    sweep(fine_low, FULL_LOW, SWEEP_STEP)
    parts["full"] = (first, len(corners))

    if next_code is not None:
        move(NEXT_LOW, found, int(round((NEXT_LOW - FULL_LOW) / MOVE_STEP)))
        move(NEXT_LOW, code_levels(next_code, vdd), PIN_STEPS)
        first = len(corners) - 1
        count = int(round((NEXT_HIGH - NEXT_LOW) / NEXT_STEP))
        for point in range(1, count + 1):
            add(NEXT_LOW + point * NEXT_STEP, code_levels(next_code, vdd))
        parts["next"] = (first, len(corners))
    return corners, parts


def index_pwl(corners, column):
    """B-source pwl of one column against the index, on its corners alone."""
    values = [(index, vin if column == 1 else pins[column - 2]) for index, vin, pins in corners]
    kept = [values[0]]
    for previous, current, following in zip(values, values[1:], values[2:]):
        slope_in = current[1] - previous[1]
        slope_out = following[1] - current[1]
        if abs(slope_in - slope_out) > 1e-9:
            kept.append(current)
    kept.append(values[-1])
    return ", ".join(f"{index}, {value:.7g}" for index, value in kept)


def static_deck(header, netlist, harness, temp, vdd, code, next_code=None, start_pins=None, record="static.txt",
                zoom=None):
    """Operating points of the whole converter with the code held and the clock stopped.

    Given a zoom record, a second sweep with finer steps about T8 is written there.
    """
    corners, parts = sweep_plan(start_pins, code, next_code, vdd)
    title = f"quatiq static transfer at {temp:g} C, trim code {code}"
    text = preamble(title, header, netlist, harness, temp)
    text += """
* clock stopped, input from 50 ohm
vclk clk_s 0 0
rvin vin_s vin 50

* the sweep index carries the input and the trim pins
vindex index 0 0
"""
    text += f"bvin vin_s 0 v = pwl(v(index), {index_pwl(corners, 1)})\n"
    for bit, column in zip(range(4, -1, -1), range(2, 7)):
        text += f"btrim{bit} trim{bit}_s 0 v = pwl(v(index), {index_pwl(corners, column)})\n"
    saves = " ".join(STATIC_SAVED)
    text += f"""
.control
save {saves}
print {" ".join(MISMATCH_DEVICES)}
dc vindex 0 {len(corners) - 1} 1
set wr_singlescale
set wr_vecnames
wrdata {record} {saves}
"""
    if zoom:
        first, last = parts["full"]
        text += f"""meas dc t8_index when v(xdut.t8)=v(xdut.xlatch.tap) fall=1 from={first} to={last - 1}
let zoom_low = t8_index - {ZOOM_HALF}
let zoom_high = t8_index + {ZOOM_HALF}
dc vindex $&zoom_low $&zoom_high {ZOOM_STEP:g}
wrdata {zoom} {saves}
"""
    text += """.endc
.end
"""
    return text, parts
