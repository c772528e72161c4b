Design review
=============

The plan was reviewed before design, by reading and hand calculation, and then a second time against the specification. Each finding below is a case that was worked through and shown to fail. The table gives the fix that is now in the design, the test or run that covers it, and whether that run has shown it closed. Figures come from schematic simulations; the run that made each one is named in the status column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 14

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - Every level scales with the conduction window W, so the span shrinks about 35 % at ss_cold and T15 lies beyond VMID + 180 mV at ff_hot. A nominal -1 dBFS sine clips at the cold corners and a ramp of VMID +/- 180 mV misses T15.
     - blocker
     - Full scale at a corner is the converter's own, 16/14 (T15 - T1). The span is a datasheet figure. The ramp covers VMID +/- 260 mV. Long quantizer channels keep W at least 0.5 V at tt.
     - ramp bench at five corners; bank_window row; span figures of the trim bench
     - closed for the ramp: 16 codes and no reversal at all five corners, T1 to T15 spanning 9.2 LSB at ss_cold to 19.6 LSB at ff_hot (sign-off run of commit 184403c, schematic). The window after trim at the cold corners is still open (bank_window_trimmed, pending)
   * - DR2
     - At sf_cold and ss_cold the mid-rail tap is near 0.47 V, and a short-channel NMOS input pair has no overdrive against a 0 V input, so the latch keeps its last state. A rising ramp hides this.
     - blocker
     - The latch input pair keeps at least 0.15 V of overdrive at the lowest tap. The ramp is a triangle and codes and reversals are counted in both halves.
     - latch bench (latch_resolve row) and ramp bench at five corners
     - closed: latch decision 0.14 to 0.43 ns at the five corners on the lowest and the highest trim rail, and no reversal in either half of the ramp (sign-off run of commit 184403c, schematic)
   * - DR3
     - An ideal 4-bit quantizer with a -1 dBFS sine reads 3.90 bits by IEEE 1241, not 4.0, which left too little error budget.
     - major
     - ENOB is computed in the converter's own codes by a four-parameter sine fit. The error budget is 0.1 LSB rms of INL, 12 ps rms of delay spread and 0.05 LSB rms of noise and ripple.
     - tests/test_enob.py (ideal 4-bit reads 3.90); model bench
     - fit tested (an ideal 4-bit quantizer reads 3.90 bits). The model bench splits its sine's error into the levels' 0.10 to 0.12, the delays' 0.08 to 0.32 and the noise's 0 to 0.04 LSB rms beyond quantization (sign-off run of commit 1d01603, model); the delays' share is over its budget, and model_enob is open at tt and sf_cold
   * - DR4
     - While VDDH ramps, the pass gate is undefined until the OTA's input pair conducts, so VQ follows VDDH towards 1.6 V, or to VDDH with IBIAS late or absent.
     - blocker
     - A start-up pull-up in the OTA holds the pass gate at VDDH until the bias current flows and VDDH has the OTA's headroom.
     - startup bench (startup_peak, startup_settle and startup_nobias rows)
     - closed: peak 1.284 to 1.296 V, settled in 2.4 to 2.9 us, VQ at most 3.4 mV with IBIAS absent, five corners and codes 0, 16 and 31, with the rail shunt in place (sign-off run of commit 184403c, schematic)
   * - DR5
     - With the compensation capacitor from the pass gate to ground, the VQ pole follows the load conductance and falls to a few kHz when VIN lies below T1 and the bank draws only leakage.
     - blocker
     - The compensation capacitor runs from the pass gate to VQ through an rppd zero-nulling resistor, so the second pole is about gm_pass / C_VQ at any load. At least 0.2 mA of VQ load is fixed.
     - loop bench at VIN = T1 - 180 mV, VMID and T15 + 180 mV; fault comp_cap_to_vss
     - closed: the worst margin over the main and the local loop is 65.3 to 70.6 deg at VIN below, at and above the span, five corners (sign-off run of commit 184403c, schematic). With the rail shunt holding the rail pole near 100 MHz at any bank current, the compensation capacitor now returns to VDDH (2 pF), so the pass gate follows a supply step (S11); the main loop crosses at 0.42 to 0.68 MHz, below the 1 to 3 MHz first planned
   * - DR6
     - At VMID = 0.60 V level 8 has a strong PMOS, so its trip follows the PMOS threshold over temperature and moves 0.7 of each VQ step.
     - major
     - VMID sits where level 8 has equal NMOS and PMOS strength. It is frozen at 0.490 V from the first cut.
     - bank_dc bench (vmid_v); trim bench (error, drift)
     - closed: after the search at 27 C, T8 lies 0.037 to 0.226 LSB from VMID at the five corners and 0.174 to 0.475 LSB in the eight samples at tt; drift over -40 to 105 C 0.63 to 0.97 LSB; DNL 0.08 to 0.18 LSB at the corners and 0.11 to 0.18 LSB in the samples (trim bench) (sign-off run of commit 184403c, schematic). The stretch drift of 0.75 LSB is met at ss_cold only
   * - DR7
     - A command bench can pass with wrong temperatures or a failed measure that keeps an old value.
     - major
     - Transitions are found in Python from saved waveforms, a missing crossing exits non-zero, and the trim bench reads the temperature of each simulation from its log.
     - tests/test_codes.py, tests/test_trim_bench.py
     - closed in the tests: a planted 2 LSB shift reads 2 LSB, a missing crossing and a log at the wrong temperature fail
   * - DR8
     - The CI time was understated. One trim run alone came to about 10.6 CPU minutes, and the faults' reruns were missing.
     - major
     - Settle intervals of the search come from the regulator's step response. The whole run is held to 165 CPU minutes and the CPU time of every bench run is recorded.
     - CPU table in the README, from the CI run
     - closed for the schematic: the sign-off run of commit 2b3fcf5 took 110.7 CPU minutes, trim runs 1.8 to 2.9 minutes each, with the search's settle intervals from the rail's measured step response (README, CPU time). With the drawn bank, the model, the logic and the flow the run of commit 1d01603 took 139.7 of its 165 CPU minutes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 14

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - With square-law quantizers the bank draws about half as much current at the span's edges as at VMID. A full-scale sine of a few MHz swings the VQ load by about 0.45 mA p-p at twice its frequency, where the loop gain is below one, and moves level 8 by up to 1.6 LSB p-p. The ramp and near-Nyquist checks do not see it.
     - major
     - The 2 mV ripple budget applies to full-scale sines from 0.1 MHz to Nyquist.
     - ripple bench (vq_ripple row, zout_5mhz_ohm)
     - met at tt, ss_cold and ff_hot (1.81 to 1.92 mV), still open at sf_cold (2.68 mV) and fs_cold (2.39 mV), worst for the 250 MHz sine, with the rail impedance at 6.2 to 7.9 ohm (sign-off run of commit 184403c, schematic); the first cut read 24 to 40 mV. Three attempts are recorded
   * - R2
     - With 2 mV of trip sigma per level and a code width that falls to about 12 mV at the cold corners, a step's sigma is 0.24 LSB there and a third of the parts fail DNL. Mismatch samples ran only at tt.
     - major
     - Trip sigma is budgeted at 0.1 of the corner's own code width. The bank's mismatch samples run at sf_cold and ss_cold, where the window is smallest.
     - bank_dc bench, bank_dnl_cold row (eight samples at sf_cold and ss_cold)
     - DNL closed for the bank: eight samples read at most 0.434 LSB at ss_cold and 0.322 LSB at sf_cold (sign-off run of commit 184403c, schematic). Over 30 samples of the equalised bank (make mismatch, doc/mismatch.rst) the DNL stays within 0.434 LSB, but the trip sigma of levels 2, 3, 7 and 12 at ss_cold exceeds 0.1 of the code width by up to 16 %
   * - R3
     - Near 250 MHz a -1 dBFS sine stays above transition 14 for only 0.73 ns with about 1 LSB of overdrive. A slow quantizer swallows the pulse, while the model only delays it and its ENOB still passes.
     - major
     - The power bench's transistor codes are compared with the model's sample by sample, also at ss_cold.
     - power bench (sine_codes, enob_schematic_bits); comparison with the model
     - ENOB met: the sine bench at the corner's own full scale reads 3.68 bits at tt and 3.70 bits at ss_cold. Codes still open: 13 of 16 at tt and 12 at ss_cold, after three attempts. On the same 256 samples the model's codes agree with the transistors' on 60.5 % at tt and 84.8 % at ss_cold, 98.8 % and 100 % within one code; the model sees 13 and 12 codes as well and swallows the short peaks, but reads the sine 0.29 bit low at tt (sign-off run of commit 1d01603, extracted bank and model; README, Real-number model)
   * - R4
     - CLKB could be read as inverted CLK, which leaves the encoder 1 ns for a 1.5 ns path at ss_cold. A slow ramp hides a late word, a fast input does not.
     - major
     - CLKB is the non-inverted, buffered CLK and the word is captured on the next rising edge. Full-scale code jumps are checked on transistors at ss_cold and ff_hot.
     - jump bench (encoder_words row)
     - CLKB is the non-inverted buffered CLK, and the flip-flop inputs settle within 1.17 ns of the sampling edge at ss_cold. Still open after three attempts: 11 to 22 wrong words of 40 at the five corners (jump bench) (sign-off run of commit 184403c, schematic), from quantizers that answer a small overdrive after the sampling edge

Review of the first cut
-----------------------

The first cut's netlists, benches, measurements and waveforms were reviewed by reading and by short simulations of the landed circuit. Findings S1 to S11 come from that review and P1 to P5 from a review of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 14

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - An input held 20 ns below the span lifts VQ from 1.100 to 1.207 V at tt, because the pass device keeps feeding the bank's missing current into C_VQ until the 2 MHz loop answers. The ramp reads transitions about 1 LSB apart rising and falling.
     - blocker
     - A fast local path holds VQ, the OTA setting only the DC level. Own rows on the rail impedance, the ripple and the over-range step.
     - ripple bench (zout, vq_ripple), step bench (vq_step), loop bench (local loop margin)
     - closed for the impedance and the over-range step: the rail reads 6.2 to 7.9 ohm from 0.1 to 500 MHz and VQ moves 3.7 to 5.8 mV through over-range steps at the five corners, with local loop margins of 67.7 to 72.9 deg (sign-off run of commit 184403c, schematic). The ripple is met at three corners and open at sf_cold and fs_cold (R1). The third shunt (240u sense device, sink gate held at ac, 90u shunt at 0.72 mA, 70 pF of the rail behind 7 ohm) is attempt 3
   * - S2
     - The encoder corrects a lone 1 above the top but not a 0 below it, so 41 of 240 single bubbles decode more than 1 LSB off. Level 8 is the slowest quantizer, at mid-scale where a near-Nyquist sine is steepest.
     - blocker
     - A bubble-tolerant encoder from kit cells, and level 8 as fast as its neighbours.
     - tests/test_encoder.py (every code and single bubble), delay bench, sine bench (power)
     - encoder closed: every clean code exact and every single bubble within 1 LSB (tests/test_encoder.py, which also finds the first cut's 41 misses). Level 8 is no longer the slowest level: the levels' delays are equalised toward it, and the spread reads 24.8 ps rms at tt and 31.3 ps at ss_cold against 84 and 95 ps, with the sine at 3.76 bits and 13 of 16 codes at tt (sign-off run of commit 184403c, schematic). The rest is the rise-fall skew of the end levels, and the row stays open after three attempts
   * - S3
     - With the rail at its highest trim, the latch's precharged nodes reach 1.70 and 1.86 V on 1.32 V at ff_hot and kick a quantizer output by 0.49 V.
     - blocker
     - Internal nodes within VDD + 0.3 V and VSS - 0.3 V at every corner and trim end, with the kick taken through a real feed-forward inverter. T8 must not move with the clock rate.
     - latch bench (latch_nodes), clock-rate bench
     - closed: internal nodes at most 0.176 V above VDD and 0.044 V below VSS at five corners on both trim ends, decision at most 0.43 ns; T8 moves 0.010 to 0.037 LSB between a 25 MHz and a 500 MHz clock (sign-off run of commit 184403c, schematic). The first cut's 10 mV came from the trim bench reading T8 on its full ramp, not from kickback
   * - S4
     - The trim bench's full ramp covers VMID +/- 200 mV, but ff_hot has T1 = 0.304 V and T15 = 0.738 V. The ramp bench leaves T15 12 mV from its end there.
     - major
     - Both ramps cover the widest measured span plus 2 LSB at each end.
     - ramp and trim benches at ff_hot
     - closed: the ramp bench runs from 0.26 to 0.78 V and fails within 2 LSB of an end; it leaves 2.8 LSB at ff_hot (sign-off run of commit 184403c, schematic)
   * - S5
     - A pending locked row exempts every corner, so a trim bench that crashes everywhere still ends SIGNOFF OPEN, and .ci/run checks for no tool.
     - major
     - An own row on the same figure and limit holds the corners where a pending locked row is met. .ci/run fails at once when a tool is missing.
     - signoff/pending read against report.json; .ci/run
     - closed: own row vq_ripple_met holds the three corners where vq_ripple is met; the other pending locked and own rows are met at no corner or are mismatch rows open as a whole. .ci/run stops at once when git, make, patch, python3, ngspice, iverilog, vvp or signoff is missing
   * - S6
     - measure/loop.py moves the phase to the nearest multiple of 360 deg and reads only the first unity-gain crossing, so a loop of the wrong sign reads about 259 deg and a loop crossing three times reads its best margin.
     - major
     - A DC phase far from 0 deg fails, and the margin is the least over every crossing.
     - tests/test_loop.py
     - closed in the tests: a loop of the wrong sign fails, and three crossings read the least margin
   * - S7
     - Transitions are read on the sample grid, which adds up to 0.15 LSB to DNL at ss_cold and up to 0.05 LSB of bias to T8.
     - major
     - Each transition is interpolated between the samples on either side of it.
     - tests/test_codes.py, tests/test_trim_bench.py
     - closed in the tests: transitions placed in the middle of a step are read there
   * - S8
     - measure/ripple.py prints half the peak-to-peak of VQ, while the trim sets the levels at VMID, where the bank draws most.
     - major
     - The ripple is the largest departure of VQ from its value with VIN held at VMID.
     - tests/test_ripple.py (uneven ripple), ripple bench
     - closed in the tests; the ripple bench reads 1.81 to 2.68 mV (sign-off run of commit 184403c, schematic), over its 2 mV limit at sf_cold and fs_cold
   * - S9
     - The loop, ripple and start-up decks rebuild the top level by hand, so a part added to spice/quatiq.spice would be missing from the stability, ripple and start-up figures.
     - major
     - The benches include spice/quatiq.spice, or a test names each part that a retyped deck leaves out.
     - loop bench (includes spice/quatiq.spice, probes vprobe, iprobe, vlocal, ilocal in it); tests/test_decks.py for the retyped ripple and start-up decks
     - closed: the loop bench includes the top level, and the retyped ripple and start-up decks carry every part but the latch slices, clock buffers and encoder, which the test names. The latch bank's tap divider loads the rail in all three
   * - S10
     - The start-up reading judges settling against the record's own end, so a rail that settles at the wrong code passes. Start-up runs at code 16 only.
     - major
     - The settled VQ must lie within 0.5 % of 2 VTAP, at codes 0, 16 and 31.
     - tests/test_startup.py, startup bench
     - closed: the start-up bench runs at codes 0, 16 and 31 and a rail at the wrong code fails in the tests; peak 1.28 to 1.29 V, settled in 2.4 to 2.9 us (sign-off run of commit 184403c, schematic)
   * - S11
     - VDDH stepping from 3.3 to 3.0 V in 10 ns pulls VQ from 1.101 to 0.964 V and moves the word by 5 LSB for 100 ns.
     - blocker
     - VQ within 8 mV of its settled value through a VDDH step of 0.3 V in 10 ns each way.
     - supply-step bench (vq_supply_step)
     - closed: VQ moves 2.8 to 3.4 mV through the VDDH step at five corners (sign-off run of commit 184403c, schematic)
   * - P1
     - The CI table summed to 165 CPU minutes with no reserve and left out runs that the revised plan adds.
     - major
     - Every run is costed, the faults' reruns among them, with a reserve of about 10 %.
     - CPU table in the README, from the CI run
     - closed for the schematic: 110.7 CPU minutes in the sign-off run of commit 2b3fcf5, the regulator fault's five runs included, against 120 for that part of the plan; supply_step, jump, loop, ripple, start-up, supply and the sine are over their own shares a run (README, CPU time)
   * - P2
     - 1 pF of input capacitance conflicts with 1.3 mV of trip sigma, which needs about 80 um2 of gate.
     - major
     - bank_cin stays at 1 pF and is expected to stay unmet. An own row bounds the capacitance's variation over the span at 0.15 pF.
     - bank_dc bench (bank_cin, bank_cin_variation)
     - bank_cin 1.62 to 1.93 pF and its variation over the span 0.26 to 1.09 pF (sign-off run of commit 184403c, schematic), both missed and pending with three attempts each
   * - P3
     - Once the bank is drawn, a fault patched into the schematic no longer reaches the extracted netlist, and one tie left out keeps every N+ area within 20 um of another.
     - major
     - One size table feeds the schematic and the layout, and the layout fault leaves out a tie row.
     - the bank's layout; make rules; signoff/tiq_bank.toml faults
     - closed for the layout: spice/tiq_bank.py types out the schematic and is read by the layout script, and the fault missing_substrate_tie patches the layout script, remakes the layout and fails `make rules` (LU.b 29.78 um against 20 um; sign-off run of commit a118581). The short-channel fault patches level 4's channel length in the same table, types out the netlist and draws the bank again in its copy, and fails model_enob_met (3.16 bits at ss_cold by signoff sim of the patched copy of commit 41c4e69; caught in the sign-off run of commit 1d01603)
   * - P4
     - With a fast local loop, comp_cap_to_vss may no longer break the main loop's margin.
     - major
     - phase_margin is the worst over every loop. If the fault stops failing it is replaced by a slip in the local loop.
     - faults check in the sign-off run
     - comp_cap_to_vss stopped failing once the shunt was in (74.4 deg at tt, met). It was replaced by rail_decoupling_small, the rail capacitors drawn with a misplaced decimal point, which reads 21.4 to 25.5 deg at the five corners and is caught in the faults check (sign-off run of commit 184403c, schematic)
   * - P5
     - A pending row cannot be narrowed to a corner.
     - major
     - As S5.
     - signoff/pending and signoff/quatiq.toml
     - closed as S5

Review after corners closed
---------------------------

The schematic that closed corners and mismatch (sign-off run of commit 5746cd8 on a clean clone, schematic) was reviewed by reading its netlists, benches and records, with short runs of checks outside CI. Findings C1 to C6 come from that reading and F1 to F5 from a review of the revised plan. Runs named below are the sign-off run of commit 2b3fcf5 on a clean clone (schematic) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 14

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - The sign-off run of commit 184403c took 393 CPU minutes for the schematic benches alone, 215 of them in 13 trim runs of 11 to 19 minutes, against 165 for everything. On 2 cores that is over CI's 120 minutes.
     - blocker
     - Budgets in time points of the whole converter; static quantities from operating points; clock periods only where a figure needs them; the step may grow where nothing switches.
     - README, CPU time, from each CI run (measure/cpu_watch.py)
     - closed for the whole run: 139.7 CPU minutes in all and 130.9 in ngspice, with the extracted bank, the model and its fault, the logic, the flow and every fault inside (sign-off run of commit 1d01603), against 165; the longest run 10.69 minutes (power at tt), trim runs up to 3.21 minutes, model runs 1.71 to 2.45 minutes with Icarus. Over their share a run: the sine by up to 34 %, supply and jump by up to 11 and 64 %, trim at ss_cold by 7 %, and the rail benches by up to three times. The schematic run of commit 2b3fcf5 took 110.7 CPU minutes
   * - C2
     - Transitions were read on the sample grid of short ramps, so DNL carried up to 0.15 LSB of a cold corner's code width and T8 half a sample step.
     - major
     - Error, drift, DNL, span and windows from dc sweeps of the whole converter with the code held and the clock stopped, each transition where level k's feed-forward output crosses the latches' tap, interpolated on the curves; checked once against a slow transient ramp.
     - trim bench; `make trim-check`
     - closed: every trim figure comes from the static transfer at 0.25 mV a point about T8; a slow 500 MS/s ramp at 0.25 mV a sample reads T8 0.033, 0.035 and 0.033 LSB above the static one at tt, ss_cold and tt sample 1 (`make trim-check` on commit 2b3fcf5, README, Trim)
   * - C3
     - A successive approximation on a fixed target ends on the bracketing code, not the nearest, and the plan asked the logic bench for the nearest.
     - major
     - The trim bench checks the bracket (T8 below VMID with the code, above it with the next) and prints the trim step at level 8; the logic bench checks the bracket.
     - trim bench (bracket check, trim_step row); logic_bench
     - closed in the trim bench at the five corners and in seven of the eight samples, trim step 5.76 to 5.84 mV (limit 6 mV, 0.3 LSB). In tt sample 6 the search ends on code 16, where code 17's static T8 lies 0.09 mV below VMID; the converter's clocked decision lies at least 0.06 mV of VIN above the static T8, the run is voided, and trim_error_mismatch and dnl_mismatch stay open after three attempts (sign-off run of commit a118581, extracted bank; Design failures, Search one code below the static bracket). The logic bench checks the bracket from the model's static levels on five parts, codes 0, 31, 16 at -40 C, 13 at 105 C and 15 on the slowest rail, and every search ends on it (failures = 0, sign-off run of commit 1d01603)
   * - C4
     - The README called the latch a StrongARM; it is a double-tail latch.
     - minor
     - Documents name it as built: a double-tail latch, a two-stage StrongARM.
     - reading
     - closed: README and datasheet
   * - C5
     - The search decided its first bit on a rail 15 to 18 mV above its code-16 value at tt (16 mV below at ss_cold), so every tt sample ended one code low and the trim rows passed by chance.
     - blocker
     - Settle counts from the rail's measured step response at ss_cold, tail included, for every step that the search makes (from code 0, from code 31, a restart); an own row on the residue at the end of every settle interval at every corner; the search starts from the pins' own state.
     - settle bench (rail_settle row); trim bench at every corner and sample (bracket check)
     - closed: counts 501, 444, 371, 289 and 225 clocks (74.616 us on the tester), 1.1 times the longest time over the five corners to settle within 0.1 mV, which replaced twice the time to 2.9 mV at ss_cold once the extracted bank ended sf_cold one code low; largest residue 0.055 to 0.088 mV at the five corners against 2.9 mV; codes 16, 16, 15, 12 and 20 at the corners and 15 to 16 in the tt samples, errors 0.007 to 0.153 LSB at the corners and 0.039 to 0.265 LSB in seven samples (sign-off run of commit a118581, extracted bank)
   * - C6
     - Power at tt is 7.44 mW against 8 mW, the shunt's standing current taking about 2.4 mW, before the drawn bank adds switched capacitance.
     - minor
     - The extracted run's power is watched; the shunt's standing current is the first lever.
     - power bench on the extracted bank
     - closed: 7.494 mW at tt with the extracted bank and the latch's balanced loads (sign-off runs of commits a118581 and 1d01603), 7.44 mW on the schematic of commit 2b3fcf5. The shunt's standing current is unchanged
   * - F1
     - The settle counts belonged to the first cut's 1.6 MHz loop; the main loop crosses at 0.25 to 0.36 MHz (loop bench) and the shunt's reference filters add a tail of several microseconds, and the model's rail would follow the code at once.
     - blocker
     - Counts from the measured step response at the slowest corner, tail included; the model's rail gets that step response, so that short counts fail the logic bench.
     - settle bench; trim bench; logic_bench
     - closed: on the transistors as C5. The model's rail follows each code step with two time constants fitted to the envelope of the rail's residue, tail included (0.11 to 0.41 us and 3.4 to 4.7 us over the corners); with every settle count halved the search on the slowest rail's part ends on code 16 instead of its bracket 15, and with the full counts on 15 (logic bench, sign-off run of commit 1d01603)
   * - F2
     - signoff renumbers an extracted netlist's devices, so the trim and bank_dc benches, which printed thresholds of xdut.xbank.xqn8, would stop once the bank has its layout key.
     - blocker
     - No bench names a device inside the bank: the same-sample proof uses the OTA's devices and a bank node voltage at a fixed input, and the windows come from node voltages.
     - trim and bank_dc benches on the extracted bank
     - closed: no bench, measurement or fault names a device inside tiq_bank, and the trim and bank_dc benches ran on the extracted bank at every corner and sample. The trim bench reads v(xdut.xbank.q8), which the drawn cell labels (sign-off run of commit a118581)
   * - F3
     - The first CI table could not hold the trim, sine and clock-rate runs: the search's settle intervals at a 2 ns limit took 5,000 of its 7,500 points.
     - major
     - The table re-costed from measured time points; the sine keeps 256 samples at 8 minutes a run; the clock-rate row at three corners; the step grows where nothing switches, checked once against the 2 ns run.
     - README, CPU time and Step size
     - closed for the clock-rate runs (1.64 minutes at most); the trim runs take up to 3.21 minutes with the extracted bank and the longer settle counts, 7 % over their 3, and the sine runs 9.23 and 9.97 minutes, up to 25 % over its 8 (sign-off run of commit a118581)
   * - F4
     - Dropping the T routes' wire estimates with the extracted bank would make the bank look fast.
     - major
     - spice/quatiq.spice drops only the estimates inside the drawn cell and keeps cw_t1 to cw_t15.
     - README, extracted against schematic table
     - closed: spice/quatiq.spice drops only cw_vin (25 fF, now 31.0 fF of drawn wiring in the extraction) and keeps cw_t1 to cw_t15; README, Drawn bank, compares the extracted bank with its schematic at tt
   * - F5
     - A start held high restarts the search one clock after done, so a tester that holds it stores code 16 for every part.
     - major
     - Start acts on its rising edge; code and done hold until the next one; a held-start case in the logic bench; the handshake in the datasheet.
     - logic_bench
     - closed: start is registered and a search begins only on its rising edge; in the logic bench trim and done stay for 100 clocks with start held high, and a new rising edge repeats the search on all five parts (failures = 0, sign-off run of commit 1d01603). The datasheet gives the handshake
