"""ngspice decks of the trim bench: the co-simulated search and the ramps."""

import re

PERIOD = 2e-9
# the tester trims with a 25 MHz clock, so the search's settle counts are in
# its cycles and the co-simulation carries a tenth of the clock edges
SEARCH_PERIOD = 40e-9
FIRST_EDGE = 1e-9
VMID = 0.490
LSB = 0.02

# short ramp about the target; the full ramp reaches 2 LSB beyond the widest
# span measured (T1 0.304 V and T15 0.738 V at ff_hot)
# the 27 C ramp reads errors up to three times their 0.5 LSB limit, and the
# drift ramps reach the 1.5 LSB drift limit on top of that error
FINE_HALF = 1.5 * LSB
FINE_STEP = 1e-3
DRIFT_HALF = 2.5 * LSB
# drift away from 27 C needs no finer reading than the coarse step
DRIFT_STEP = 2e-3
FULL_LOW = 0.260
FULL_HIGH = 0.780
COARSE_STEP = 2e-3
LEAD_SAMPLES = 6
TAIL_SAMPLES = 6

# search control; start spans two falling edges of the trim clock
RESET = (2e-9, 4e-9)
START_HIGH = (6e-9, 66e-9)
# converter clocks ahead of each bit's first sample, and trim clocks after done
SAMPLE_LEAD = 2
SEARCH_TAIL = 2
EDGE = 50e-12

SAVED = ["v(vin)", "v(clk)", "v(vdd)", "v(d3)", "v(d2)", "v(d1)", "v(d0)", "v(xdut.vq)"]
TRIM_NODES = ["v(trim4_d)", "v(trim3_d)", "v(trim2_d)", "v(trim1_d)", "v(trim0_d)", "v(done_d)"]

# threshold shifts drawn for the sample, printed by every deck
MISMATCH_DEVICES = [
    "@n.xdut.xbank.xqn8.nsg13_lv_nmos[delvto]",
    "@n.xdut.xbank.xqp8.nsg13_lv_pmos[delvto]",
    "@n.xdut.xbank.xfn8.nsg13_lv_nmos[delvto]",
    "@n.xdut.xbank.xfp8.nsg13_lv_pmos[delvto]",
    "@n.xdut.xota.xmpa.nsg13_hv_pmos[delvto]",
]

# level 8's quantizer and feed-forward inverter, NMOS then PMOS
WINDOW_DEVICES = {
    "quantizer": ("@n.xdut.xbank.xqn8.nsg13_lv_nmos[vth]", "@n.xdut.xbank.xqp8.nsg13_lv_pmos[vth]"),
    "inverter": ("@n.xdut.xbank.xfn8.nsg13_lv_nmos[vth]", "@n.xdut.xbank.xfp8.nsg13_lv_pmos[vth]"),
}


def settle_counts(source_text):
    counts = {}
    for bit in range(5):
        found = re.search(rf"parameter\s+int\s+SETTLE{bit}\s*=\s*(\d+)", source_text)
        if not found:
            raise ValueError(f"no SETTLE{bit} parameter in the search source")
        counts[bit] = int(found.group(1))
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
    """PWL of the converter's clock, pulsing only for the words that are sampled.

    The word read on falling edge k was decided on rising edge k - 1, so each
    window starts SAMPLE_LEAD rising edges ahead of its first sample.
    """
    points = [(0.0, 0.0)]
    for first, last in windows:
        for index in range(first - SAMPLE_LEAD, last + 1):
            rise = FIRST_EDGE + index * period
            fall = rise + 0.5 * period
            points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points


def ramp_points(start_time, full, fine_step=FINE_STEP, half=FINE_HALF):
    """PWL corners of a rising ramp whose samples fall on the clock edges.

    The short ramp covers the target at fine_step a sample, the full ramp
    the widest span at COARSE_STEP a sample. Also returns where the samples
    to be measured begin, two clocks before the ramp.
    """
    segments = [(VMID - half, VMID + half, fine_step)]
    if full:
        segments = [(FULL_LOW, FULL_HIGH, COARSE_STEP)]

    # first sampling edge after the input has held still
    edge = FIRST_EDGE + PERIOD * (int((start_time - FIRST_EDGE) / PERIOD) + 1 + LEAD_SAMPLES)
    points = [(0.0, segments[0][0]), (edge, segments[0][0])]
    for begin, end, step in segments:
        samples = int(round((end - begin) / step))
        edge += samples * PERIOD
        points.append((edge, end))
    stop = edge + TAIL_SAMPLES * PERIOD
    points.append((stop, segments[-1][1]))
    return points, stop, points[1][0] - 2 * PERIOD


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {value:.6f}" for time, value in points)


def bench_sources(vdd, vddh, clock=None):
    if clock is None:
        clock = f"pulse(0 {vdd} {FIRST_EDGE * 1e9:g}n {EDGE * 1e12:g}p {EDGE * 1e12:g}p {(PERIOD / 2 - EDGE) * 1e9:g}n {PERIOD * 1e9:g}n)"
    return f"""
* supplies and references through their source resistance
vvddh vddh_s 0 {vddh}
rvddh vddh_s vddh 0.5
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvref vref_s 0 1.2
rvref vref_s vref 10
iibias vddh ibias 10u
ribias vddh ibias 10meg

* clock, 50 ps edges
vclk clk_s 0 {clock}
rclk clk_s clk 50

xdut vin clk trim4 trim3 trim2 trim1 trim0 d3 d2 d1 d0 vref ibias vddh vdd 0 quatiq
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
"""


def preamble(title, header, netlist, top, temp):
    # the header sets the corner's temperature, and the later .temp wins;
    # the 1 Tohm shunt on every node keeps the sparse solver fast at cold
    return f"""{title}
.include "{header}"
.include "{netlist}"
.include "{top}"
.temp {temp:g}
.option rshunt=1e12
"""


def trim_pins(vdd, code):
    lines = ["* trim code from tester pins through 1 k"]
    for bit in range(4, -1, -1):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"vtrim{bit} trim{bit}_d 0 {level:g}")
        lines.append(f"rtrim{bit} trim{bit}_d trim{bit} 1k")
    return "\n".join(lines)


def control(record, stop, extra_saves=(), extra_columns=(), step=200e-12, windows=False, limit=False):
    saves = " ".join(SAVED + list(extra_saves))
    columns = " ".join(SAVED + list(extra_columns))
    lines = [".control", f"save {saves}"]
    if windows:
        # vin sits at its dc value, VMID, in this operating point
        vth = [name for pair in WINDOW_DEVICES.values() for name in pair]
        lines += ["op", "print v(xdut.vq) " + " ".join(vth)]
    lines.append("print " + " ".join(MISMATCH_DEVICES))
    # the print step also caps the time step, so it is set to a tenth of a
    # clock and the edges set their own
    tmax = f" 0 {step * 1e12:g}p" if limit else ""
    lines += [
        f"tran {step * 1e12:g}p {stop * 1e9:.4f}n{tmax}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {record} {columns}",
        ".endc",
        ".end",
    ]
    return "\n" + "\n".join(lines) + "\n"


def search_deck(header, netlist, top, search_object, vdd, vddh, counts, samples):
    """The search at 27 C while the tester holds VMID at the input."""
    windows = sample_windows(counts, samples)
    done_by = falling_edge(windows[-1][1] + 1)
    stop = falling_edge(windows[-1][1] + 1 + SEARCH_TAIL)
    half = 0.5 * vdd
    text = preamble("quatiq trim search co-simulated with the converter", header, netlist, top, 27)
    text += bench_sources(vdd, vddh, f"pwl({pwl(gated_clock(windows, vdd))})")
    text += f"""
* tester: VMID from 50 ohm
vvin vin_s 0 {VMID}
rvin vin_s vin 50

* the search's own 25 MHz clock runs throughout; the converter is clocked
* only around the samples, since the settle intervals carry no figure
vtck tck 0 pulse(0 {vdd} {FIRST_EDGE * 1e9:g}n {EDGE * 1e12:g}p {EDGE * 1e12:g}p {(SEARCH_PERIOD / 2 - EDGE) * 1e9:g}n {SEARCH_PERIOD * 1e9:g}n)

* search control pins; reset falls and rises so that the search leaves it in IDLE
vrst rst_s 0 pwl(0 {vdd} {RESET[0] * 1e9:g}n {vdd} {RESET[0] * 1e9 + 0.1:g}n 0 {RESET[1] * 1e9:g}n 0 {RESET[1] * 1e9 + 0.1:g}n {vdd})
vstart start_s 0 pwl(0 0 {START_HIGH[0] * 1e9:g}n 0 {START_HIGH[0] * 1e9 + 0.1:g}n {vdd} {START_HIGH[1] * 1e9:g}n {vdd} {START_HIGH[1] * 1e9 + 0.1:g}n 0)

* the search runs on the falling edge of the clock, half a period after D changes
abits [tck rst_s start_s] [clk_b rst_b start_b] tobits
.model tobits adc_bridge in_low={half:g} in_high={half:g} rise_delay=1p fall_delay=1p
amsb [d3] [msb_b] tomsb
.model tomsb adc_bridge in_low={0.3 * vdd:g} in_high={0.7 * vdd:g} rise_delay=1p fall_delay=1p
asearch [~clk_b rst_b start_b msb_b] [trim4_b trim3_b trim2_b trim1_b trim0_b done_b] search
.model search d_cosim simulation="ivlng" sim_args=["{search_object}"]
alevels [trim4_b trim3_b trim2_b trim1_b trim0_b done_b] [trim4_d trim3_d trim2_d trim1_d trim0_d done_d] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd:g} out_undef={half:g} input_load=1f t_rise=100p t_fall=100p
rtrim4 trim4_d trim4 1k
rtrim3 trim3_d trim3 1k
rtrim2 trim2_d trim2 1k
rtrim1 trim1_d trim1 1k
rtrim0 trim0_d trim0 1k
"""
    # the rail settles over microseconds, and the clock edges and trim code
    # changes set their own breakpoints
    text += control("search.txt", stop, TRIM_NODES, TRIM_NODES, step=2e-9, limit=True)
    return text, done_by, windows


def ramp_deck(header, netlist, top, vdd, vddh, code, temp, full_ramp, record):
    if abs(temp - 27.0) < 0.01:
        points, stop, begin = ramp_points(0.0, full_ramp)
    else:
        points, stop, begin = ramp_points(0.0, full_ramp, DRIFT_STEP, DRIFT_HALF)
    text = preamble(f"quatiq ramp at {temp:g} C, trim code {code}", header, netlist, top, temp)
    text += bench_sources(vdd, vddh)
    text += f"""
* rising ramp about the target, from 50 ohm
vvin vin_s 0 dc {VMID} pwl({pwl(points)})
rvin vin_s vin 50

{trim_pins(vdd, code)}
"""
    text += control(record, stop, windows=full_ramp)
    return text, begin
