"""ngspice decks that characterise the blocks for the real-number model."""

from measure.levels import VMID
from measure.trim_decks import code_levels

TOP_CODE = 31
NOMINAL_CODE = 16
PIN_STEPS = 4

# VDDH is swept over the specification's supply range
VDDH_LOW = 2.7
VDDH_HIGH = 3.6
VDDH_STEP = 0.05
TEMPERATURES = (-40.0, 27.0, 105.0)

# rail steps of the search's first trial (0 to 16) and of a dropped bit (16 to 8)
STEP_CODES = (0, 16, 8)
STEP_HOLD = 40e-6
STEP_START = 1e-6
STEP_TMAX = 100e-9

# bank on an ideal rail: three rails at 27 C cover codes 0 to 31, and the
# nominal rail at the ends of the temperature range
BANK_RAILS = (1.00, 1.10, 1.20)
BANK_NOMINAL = 1.10
BANK_LOW = 0.15
BANK_HIGH = 0.85
BANK_STEP = 1e-3

# Delays are read on near-Nyquist sines, where a level's output has no time
# to settle between crossings and answers sooner than after a ramp from rest:
# -1 dBFS of the bank's own full scale, and 1.4 times that, so that every
# level is crossed at two slopes. Three periods each, the first left out.
SINE_FREQUENCY = 127 / 256 * 500e6
SINE_PERIODS = 3
SINE_LEVEL = 10 ** (-1 / 20)
SINE_WIDER = 1.4
DELAY_TMAX = 10e-12

# latch: one slice, its input ramped through the reference at the 500 MHz clock
LATCH_SUPPLIES = (1.08, 1.20, 1.32)
LATCH_REFERENCE = 0.55
LATCH_SWING = 3e-3
LATCH_CLOCKS = 45
CLOCK_PERIOD = 2e-9
CLOCK_EDGE = 1.025e-9

# aperture: a second slice sees its input cross the reference at a set time
# from each clock edge, 10 ps later each clock, on 40 mV ramps of 0.2 V/ns
APERTURE_FIRST = -150e-12
APERTURE_STEP = 10e-12
APERTURE_CLOCKS = 41
APERTURE_SWING = 20e-3
APERTURE_RAMP = 100e-12

# output noise integrated over the whole band of the level's output node
NOISE_LOW = 1e3
NOISE_HIGH = 1e11

LEVEL_NODES = [f"v(t{level})" for level in range(1, 16)]

SUPPLIES = """* supplies and references through their source resistance
vvddh vddh_s 0 {vddh}
rvddh vddh_s vddh 0.5
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvref vref_s 0 1.2
rvref vref_s vref 10
iibias vddh ibias 10u
ribias vddh ibias 10meg
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k
"""

BANK_LOADS = "\n".join(f"cw{level} t{level} 0 6f" for level in range(15, 0, -1)) + "\n"


def preamble(title, header, netlist, temp, extra=()):
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{path}"' for path in extra]
    lines.append(f".temp {temp:g}")
    return "\n".join(lines) + "\n"


def code_index_pwl(vdd, bit):
    """Trim pin against a sweep index on which code c sits at index c * PIN_STEPS."""
    points = []
    for code in range(TOP_CODE + 1):
        points.append((code * PIN_STEPS, code_levels(code, vdd)[4 - bit]))
    return ", ".join(f"{index}, {level:g}" for index, level in points)


def rail_deck(header, netlist, rail_block, vdd):
    """VQ against code at 27 C, against VDDH at code 16, and at code 16 at -40 and 105 C."""
    text = preamble("quatiq rail against trim code, VDDH and temperature, VIN at VMID", header, netlist, 27,
                    [rail_block])
    text += SUPPLIES
    text += f"""
vvin vin_s 0 {VMID}
rvin vin_s vin 50

* the sweep index carries the trim pins, code c at index {PIN_STEPS} c
vindex index 0 {NOMINAL_CODE * PIN_STEPS}
"""
    for bit in range(4, -1, -1):
        text += f"btrim{bit} trim{bit}_s 0 v = pwl(v(index), {code_index_pwl(vdd, bit)})\n"
    text += f"""
.option rshunt=1e12

.control
save v(index) v(vq)
set wr_singlescale
set wr_vecnames
dc vindex 0 {TOP_CODE * PIN_STEPS} 1
wrdata rail_code.txt v(index) v(vq)
dc vvddh {VDDH_LOW:g} {VDDH_HIGH:g} {VDDH_STEP:g}
wrdata rail_vddh.txt v(vq)
"""
    for temp in TEMPERATURES:
        if temp == 27.0:
            continue
        name = f"vq_{'m' if temp < 0 else ''}{abs(temp):g}"
        text += f"""option temp={temp:g}
op
let {name} = v(vq)
print {name}
"""
    text += """.endc
.end
"""
    return text


def step_deck(header, netlist, rail_block, vdd):
    """VQ through the code steps of STEP_CODES, each held STEP_HOLD, at 27 C."""
    times = [0.0]
    pins = [code_levels(STEP_CODES[0], vdd)]
    for number, code in enumerate(STEP_CODES[1:]):
        edge = STEP_START + number * STEP_HOLD
        times += [edge, edge + 1e-9]
        pins += [pins[-1], code_levels(code, vdd)]
    stop = STEP_START + (len(STEP_CODES) - 1) * STEP_HOLD
    text = preamble("quatiq rail step response to trim code steps, clock stopped", header, netlist, 27, [rail_block])
    text += SUPPLIES
    text += f"""
vvin vin_s 0 {VMID}
rvin vin_s vin 50
"""
    for bit in range(4, -1, -1):
        points = " ".join(f"{time * 1e6:.6f}u {levels[4 - bit]:g}" for time, levels in zip(times, pins))
        text += f"vtrim{bit} trim{bit}_s 0 pwl({points})\n"
    text += f"""
* the residue is read to a tenth of a millivolt, as in the settle bench
.option reltol=3e-4
.option rshunt=1e12

.control
save v(vq)
set wr_singlescale
set wr_vecnames
tran {STEP_TMAX * 1e9:g}n {stop * 1e6:g}u 0 {STEP_TMAX * 1e9:g}n
wrdata rail_step.txt v(vq)
.endc
.end
"""
    return text


def bank_deck(header, netlist):
    """Static transfer of the bank alone on an ideal rail, at three rails and three temperatures."""
    text = preamble("quatiq quantizer bank on an ideal rail, levels against rail and temperature", header, netlist, 27)
    text += f"""
vvq vq 0 {BANK_NOMINAL}
vvin vin 0 {VMID}
xbank vin t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vq 0 tiq_bank
"""
    text += BANK_LOADS
    saves = " ".join(["v(vin)", "v(vq)"] + LEVEL_NODES)
    text += f"""
.control
save {saves}
set wr_singlescale
set wr_vecnames
"""
    for name, rail, temp in bank_sweeps():
        text += f"""option temp={temp:g}
alter vvq dc = {rail:g}
dc vvin {BANK_LOW:g} {BANK_HIGH:g} {BANK_STEP:g}
wrdata {name}.txt {saves}
"""
    text += """.endc
.end
"""
    return text


def bank_sweeps():
    """Record name, rail and temperature of each bank sweep."""
    sweeps = [(f"bank_{rail * 1000:.0f}_27", rail, 27.0) for rail in BANK_RAILS]
    for temp in TEMPERATURES:
        if temp != 27.0:
            sweeps.append((f"bank_{BANK_NOMINAL * 1000:.0f}_{'m' if temp < 0 else ''}{abs(temp):g}", BANK_NOMINAL, temp))
    return sweeps


def delay_deck(header, netlist, temp):
    stop = SINE_PERIODS / SINE_FREQUENCY
    text = preamble("quatiq per-level delay on near-Nyquist sines, latches as load", header, netlist, temp)
    text += f"""
vvdd vdd_s 0 {{vdd}}
rvdd vdd_s vdd 0.5
vvq vq 0 {BANK_NOMINAL}

* clock held low, so every latch input sits in its precharge state as before a sampling edge
vclk clk_s 0 0
rclk clk_s clk 50

vsrc src 0 dc {VMID} sin({VMID} 0.1 {SINE_FREQUENCY:.6g} 0)
rsrc src vin 50
xbank vin t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vq 0 tiq_bank
xlatch t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 clk
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 clkb vq vdd 0 latch_bank
"""
    text += BANK_LOADS
    text += "cclkb clkb 0 40f\n"
    saves = " ".join(["v(src)", "v(xlatch.tap)"] + LEVEL_NODES)
    text += f"""
.control
set wr_singlescale
set wr_vecnames
save {saves}
dc vsrc 0.2 0.8 1m
wrdata delay_dc.txt {saves}
meas dc span_t1_v when v(t1)=v(xlatch.tap) rise=1
meas dc span_t15_v when v(t15)=v(xlatch.tap) rise=1
let sine_offset_v = (span_t1_v + span_t15_v) / 2
let sine_amplitude_v = {SINE_LEVEL:.6f} * (16 / 14) * (span_t15_v - span_t1_v) / 2
let wider_amplitude_v = {SINE_WIDER:g} * sine_amplitude_v
print sine_offset_v sine_amplitude_v wider_amplitude_v
alter @vsrc[sin] = [ $&sine_offset_v $&sine_amplitude_v {SINE_FREQUENCY:.6g} 0 ]
alter vsrc dc = $&sine_offset_v
tran {DELAY_TMAX * 1e12:g}p {stop * 1e9:.4f}n 0 {DELAY_TMAX * 1e12:g}p
wrdata delay_sine.txt {saves}
setplot dc1
alter @vsrc[sin] = [ $&sine_offset_v $&wider_amplitude_v {SINE_FREQUENCY:.6g} 0 ]
tran {DELAY_TMAX * 1e12:g}p {stop * 1e9:.4f}n 0 {DELAY_TMAX * 1e12:g}p
wrdata delay_wider.txt {saves}
.endc
.end
"""
    return text


def aperture_points():
    """The aperture slice's input: low while the clock is low, up through the reference at each offset."""
    low = LATCH_REFERENCE - APERTURE_SWING
    high = LATCH_REFERENCE + APERTURE_SWING
    points = [(0.0, low)]
    for clock in range(APERTURE_CLOCKS):
        edge = CLOCK_EDGE + clock * CLOCK_PERIOD
        crossing = edge + APERTURE_FIRST + clock * APERTURE_STEP
        points += [(edge - 0.9e-9, low), (crossing - APERTURE_RAMP, low), (crossing + APERTURE_RAMP, high),
                   (edge + 0.8e-9, high)]
    points.append((points[-1][0] + 0.3e-9, low))
    return " ".join(f"{time * 1e12:.1f}p {value:.4f}" for time, value in points)


def latch_deck(header, netlist, temp):
    """One latch slice against a fixed reference, its input ramped through it, at three supplies."""
    stop = (LATCH_CLOCKS + 1) * CLOCK_PERIOD
    low = LATCH_REFERENCE - LATCH_SWING
    high = LATCH_REFERENCE + LATCH_SWING
    text = preamble("quatiq latch slice offset against VDD, 500 MHz clock", header, netlist, temp)
    text += f"""
.param vlatch=1.2
vvdd vdd 0 {{vlatch}}
vclk clk_s 0 pulse(0 {{vlatch}} 1n 50p 50p 0.95n 2n)
rclk clk_s clk 50
xck clkn clk vdd 0 sg13g2_inv_8
vinn inn 0 {LATCH_REFERENCE}
* both inputs from ideal sources: the kickback on a level's output is the bank's, not the latch's
vinp inp 0 pwl(0 {low} 1n {low} {stop * 1e9:.3f}n {high})
xslice inp inn clk clkn q vdd 0 latch_slice
cq q 0 12f
vstep step 0 pwl({aperture_points()})
xaperture step inn clk clkn qstep vdd 0 latch_slice
cqstep qstep 0 12f

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(inp) v(inn) v(q) v(step) v(qstep)
"""
    for supply in LATCH_SUPPLIES:
        text += f"""alterparam vlatch = {supply:g}
reset
tran 10p {stop * 1e9:.3f}n
wrdata latch_{supply * 100:.0f}.txt v(clk) v(inp) v(inn) v(q) v(step) v(qstep)
"""
    text += """.endc
.end
"""
    return text


def noise_deck(header, netlist, temp, trips):
    """Output noise of each level at its own trip, bank on the nominal rail."""
    text = preamble("quatiq quantizer noise at each level's trip", header, netlist, temp)
    text += f"""
vvq vq 0 {BANK_NOMINAL}
vvin vin 0 dc {VMID} ac 1
xbank vin t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vq 0 tiq_bank
"""
    text += BANK_LOADS
    text += """
.control
* KLU gives wrong noise; the sparse solver serves
option sparse
"""
    for level, trip in enumerate(trips, 1):
        text += f"""alter vvin dc = {trip:.6f}
noise v(t{level}) vvin dec 20 {NOISE_LOW:g} {NOISE_HIGH:g}
let noise_t{level} = onoise_total
print noise_t{level}
"""
    text += """.endc
.end
"""
    return text
