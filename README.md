# quatiq

quatiq is a 4-bit, 500 MS/s flash ADC hard macro on IHP SG13G2 for the AGC and signal-strength path of a radio receiver. It has no resistor ladder. Its fifteen decision levels are the trip voltages of threshold-inverter quantizers (TIQ), whose NMOS to PMOS strength ratios place them 20 mV apart across a 320 mV span. The quantizers run from a regulated rail VQ of about 1.10 V, and a 5-bit production trim moves VQ, and with it every level, until the 7-to-8 transition sits on the mid-scale target. A feed-forward inverter after each quantizer gives gain, a double-tail latch (a two-stage StrongARM) on the core supply samples it against a mid-rail tap of VQ on every rising clock edge, and static logic turns the thermometer code into a registered 4-bit word one clock later.

```
            VREF   TRIM[4:0]
              |       |
        +-----v-------v-----+  VTAP   +-----+  GATE  +------------+
        |   trim divider    |-------->| OTA |------->| pass stage |---+--- VQ (about 1.10 V)
        +-------------------+         +-----+        +------------+   |
                                        ^  VFB = VQ/2        |         |
                                        +--------------------+         |
                                                      +------------+   |
                                                      | rail shunt |---+
                                                      +------------+   |
  VIN ---(50 ohm)---+---> 15 TIQ + feed-forward inverters (on VQ) -----+
                    |          | T[15:1]                               |
                    |   +------v------------------------+              |
        CLK ------------> 15 double-tail latches, SR (VDD) <- VQ/2 tap +
                        +------+------------------------+
                               | Q[15:1], CLKB (buffered CLK)
                        +------v--------------------------------+
                        | majority bubble corrector, encoder,   |---> D[3:0]
                        | 4 flip-flops                          |
                        +---------------------------------------+
```

The rail has two loops. The OTA and the sg13_hv pass device set VQ at DC to twice the trim tap (VFB = VQ/2), with a main-loop unity-gain frequency of 0.25 to 0.36 MHz over the five corners and three input points (loop bench, sign-off run of commit 2b3fcf5, schematic). The rail shunt holds VQ at signal speed: a common-gate PMOS sense stage on VQ drives, through a coupling capacitor, an NMOS shunt that carries about 0.7 mA at mid-scale, so the bank's current swing with the input is taken from the shunt rather than from the rail capacitance. Its own references are held by 1 Mohm filters, so the OTA alone sets the DC level. The pass stage's compensation capacitor returns to VDDH, so the pass gate follows a supply step.

Each latch output is replaced by the majority of itself and its two neighbours before the top of the thermometer code is found, so any single bubble decodes within 1 LSB of the clean code.

## Ports

| port | direction | description |
|---|---|---|
| VIN | input | analog input, DC coupled from a 50 ohm source |
| CLK | input | 500 MHz sample clock at core levels; sampling on the rising edge |
| TRIM[4:0] | input | trim code at core levels; 16 is nominal |
| D[3:0] | output | output word, registered on the rising edge after the sampling edge (latency one clock) |
| VREF | input | 1.20 V reference for the trim divider |
| IBIAS | input | 10 uA bias current into the macro, from VDDH |
| VDDH | supply | analog supply, 2.7 to 3.6 V |
| VDD | supply | core supply, 1.08 to 1.32 V |
| VSS | supply | ground |

The mid-scale target VMID is 0.490 V. It is where level 8 has equal NMOS and PMOS strength, so the two threshold temperature coefficients cancel there. It was chosen from the bank's DC transfer at tt on a 1.10 V rail (bank_dc bench) and is frozen.

## Results

Every figure below comes from ngspice, in the sign-off run `signoff run signoff/quatiq.toml` that `.ci/run` made on a clean clone of commit a118581 on an 8-core machine with an empty HOME. In every bench that holds the quantizer bank, the bank is the drawn one, extracted with capacitance only; the regulator, the latch bank and the encoder are schematic, with their estimated wire loads. A figure of a bench that holds only the bank (bank_dc) is extracted; the others are called extracted bank below. That run ended SIGNOFF FAIL on one item besides the pending ones: signoff took the settle bench's residue (0.088 mV at most) for a figure printed without its unit's prefix, and the bench now lists it as printed in mV. The sign-off run of commit 1d01603 (`.ci/run` on a clean clone, passed) read the same trim errors and codes, power and sine figures with the same circuits and benches, and adds the model, logic and flow rows, whose figures below are from that run. It ended SIGNOFF OPEN for the converter and SIGNOFF PASS for the drawn bank alone, with all three planted faults of the converter's configuration caught. Every item that still fails is listed in signoff/pending with its figure.

Corners: tt (27 C, 3.3 V, 1.2 V); ss_cold (-40 C, 2.7 V, 1.08 V); ff_hot (105 C, 3.6 V, 1.32 V); sf_cold and fs_cold (-40 C, 2.7 V, 1.08 V). Mismatch rows give the range over their eight fixed-seed samples.

The specification's rows:

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_cold | bench |
|---|---|---|---|---|---|---|---|
| codes in a slow ramp | at least 16 | 16 | 16 | 16 | 16 | 16 | ramp |
| code reversals, rising ramp | 0 | 0 | 0 | 0 | 0 | 0 | ramp |
| 7-to-8 error after trim (LSB) | 0.5 | 0.029 | 0.153 | 0.088 | 0.007 | 0.007 | trim |
| error after trim, 8 samples at tt (LSB) | 0.5 | 0.039 to 0.265 in 7; sample 6 voided | | | | | trim |
| drift over -40 to 105 C (LSB) | 1.5 | 0.750 | 0.593 | 0.905 | 0.735 | 0.753 | trim |
| drift, stretch (LSB) | 0.75 | 0.750 | 0.593 | 0.905 | 0.735 | 0.753 | trim |
| DNL after trim (LSB) | 0.5 | 0.017 | 0.171 | 0.049 | 0.175 | 0.037 | trim |
| DNL after trim, 8 samples at tt (LSB) | 0.5 | 0.146 to 0.198 in 7; sample 6 voided | | | | | trim |
| 7-to-8 shift over supplies (LSB) | 0.25 | 0.004 | 0.003 | 0.010 | 0.003 | 0.004 | supply |
| phase margin, worst loop (deg) | at least 45 | 67.0 | 70.6 | 65.3 | 69.7 | 69.4 | loop |
| start-up settling (us) | 10 | 2.70 | 2.85 | 2.44 | 2.43 | 2.68 | startup |
| start-up peak of VQ (V) | 1.5 | 1.290 | 1.284 | 1.296 | 1.287 | 1.289 | startup |
| power with a -1 dBFS sine (mW) | 8 | 7.49 | | | | | power |
| model transitions against the transistors (LSB) | 0.3 | 0.012 | 0.013 | 0.012 | 0.005 | 0.006 | model |
| model ENOB, -1 dBFS near Nyquist (bit) | at least 3.5 | 3.437 | 3.647 | 3.842 | 3.370 | 3.641 | model |
| model ENOB, stretch (bit) | at least 3.8 | 3.437 | 3.647 | 3.842 | 3.370 | 3.641 | model |
| failures of the search bench around the model | 0 | 0 | | | | | logic |
| unknown outputs after reset in Icarus | 0 | 0 | | | | | logic |
| routing and DRC violations in the OpenROAD flow | 0 | 0 | | | | | flow |
| worst setup slack, slow and fast, 5 % derate (ns) | at least 0 | 12.538 | | | | | flow |
| worst hold slack, slow and fast, 5 % derate (ns) | at least 0 | 0.099 | | | | | flow |

Trim, drift and DNL come from the static transfer of the whole converter with the extracted bank. In tt sample 6 the search ends one code below the static bracket, so the trim bench voids that run and trim_error_mismatch and dnl_mismatch stay open; with the code found that sample reads 0.292 LSB of error and 0.128 LSB of DNL (Trim, below). The project's rows trim_error_mismatch_met and dnl_mismatch_met hold samples 1 to 5 to the same limits, on the same runs. The model rows come from the model, the logic and flow rows from Icarus and the OpenROAD flow, all in the sign-off run of commit 1d01603. The model agrees with the whole converter's static transitions within 0.013 LSB at every corner, but reads the near-Nyquist sine below 3.5 bits at tt and sf_cold, where the transistors read 3.68 bits at tt, so model_enob stays open there and the project's row model_enob_met holds the other three corners (Real-number model, below). The search bench, the reset test and the flow rows are met (Trim search logic, below). The stretch drift row gates nothing; it is missed at ff_hot (0.905 LSB), at tt by 0.0003 LSB (0.7503) and at fs_cold by 0.003 LSB (0.753).

The project's own rows, from the plan's budgets and its reviews:

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_cold | bench |
|---|---|---|---|---|---|---|---|
| main loop phase margin (deg) | at least 58 | 67.0 | 70.6 | 65.3 | 69.7 | 69.4 | loop |
| local loop phase margin (deg) | at least 45 | 69.3 | 72.9 | 67.7 | 72.2 | 71.9 | loop |
| VQ with IBIAS absent (V) | 0.3 | 0.003 | 0.003 | 0.003 | 0.003 | 0.003 | startup |
| VQ ripple, full-scale sines 0.1 to 250 MHz (mV) | 2 | 1.76 | 1.76 | 1.87 | 2.63 | 2.41 | ripple |
| rail impedance peak, 0.1 to 500 MHz (ohm) | 8 | 6.79 | 6.15 | 7.91 | 6.30 | 6.32 | ripple |
| VQ through over-range input steps (mV) | 8 | 4.12 | 3.27 | 5.69 | 4.06 | 3.71 | overrange |
| VQ through a 0.3 V VDDH step (mV) | 8 | 3.13 | 2.76 | 3.41 | 3.03 | 3.23 | supply_step |
| VQ residue at the end of each settle interval of the search (mV) | 2.9 | 0.080 | 0.088 | 0.055 | 0.067 | 0.068 | settle |
| trim step at level 8, static, 27 C (mV) | 6 | 5.78 | 5.76 | 5.84 | 5.83 | 5.76 | trim |
| sine near Nyquist, codes seen | at least 16 | 13 | 12 | | | | power |
| sine near Nyquist, ENOB (bit) | at least 3.5 | 3.68 | 3.70 | | | | power |
| per-level delay spread (ps rms) | 12 | 24.9 | 32.4 | | | | delay |
| wrong words after code jumps | 0 | 18 | 17 | 11 | 18 | 17 | jump |
| logic settled after the sampling edge (ns) | 1.5 | | 1.21 | | | | jump |
| T8 shift, 25 against 500 MHz clock (LSB) | 0.1 | 0.036 | 0.036 | 0.039 | | | clockrate |
| latch decision, lowest and highest tap (ns) | 0.5 | 0.221 | 0.411 | 0.164 | 0.288 | 0.353 | latch |
| latch nodes above VDD (V) | 0.3 | 0.177 | 0.163 | 0.171 | 0.163 | 0.167 | latch |
| latch nodes below VSS (V) | 0.3 | 0.028 | 0.044 | 0.019 | 0.035 | 0.037 | latch |
| bank DNL, ideal 1.10 V rail (LSB) | 0.2 | 0.022 | 0.157 | 0.050 | 0.160 | 0.058 | bank_dc |
| bank DNL, eight mismatch samples (LSB) | 0.5 | | 0.167 to 0.391 | | 0.160 to 0.329 | | bank_dc |
| window of level 8 at 1.10 V (V) | at least 0.5 | 0.529 | | | | | bank_dc |
| narrower window of level 8 on the trimmed rail (V) | at least 0.3 | | 0.256 | | 0.299 | | trim |
| bank input capacitance, worst (fF) | 1000 | 1596 | 1757 | 1465 | 1666 | 1774 | bank_dc |
| its variation over VMID +/- 160 mV (fF) | 150 | 591 | 1027 | 257 | 854 | 748 | bank_dc |
| bank current at mid-scale (mA) | 0.8 | 0.647 | | | | | bank_dc |

The rail meets its impedance row at every corner and its ripple row at tt, ss_cold and ff_hot. At sf_cold and fs_cold the 250 MHz sine still moves VQ by 2.4 to 2.6 mV, where only the 100 pF of rail capacitance holds the rail. The quantizers' delays are equalised toward level 8, which met the ENOB row, but the rise-fall skew of the end levels leaves a spread of 25 to 32 ps rms, the near-Nyquist sine still reaches 13 of 16 codes, and words after a code jump are wrong. The input capacitance is over its 1 pF budget, as the trip sigma budget predicts (1.47 to 1.77 pF on the extracted bank), and level 8's feed-forward inverter is too narrow a window on the trimmed rail at ss_cold and, by 1 mV, at sf_cold. These rows have three recorded attempts each (signoff/pending, and doc/failures.rst, Rows open after three attempts).

The windows are now read from node voltages: the span of VIN over which level 8's quantizer output leaves both rails, and the span of that output over which the feed-forward inverter's output leaves both rails, each edge extrapolated by a square-law fit from the points where the stage's gain is at most one. The run of commit 184403c read them from the devices' thresholds. While the bench was rewritten it printed both on the same runs (signoff sim at tt and ss_cold, schematic), and the node figures lay 20 to 70 mV above the device figures: at ss_cold 0.371 against 0.348 V for the quantizer and 0.256 against 0.189 V for the inverter. The inverter's window at ss_cold is still short of 0.3 V either way.

### Trim

The search runs co-simulated at 27 C: rtl/trim_search.sv in Icarus (d_cosim) against the whole converter in ngspice, with VIN held at VMID. The tester's 25 MHz clock, reset and start are digital events; the converter is clocked only in one burst for each sample of D3 and stopped while VQ settles, and the time step may grow to 100 ns between the bursts. With the code found held and the clock stopped, dc sweeps of the whole converter at -40, 27 and 105 C give every transition where level k's feed-forward output crosses the latches' tap, interpolated on the continuous curves, at 0.25 mV a point about T8 and 1 mV elsewhere: the error at 27 C, the drift at -40 and 105 C, the span at all three, DNL at the corner's own temperature, and the windows. A last sweep with the next code checks the bracket: T8 lies below VMID with the code found, and above it with the next code. A run in which it does not hold is voided. It holds at the five corners and in seven of the eight samples; in tt sample 6 the search ends on code 16, where code 17's T8 lies 0.09 mV below VMID (doc/failures.rst, Search one code below the static bracket).

| corner | code | T8 (V) | T8, next code (V) | span at -40 / 27 / 105 C (LSB) | gain dV(T8 output)/dVIN | trimmed VQ (V) |
|---|---|---|---|---|---|---|
| tt | 16 | 0.48943 | 0.49521 | 11.45 / 13.99 / 17.38 | 1105 | 1.0997 |
| ss_cold | 16 | 0.48695 | 0.49271 | 9.26 / 11.72 / 15.06 | 1499 | 1.0998 |
| ff_hot | 15 | 0.48824 | 0.49409 | 13.36 / 15.94 / 19.37 | 624 | 1.0882 |
| sf_cold | 12 | 0.48986 | 0.49569 | 10.45 / 12.99 / 16.39 | 1308 | 1.0540 |
| fs_cold | 20 | 0.48985 | 0.49561 | 12.47 / 14.96 / 18.34 | 1259 | 1.1458 |
| tt, 7 samples | 15 to 16 | 0.48470 to 0.48922 | 0.49053 to 0.49500 | 13.59 to 14.04 at 27 C | 1069 to 1115 | 1.0869 to 1.1010 |
| tt, sample 6 (voided) | 16 | 0.48415 | 0.48991 | 13.66 at 27 C | 1107 | 1.0893 |

The search takes 1865 trim clocks, 74.616 us on the tester. Its settle counts (501, 444, 371, 289 and 225 clocks for bits 4 to 0) are 1.1 times the longest time, over the five corners, after which VQ stays within 0.1 mV of its final value for every step that each bit's trial makes, the first step from code 0 and a restart from code 31 among them (settle bench, extracted bank, sign-off run of commit 437f44f: 455, 403, 337, 262 and 204 clocks). A decision then sees T8 within 0.05 mV of its settled value. The settle bench prints the largest residue at the end of any settle interval, 0.055 to 0.088 mV at the five corners against 2.9 mV. The counts of commit 2b3fcf5 were sized to a quarter of a trim step (2.9 mV), and with the extracted bank that residue moved T8 enough to end sf_cold one code below its bracket.

A latch's offset reaches T8 divided by the gain from VIN to level 8's feed-forward output at its trip, 620 to 1500 in the table above, so a 10 mV latch offset moves T8 by less than 0.02 mV. The latch slice decided 39 mV (tt) and 55 mV (fs_cold) off balance before its two regenerative outputs were given equal loads, and 0.4 mV after (one slice with ideal inputs, ngspice, schematic). Its input pair's kickback still pulls level 8's feed-forward output down by about 100 mV while it decides, where the tap, on 5.4 pF, moves by about 1 mV, so the search's clocked decision lies at least 0.06 mV of VIN above the static T8 in tt sample 6. The static T8 was compared once with a slow transient ramp at 500 MS/s and 0.25 mV a sample about level 8, with the code found held (`make trim-check` on commit 2b3fcf5, schematic). The ramp's T8 is the midpoint of the last sample below level 8 and the first at or above it, so it reads up to half a sample step (0.006 LSB) either way:

| run | code | static T8 (V) | ramp T8 (V) | ramp less static (LSB) | gain | ramp CPU (s) |
|---|---|---|---|---|---|---|
| tt | 16 | 0.48939 | 0.49005 | +0.033 | 1106 | 94 |
| ss_cold | 16 | 0.48692 | 0.48763 | +0.035 | 1500 | 73 |
| tt, sample 1 | 15 | 0.48495 | 0.48561 | +0.033 | 1095 | 85 |

All three lie within 0.05 LSB. The ramp reads T8 about 0.7 mV high at each, the same shift that the clock-rate bench reads between a 25 MHz and a 500 MHz clock at tt (0.72 mV, 0.036 LSB).

### Trim search logic

rtl/trim_search.sv runs on the falling edge of the tester's 25 MHz clock, which reaches its clk port inverted. start is registered with a reset value of 0, and the search leaves IDLE or FINISHED only on an edge that sees start high after one that saw it low. trim and done then hold until the next rising edge of start, so a tester may hold start until done. A start held high through reset starts a search on the first edge after the release. In the trim bench's pattern (reset low from 2 to 4 ns, start high from 6 to 66 ns) the search leaves IDLE on the first falling edge, as before, so the bench samples on the same edges. tests/test_trim_bench.py checks those edges in Icarus and that a start held high past done keeps the code found.

The logic bench (`python3 -m measure.logic`, no corners) runs benches/trim_search_reset_tb.sv in Icarus. Its resets are asynchronous, and each is asserted 7 ns after a search edge, except the first. After each release trim and done are checked four times a clock, away from the edges, for 40 clocks, and every unknown or floating output bit counts in reset_unknowns. The testbench stops with an error when a reset misses the state that it aims at, and measure/logic.py fails on a compile error, on a line that it cannot read, and when the testbench does not reach its end line.

| release | reset asserted | reset released |
|---|---|---|
| before_first_clock | at 2.1 ns, as in the trim bench | at 4.1 ns, before the first search edge |
| mid_settle | halfway through the first settle interval | mid-cycle, two edges later |
| sampling | at the fourth of bit 4's seven samples | mid-cycle, two edges later |
| after_done | five edges after done | mid-cycle, two edges later |
| start_held | in a settle interval, start high | mid-cycle with start still high, which falls ten edges later |
| before_edge | in a settle interval | 10 ps before a search edge |
| on_edge | in a settle interval | on a search edge |
| after_edge | in a settle interval | 10 ps after a search edge |

The sign-off run of commit 1d01603 read reset_unknowns = 0 over the eight releases, 160 checks each.

The same bench then runs benches/trim_search_model_tb.sv, a self-checking testbench of the search around the real-number model, once for each part below. A part is a model parameter set in tests/cases/, typed out by tests/cases/model_parts.py from the model bench's sets at tt and ss_cold with every level moved by one offset. The testbench reads the bracketing code from the model's own static levels (the highest code whose T8 lies below VMID, or 0 where none does) and then checks that a search with start raised and held ends on it with done high, that trim and done stay for 100 clocks while start stays high, that dropping and raising start clears done and repeats the result, and that no search takes over 200 us. A second copy of the part beside it is searched with every settle count halved (as measure.trim_decks reads them from the RTL). Since the model's levels do not depend on the clock rate, the converter runs at 100 MHz in this bench. failures counts the failed checks, plus one if the slow-rail part's halved search still ends on its bracket, and measure/logic.py fails on a line that it cannot read and when the testbench does not reach its end.

| part | search at | bracket | halved counts end on |
|---|---|---|---|
| bottom: every level 100 mV up, no code's T8 below VMID | 27 C | 0 | 0 |
| top: every level 100 mV down, every code's T8 below VMID | 27 C | 31 | 31 |
| middle, as characterised at tt | -40 C | 16 | 16 |
| middle, as characterised at tt | 105 C | 13 | 13 |
| slow rail, ss_cold, code 16's T8 0.3 mV above VMID | 27 C | 15 | 16, off the bracket |

All checks pass (failures = 0, sign-off run of commit 1d01603). With halved counts the rail is still about 0.65 mV of T8 short of its final value when bit 4 is decided at ss_cold, which is enough to keep the bit on the slow-rail part. The planted fault search_wrong_decision (tests/faults/search_wrong_decision.patch) stores bit 0 against its samples' majority, and the bench reads 5 failures.

flow/config.mk and flow/constraint.sdc take the search through the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2), with Yosys's built-in slang front end. The flow times and repairs it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the kit's sg13g2_stdcell Liberty files, with derates of 0.95 early and 1.05 late on cells and nets and a hold margin of 0.1 ns. The clock tree keeps the cells' fanout limit of 8 (CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um), the routing tracks follow the cells' grid (0.48 um across and 0.42 um up on Metal1 to Metal5, global routing layer adjustment 0.3), and the fillers hold no decap cells.

| port | constraint |
|---|---|
| clk | trim_clock, 40 ns, the tester's 25 MHz clock inverted |
| rst_n, start, msb | change 0.5 to 6 ns after the falling edge of clk, which is the tester's rising edge |
| trim[4:0], done | 2 ns of setup and 0 ns of hold at the next falling edge of clk, where the tester strobes them |
| inputs | driven by sg13g2_buf_4 |
| outputs | 10 fF load |

The flow bench (`python3 -m measure.flow`, no corners) runs the flow in its run folder, with WORK_HOME, HOME and every result and log there and one core, then reads the final database (6_final.odb, with the flow's extracted 6_final.spef) with openroad. violations adds the detailed router's DRC markers, the nets that check_antennas flags and the nets without wires. The worst setup and hold slacks come from one openroad run for each corner, each with that corner's Liberty alone and the committed SDC, and the bench prints the worse of the two corners. A failed flow step, a missing result, and a count or slack that cannot be read each make it exit non-zero. From `signoff sim signoff/quatiq.toml flow --corner tt -j 1` on commit cf5dc26:

| figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | 12.538 | 13.344 |
| worst hold slack (ns) | 0.373 | 0.099 |

| figure | value |
|---|---|
| violations (DRC markers, antenna nets, unrouted nets) | 0 (0, 0, 0) |
| cells | 32 flip-flops, 197 gates and inverters, 9 clock buffers, 39 repair buffers (8 for hold) |
| cell area | 3899 um² in a core of 9812 um², in a die of 135.1 by 135.1 um |
| CPU time | 1.14 minutes for the flow, 1.16 for the whole bench |

The worst setup path runs from start, 6 ns after the tester's edge, to the settle counter, and the worst hold path is a trim register's own feedback at the fast corner. The die is larger than the cells need because of the platform's 17.5 um core margin, which holds its power rings.

### Real-number model

model/quatiq_model.sv is one module with the converter's ports (vin, clk, trim, vddh, vdd and temp as reals or bits, d[3:0] registered with the converter's latency of one clock). Its coefficients are read from a parameter file that the model bench writes from block simulations at the corner:

| part | equation | characterised by |
|---|---|---|
| rail | VQ = vq_code[trim] + vq_vddh (VDDH - VDDH0) + vq_temp1 dT + vq_temp2 dT^2 | operating points of the regulator, shunt, trim divider, bank and VQ/2 divider with VIN at VMID: codes 0 to 31 at 27 C, VDDH from 2.7 to 3.6 V, code 16 at -40 and 105 C |
| rail steps | each code step decays as share1 exp(-t/tau1) + (1 - share1) exp(-t/tau2) | a transient of the same block through codes 0, 16 and 8, 40 us each; the fit follows the envelope of the residue, tail included |
| levels | T_k = trip_k + vq1_k dVQ + vq2_k dVQ^2 + temp1_k dT + temp2_k dT^2 + offset(VDD) / gain_k | dc sweeps of the bank alone on ideal rails of 1.00, 1.10 and 1.20 V at 27 C and of 1.10 V at -40 and 105 C; each level where its feed-forward output crosses VQ/2 |
| delays | a crossing of T_k with slope s is seen after base_k + term / sqrt(s), for rising and falling inputs apart, if the input has not crossed back first | the bank with its latches (held in precharge) on two near-Nyquist sines, -1 dBFS of its own full scale and 1.4 times that |
| latch | offset linear in VDD; the decision is taken on the levels as they stand one aperture after the clock edge | one latch slice at 1.08, 1.20 and 1.32 V: a slow ramp through its reference, and ramps that cross it at set times from the clock edge |
| noise | a normal deviate of noise_k added to each level's threshold at every decision, seeded | .noise of each level at its own trip, its output noise integrated to 100 GHz and divided by the level's gain; an estimate, since ngspice has no periodic noise analysis |

Between the latches and the output the model applies the circuit's bubble corrector (the majority of each level and its two neighbours) and encoder.

The model bench (`python3 -m measure.model_bench`) runs those block simulations, two at a time, and one dc sweep of the whole converter at code 16 at the corner's temperature, as the trim bench reads it. It writes the parameters to its run folder (model_params.txt, and rail.txt for the datasheet's plot) and then runs the model in Icarus (benches/model_tb.sv): a slow ramp at code 16 for the static transitions, the trim search (rtl/trim_search.sv) at 27 C and VMID, and a coherent sine of 2031 cycles in 4096 samples (247.9 MHz) at -1 dBFS of the model's own full scale with the code found. model_agreement is the largest difference between the model's fifteen transitions and the whole converter's. ENOB is the four-parameter fit of IEEE 1241 in codes. The same sine with every level on one delay and no noise, and with the delays but no noise, splits the error into the levels', the delays' and the noise's shares.

| figure (model bench, sign-off run of commit 1d01603) | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| largest transition difference, model against transistors (LSB, limit 0.3) | 0.0115 | 0.0125 | 0.0118 | 0.0054 | 0.0059 |
| ENOB, -1 dBFS near Nyquist (bit, limit 3.5) | 3.437 | 3.647 | 3.842 | 3.370 | 3.641 |
| ENOB, levels only | 3.901 | 3.906 | 3.884 | 3.913 | 3.909 |
| error beyond quantization: levels, delays, noise (LSB rms) | 0.111, 0.294, 0.000 | 0.108, 0.200, 0.035 | 0.121, 0.075, 0.014 | 0.104, 0.324, 0.021 | 0.106, 0.208, 0.000 |
| trim code of the search on the model | 16 | 16 | 15 | 12 | 20 |
| mean level delay on the -1 dBFS sine (ps) | 531 | 671 | 465 | 532 | 529 |
| latch offset (mV), aperture (ps) | 0.63, 25 | 1.02, 45 | 1.02, 15 | 0.76, 35 | 1.02, 25 |
| input-referred noise, worst level (uV rms, estimate) | 128 | 119 | 142 | 114 | 117 |
| rail step: tau1, tau2 (us) | 0.18, 4.02 | 0.41, 4.70 | 0.11, 3.36 | 0.14, 4.10 | 0.26, 4.07 |

The search on the model ends on the same codes as the trim bench's co-simulated search at every corner. The model reads the near-Nyquist sine low at tt and sf_cold, where its delays, read with the latches in precharge, leave the falling answers late; the transistor sine reads 3.68 bits at tt (Design failures, Model ENOB against the transistor sine). model_enob is pending there, and model_enob_met holds the other three corners.

The sign-off run's own records give the share of samples on which the model's codes agree with the transistors' for the power bench's sine (256 samples at 248.05 MHz, the power bench's offset and amplitude, the model's clock edge on the bench's source clock): 60.5 % at tt and 84.8 % at ss_cold, with 98.8 % and 100 % within one code, the transistors reading 3.680 and 3.702 bits and the model 3.391 and 3.655 bits on those samples (`python3 -m measure.sine_agreement` on the power and model runs of the sign-off run of commit 1d01603). `make power_sine_codes` makes the same runs and comparison outside CI.

The planted fault short_channel_quantizer (tests/faults/short_channel_quantizer.patch) draws level 4's quantizer NMOS at 0.13 um in the size table, and its build step types out the netlist and draws the bank again, so the fault reaches the extracted bank. The level then moves up past level 6 and the model's ENOB falls below 3.5 bits at the corners that model_enob_met holds (3.16 bits at ss_cold by signoff sim of the patched copy of commit 41c4e69); the sign-off run of commit 1d01603 caught it.

### Ramp and supply benches

The ramp bench finds the corner's static transitions with the clock stopped, then runs a rising ramp at 500 MS/s from 25 mV below T1 to 25 mV above T15 with three samples in the narrowest code, and judges the codes seen and their order. At 500 MS/s the bank's current rises faster than the main loop follows and the shunt takes the swing with a finite impedance, so VQ and every level move with the input, and the sampled transitions are not the static ones (at tt T8 reads 0.4965 V on the ramp against 0.4899 V static). Error, drift, DNL and span therefore come from the trim bench's static transfer. The supply bench finds level 8's static trip at each corner and reads it at the five supply points on a 1 mV a sample ramp over 8 samples about it, so that VDD still acts through the latch on transistors.

### Step size

Each bench sets its time step from what it must resolve, and the clock edges set their own breakpoints. The figures were compared once against a finer step with `signoff sim` on the schematic while each bench was set up, the ramp, trim and delay benches before the rail shunt was added:

| bench | step in CI | finer step | what was compared |
|---|---|---|---|
| ramp | 200 ps | 20 ps | the code of all 73 samples of the first 150 ns was the same, and T1 to T9 moved by at most 0.35 mV |
| trim (search) | 2 ns | 0.5 ns | the same code (15) at ff_hot, with VQ within 0.03 mV at every sampled edge (an earlier search deck) |
| trim (search) | 100 ns between the converter's bursts | 2 ns | at tt on commit 2b3fcf5 (`make trim-check`), the same code (16) and the same 35 decisions; 75 against 453 CPU seconds |
| delay | 5 ps | 2 ps | spread 96.26 against 96.30 ps |
| supply | 1 ns | 200 ps | at tt on commit 802cc55 the 7-to-8 transition at each of the five supply points moved by at most 0.04 mV, and the shift read 0.0059 against 0.0039 LSB |
| ripple | 50 points a sine period | 30 points | the coarser step read 4.100 against 4.098 mV at tt but stopped the solver at sf_cold, so 50 points are kept |
| ripple (third shunt) | 50 points a sine period | 100 points | at tt on commit 7b459ec's rail, 2.3935 against 2.3965 mV and 6.7874 ohm both |
| over-range step | 0.1 ns | 0.05 ns | at tt on commit 7b459ec's rail, 4.827 against 4.784 mV |
| over-range step | 0.5 ns | 0.1 ns | at tt on commit 2b3fcf5, 4.487 against 4.530 mV |
| supply step | 0.1 ns | 0.05 ns | at tt on commit 7b459ec's rail, 3.216 against 3.206 mV |
| supply step | 0.2 ns | 0.1 ns | at tt on commit 2b3fcf5, 3.133 against 3.131 mV |
| clock rate | 0.5 ns at 25 MHz, 100 ps at 500 MHz | 0.25 ns and 50 ps | at tt on commit 2b3fcf5, a shift of 0.0356 against 0.0368 LSB |
| start-up | as set in the deck | every step limit halved | at tt on commit 7b459ec's rail, peak 1.2895 V both, settled in 2.6889 against 2.6886 us |
| loop | 10 points a decade | 20 points | at tt on commit 7b459ec's rail, 67.010 against 67.031 deg |
| sine (power) | 100 ps | 50 ps | at tt on the equalised bank (commit 24a6ed8), 3.720 against 3.734 bits, 13 codes both, 7.0324 against 7.0328 mW |
| jump | 100 ps | 50 ps | at tt on the equalised bank, the same 22 wrong words on the same samples, logic settled 0.775 against 0.735 ns |
| delay (equalised bank) | 5 ps | 2 ps | at ss_cold, spread 31.33 against 31.35 ps |
| latch | 5 ps | 20 ps | the coarser step read the node peak 0.147 V instead of 0.176 V at tt and the decision 0.450 instead of 0.429 ns at ss_cold, so 5 ps is kept |


### Drawn bank

The quantizer bank is drawn by layout/tiq_bank.py (`make layout`) with the kit's PCells, one at a time, from the size table in spice/tiq_bank.py, so the layout follows every refit of the table. The script stops before drawing when a finger width or length is off the kit's 5 nm grid, when a finger under 0.3 um is no multiple of 10 nm (the PCell would leave it without contacts), or when a device is too wide for the tie rows to reach across it.

The fifteen levels stand in one row in level order, each a quantizer followed by its feed-forward inverter, and every device is drawn in the same orientation. The NMOS devices hang below a 1.79 um band and the PMOS devices stand above it, so drains and gates meet in the band and the sources run out to the rails. VIN runs straight along the band on Metal2 over the quantizers' gate contacts. A dummy pair with the sizes of level 1 stands at the left end and one with those of level 15 at the right. Each dummy has every terminal on its own rail (VSS for the NMOS, VQ for the PMOS), so LVS drops it. A p+ tie row under VSS is what holds LU.b for the middle levels (every NMOS active lies within 15.3 um of it, and a copy of the script without the row, put through the kit's deck once while the bank was drawn, failed LU.b for 11 of them), with a p+ tie at each end, and an n+ tie row under VQ holds LU.a. VQ and VSS are each 2 um of Metal1 over 2 um of Metal2, good for 6 mA at the process specification's current densities. The outputs q1 to q15 are labelled, so extraction keeps their names (v(xdut.xbank.q8) in a bench).

![The drawn quantizer bank](doc/tiq_bank_layout.png)

`signoff run signoff/tiq_bank.toml` judges the drawn bank alone with its DNL on an ideal 1.10 V rail, on the netlist that Magic extracts with capacitance (sign-off run of commit a118581):

| figure | value |
|---|---|
| cell size | 61.2 by 33.9 um (2073 um², signoff's area figure) |
| DRC, the kit's deck | no violation |
| LVS | 60 devices and 18 ports match |
| wiring capacitance | 80.9 fF, 31.0 fF of it on VIN |
| CPU time | 10 s in its five ngspice runs, about 33 s for the whole configuration (`signoff run`, bash `times`) |
| planted fault missing_substrate_tie | caught by `make rules` |

| figure | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| bank DNL, extracted (LSB, limit 0.2) | 0.022 | 0.157 | 0.050 | 0.160 | 0.058 |
| input capacitance, worst, extracted (fF) | 1596 | 1757 | 1465 | 1666 | 1774 |
| input capacitance, worst, schematic (fF) | 1717 | 1916 | 1618 | 1818 | 1924 |

The extracted figures are from the sign-off run of commit a118581 and the schematic ones from `signoff sim` of the same table (commit 1b4e059). Capacitance does not move a DC transfer, so the schematic of the same table gives the same DNL. The extracted input capacitance is lower than the schematic's, mostly because the schematic's devices carry the models' pre-layout allowance for gate overlap (pre_layout=1 lengthens the overlap and charge lengths), which the extracted devices drop in favour of the drawn wiring.

The project's own measurements of two of the kit's rules, run by CI (`make rules` in `.ci/run` of commit a118581) on the drawn layout: every N+ area outside a well lies within 15.28 um of a contacted substrate tie (LU.b, at most 20 um), and the closest space beside a wide line is 3.71 um on Metal1 against 0.22 um (margin 3.49 um). With the tie row left out, as the planted fault missing_substrate_tie draws it, the farthest N+ point lies 29.78 um from the end ties and the LU.b script fails.

In the whole converter (spice/quatiq.spice) VIN's 25 fF estimate for its run along the quantizers' gates is gone, since the extraction holds that run (31.0 fF). The estimates of the routes from the bank to the latch bank (cw_t1 to cw_t15, 6 fF each) and of the VQ grid stay, because those wires lie outside the drawn cell. At tt, with the same latch bank, encoder and regulator:

| figure at tt | schematic bank | extracted bank | bench |
|---|---|---|---|
| bank input capacitance, worst over the input range (fF) | 1717 | 1596 | bank_dc |
| its variation over VMID +/- 160 mV (fF) | 589 | 591 | bank_dc |
| bank DNL, ideal 1.10 V rail (LSB) | 0.022 | 0.022 | bank_dc |
| DNL after trim (LSB) | 0.017 | 0.017 | trim |
| mean per-level delay (ps) | 536.0 | 529.6 | delay |
| per-level delay spread (ps rms) | 24.70 | 24.89 | delay |
| sine near Nyquist, ENOB (bit) | 3.695 | 3.679 | power |
| sine near Nyquist, codes seen | 13 | 13 | power |
| power with the sine (mW) | 7.496 | 7.494 | power |

| level | delay rise / fall, schematic bank (ps) | delay rise / fall, extracted bank (ps) |
|---|---|---|
| 1 | 477.6 / 498.1 | 474.8 / 491.9 |
| 2 | 498.5 / 520.5 | 494.3 / 512.7 |
| 3 | 514.1 / 535.5 | 508.7 / 526.5 |
| 4 | 520.9 / 539.4 | 514.3 / 529.4 |
| 5 | 535.3 / 560.2 | 527.2 / 548.5 |
| 6 | 533.9 / 546.9 | 525.6 / 535.1 |
| 7 | 564.5 / 536.1 | 557.6 / 526.9 |
| 8 | 570.9 / 576.9 | 558.5 / 562.0 |
| 9 | 565.2 / 524.6 | 558.0 / 515.6 |
| 10 | 558.1 / 520.3 | 549.7 / 510.5 |
| 11 | 542.8 / 515.4 | 534.1 / 505.8 |
| 12 | 545.3 / 509.2 | 537.1 / 500.7 |
| 13 | 548.6 / 516.4 | 550.2 / 515.8 |
| 14 | 556.7 / 519.4 | 557.6 / 518.8 |
| 15 | 584.7 / 544.7 | 590.9 / 548.3 |

The extracted column is the sign-off run of commit a118581. The schematic column is `signoff sim --schematic` at tt on a copy of the same commit with VIN's 25 fF estimate put back, so that the two differ only in the bank. Levels 1 to 12 are 3 to 14 ps faster extracted, because their devices lose the pre-layout overlap allowance, and levels 13 to 15, whose PMOS are split into three to six fingers, are up to 6 ps slower with their drawn wiring. The spread, the sine and the power barely move: the wiring that the drawn cell adds is about what the models' allowance took away. Power at tt stays at 7.49 mW against 8 mW, so the rail shunt's standing current was left as it is.

### CPU time

The sign-off run of commit 1d01603 on a clean clone (`.ci/run`, 8 cores, empty HOME) took 26 minutes from start to end. The shell's `times` at the end of `.ci/run` read 138.8 user and 0.9 system minutes for everything that it started: the packages, the tests, the bank's drawing, DRC, LVS and extraction, every simulation in ngspice and Icarus, the OpenROAD flow and the three faults of the converter's configuration. Of those, 130.9 CPU minutes were spent in ngspice processes, read from the process table every half second while the run went on (`python3 -m measure.cpu_watch`, outside CI, keeping only the run's own folders). The model bench's runs print their own CPU time, ngspice and Icarus together (cpu_s, 1.71 to 2.45 minutes a run). The budgets are the plan's, from the architecture's CI table.

| bench | runs | CPU min in ngspice | longest run (min) | budget a run (min) | budget in all (min) |
|---|---|---|---|---|---|
| trim | 13 | 31.7 | 3.21 (ss_cold) | 3 | 39 |
| power (sine, 256 samples) | 2 | 20.0 | 10.69 (tt) | 8 | 16 |
| ramp | 5 | 10.7 | 2.62 (sf_cold) | 3 | 15 |
| supply | 5 | 10.3 | 2.22 (ss_cold) | 2 | 10 |
| jump | 5 | 8.1 | 1.64 (fs_cold) | 1 | 5 |
| supply_step | 5 | 7.0 | 1.58 (ss_cold) | 0.5 | 2.5 |
| model (9.7 minutes with Icarus) | 5 | 7.0 | 1.90 (ss_cold); 2.45 with Icarus | 2.5 | 12.5 |
| ripple | 5 | 6.8 | 1.45 (sf_cold) | 0.75 | |
| loop | 5 | 5.2 | 1.28 (ss_cold) | 0.75 | |
| startup | 5 | 5.1 | 1.12 (sf_cold) | 0.75 | 11.3 for the three |
| clockrate (tt, ss_cold, ff_hot) | 3 | 5.0 | 1.79 (tt) | 1.5 | 4.5 |
| latch | 5 | 1.5 | 0.35 (fs_cold) | 0.5 | 2.5 |
| overrange | 5 | 1.3 | 0.27 (ss_cold) | 0.5 | 2.5 |
| settle | 5 | 0.8 | 0.16 (fs_cold) | | |
| bank_dc (5 corners, 16 mismatch samples) | 21 | 0.8 | 0.04 | | |
| delay | 2 | 0.3 | 0.17 (ss_cold) | | 3 for the three |
| logic (Icarus) and flow (OpenROAD) | 2 | 0 | 1.16 for the flow | | 8 |
| fault rail_decoupling_small (loop at five corners) | 5 | 5.1 | 1.28 (ss_cold) | | |
| fault short_channel_quantizer (model at ss_cold, ff_hot and fs_cold) | 3 | 4.1 | 1.78 (ss_cold) | | |
| fault search_wrong_decision (logic) | 1 | 0 | | | 16.5 for the faults |
| tiq_bank: bank_dc (the bank's own configuration) | 5 | 0.2 | 0.04 (ff_hot) | | 5 |
| whole run | 112 | 130.9 in ngspice, 139.7 in all | 10.69 | | 165 |

The whole run is within its 165 CPU minutes and leaves 25 of them. The sign-off run of commit 60ebf2f, which changed no simulation and gave an identical values.csv, took 138.0 CPU minutes in ngspice and 147.1 in all by `times`, the sine at tt 10.84 minutes and the trim run at ss_cold 3.32, so the whole run varies by about 5 % from one CI run to the next on this machine. Against the sign-off run of commit a118581 (123.1 CPU minutes in ngspice), the model and its fault add 11.1 minutes in ngspice, and the same benches took 3.3 minutes less, within the run-to-run spread of this machine: the sine at tt took 9.97 to 11.64 minutes in four earlier runs with the same deck. Over their share a run are the sine by up to 34 %, supply and jump by up to 11 and 64 %, the trim run at ss_cold by 7 %, and the rail benches that keep the 500 MHz clock or the loop's three input points by up to three times. A single run stays within 12 minutes, the sine at tt with the least margin.

## Using it

signoff is a tool that the project needs: it is the project's sign-off, installed on the design machine, and `signoff help` is its manual. It runs the benches at every corner and mismatch sample, holds each figure to the specification's limits (signoff/quatiq.limits.toml, included unchanged) and to the project's own rows (signoff/quatiq.toml), and prints a verdict on its last line. Only SIGNOFF PASS on that last line is signed off. SIGNOFF OPEN means that every item still failing is listed in signoff/pending with its reason.

Two commands do all the set-up on a fresh machine with the design tools installed (ngspice, Icarus Verilog, Yosys, OpenROAD with its flow scripts in $FLOW_HOME, the IHP SG13G2 PDK in $PDK_ROOT and signoff). Python packages are installed into build/venv from requirements.txt.

```
make ramp     # whole converter, rising ramp at 500 MS/s over its own span at tt: codes, order and transitions
make test     # the measurement code's tests
```

Other targets:

```
make bench BENCH=loop CORNER=ss_cold   # one bench at one corner
make signoff                           # the whole sign-off run, every bench at every corner
make crossings                         # outside CI: shortest benches at the range crossings (doc/crossings.rst)
make mismatch                          # outside CI: 30 mismatch samples of the bank at the cold corners (doc/mismatch.rst)
make trim-check                        # outside CI: static T8 against a slow ramp at tt, ss_cold and one sample; the search at 2 ns
make layout                            # the drawn quantizer bank, build/layout/tiq_bank.gds
make layout-png                        # its picture, doc/tiq_bank_layout.png
make signoff CONFIG=signoff/tiq_bank.toml   # the drawn bank alone: DRC, LVS, extraction and its DNL
make rules                             # LU.b and wide-metal spacing of the drawn bank (GDS=, CELL= to change the input)
make power_sine_codes                  # outside CI: the transistor sine against the model, sample by sample, at tt and ss_cold
make jump-setup                         # outside CI: shortest setup time of a full-scale input step at tt and ss_cold (doc/datasheet.rst)
make datasheet RUN=build/signoff/quatiq COMMIT=...   # doc/characteristics.rst from a sign-off run's values
make plots RUN=build/signoff/quatiq    # the datasheet's plots from the run's trim and model benches (PLOTS= for some)
```

Two of the kit's rules are also measured by the project's own scripts, which take a GDS file and optionally a cell (`python3 layout/latchup.py GDS [CELL]`), flatten the cell and print one figure on their last line. The layer numbers, the layer derivations and the rule values are read from the kit's KLayout tech files under $PDK_ROOT at every run.

| script | figure | rule |
|---|---|---|
| layout/latchup.py | lu_b_distance, the largest distance (um) from N+ Activ outside NWell to a contacted pSD Activ tie | LU.b, at most 20 um |
| layout/wide_metal.py | wide_metal_margin, the smallest space beside a wide line less what its rule asks (um), with its layer and place | M1.e, M1.f, Mn.e, Mn.f and TM2.bR |

The distance is an upper bound within 3 nm of the true one, and spaces are exact to the 1 nm database unit. A space more than 5 um above its rule is not measured, so a cell with no wide line near another shape reads a margin of inf. Each script exits with 1 on a violation and with 2 when it cannot measure: a missing file, cell or kit, an unreadable file, no N+ area or no substrate tie (LU.b), or no metal (wide metal).

The CPU time of each run of a sign-off run is read with `python3 -m measure.cpu_watch FILE` started beside it and stopped after it, and `python3 -m measure.cpu_watch --table FILE` prints the table.

`.ci/run` installs what CI needs, runs `make test`, runs signoff on every configuration in signoff/ and prints signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits; tiq_bank.spice is typed out by tiq_bank.py from its size table |
| benches/ | plain ngspice decks; harness.sp is the test board that the whole-converter decks include, code16.sp its trim pins at code 16, rail_block.sp the regulator with its loads for the model bench; the testbenches of the model and of the search for Icarus |
| layout/ | the drawn quantizer bank (klayout.db and the kit's PCells), the script that draws its picture, and the own LU.b and wide-metal measurements |
| rtl/ | the trim search (SystemVerilog) |
| model/ | the real-number model of the converter (SystemVerilog) |
| flow/ | the trim search's configuration and constraints for the kit's OpenROAD flow, and the Tcl that reads its final database |
| measure/ | measurements in Python (numpy, scipy), run after the benches |
| tests/ | tests of the measurement code, the encoder's netlist and the retyped decks; tests/cases/ holds their inputs and tests/faults/ the planted faults |
| signoff/ | the sign-off configurations (the whole converter, and the drawn bank alone), the locked limits and the pending list |
| doc/ | design review, design failures, and the datasheet with its generated characteristics and plots (doc/plots.py) |
