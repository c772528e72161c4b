Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from schematic simulations unless an entry says otherwise.


Latch set-reset stage too slow at ss_cold
-----------------------------------------

A set-reset stage of two NAND gates put an inverter and two NANDs on the tap-side path, and the latch bench read 0.557 ns at ss_cold against 0.5 ns. Each slice now drives Q from one PMOS and one NMOS, switched by the two regenerative outputs, with a weak keeper that holds Q through the reset phase.

Clock buffer delay in the latch decision
----------------------------------------

With a buf_16 driving the fifteen input-stage tails, the clock arrived 100 to 150 ps late at ss_cold. The input stages now take CLK directly, and only the regenerative stages run from the buffered, inverted clock. The decision time at ss_cold fell from 0.48 to 0.36 ns.

Overshoot of the precharged nodes with a long input pair
--------------------------------------------------------

A 3u/2u input pair released its channel charge through the drains at evaluation and pushed the precharged nodes to 1.5 V at tt (2.2 V at ff_hot), which slowed the decision and overstressed the devices. The pair is now 2u/1u.

Kickback gave a wrong decision at ff_hot
----------------------------------------

With 2u channels the input pair's kickback pulled a feed-forward output at VQ (behind 5 kohm) from 1.31 V to 0.69 V, close to the 0.63 V tap, and the latch decided wrongly. The smaller 2u/1u pair removed the fault.

Clocked drain switches lost the precharge
-----------------------------------------

A latch with a grounded-source input pair and clocked drain switches collapsed both precharged nodes by charge sharing with the triode drain capacitance, and decided at random. The clocked tail of the double-tail latch was kept.

Quantizers too slow for full-scale steps
----------------------------------------

The first bank ran each quantizer at a few microamperes at its trip, on channels up to 2.8 um long. A full-scale input step left T15 low for over 1.1 ns, the slow ramp showed about 8 mV of lag on falling inputs, and the jump bench read 22 wrong words of 40 at tt. Every level except 8 now has a third of the channel length and three times the width, at the same gate area, with each NMOS width refitted to its trip. Level 8 keeps its lengths, because its window was already at the 0.5 V limit, and has twice the width. The bank current at mid-scale rose from 0.14 to 0.78 mA, and the step settles within 0.73 ns at tt. Shortening the weak PMOS gave far more current per area than widening it, because its threshold rises only about 17 mV from 0.6 to 0.2 um. A near-Nyquist sine still does not reach T14 and T15, and the input capacitance rose from 1.23 to 1.40 pF, so both stay open.

Trip fit widened the weak device on the lower levels
----------------------------------------------------

Shortening only the strong PMOS of levels 1 to 7 made the trip fit widen their NMOS to 52 um, and the bank's input capacitance reached 4.8 pF. Both devices of a level are now scaled together at constant gate area.

Rail rose with the bias current absent
--------------------------------------

On a 1 us VDDH ramp with no IBIAS, VQ reached 0.39 V. The start-up hold node in the OTA is kept by a leaker of about 1 uA, which is too weak to follow a fast ramp near 1 V, so the pull-up on the pass gate let go late. A 0.5 pF cap_cmim from the hold node to VDDH now makes it follow the ramp, and VQ stays at 0.13 to 0.15 V.

Start-up stalled the solver on a fast supply ramp
-------------------------------------------------

The startup bench stopped with 'timestep too small at node vddh' near 0.9 V of a 1 us ramp, and again when VDD rose while VDDH was near 0 V, and with the idle latch bank and encoder present at ss_cold. The bench now limits the step to 10 ns, puts a 1 nF board bypass at the VDDH and VDD pins, lets every input rise with VDDH, and leaves the latch bank and encoder out. Their power-up is therefore not shown by this bench.

Ideal bias source above an unpowered supply
-------------------------------------------

An ideal 10 uA source drove IBIAS above VDDH while VDDH was still low. The bench source now needs 0.2 V of headroom, as a real current source does.

Rail followed a floating tap when VDD came late
-----------------------------------------------

With VDDH up and VDD still absent, both inputs of each trim level shifter were low, the cross-coupled loads left both sides high, and every tap switch was off. VTAP floated to about 1.6 V and the regulator drove VQ to 3.16 V at tt. At ff_hot and fs_cold the simulation stopped with a time step too small when VDD then arrived. A long-channel leaker on one side of each level shifter (0.3u/20u, gate at VDDH) now sets code 0 while VDD is absent, the lowest tap. The startup bench then read a peak of 1.21 V at tt and 1.25 V at ff_hot.

Whole-converter benches too slow for CI
---------------------------------------

The first whole-converter ramp (2 mV a sample, 1080 ns, reltol=1e-4) took 29 CPU minutes at tt, and a trim search at the 500 MHz clock needed 2.7 us of simulated time, about 45 CPU minutes, for each of thirteen runs. The time goes to the clock edges, where the latches and the encoder's cells switch. The clocked benches now run at reltol=1e-3, the ramp takes 4 mV a sample, the supply bench ramps 50 mV at 1 mV a sample about the static trip, and the search runs from the tester's 25 MHz trim clock, with settle counts in its cycles. The start-up bench keeps reltol=1e-4.

Trim search stopped on a code change
------------------------------------

With a 1 ns print step the co-simulated search stopped with a time step too small at 1.92 us at tt, where the trim code changed, with or without KLU. A 0.5 ns step runs through.

Ramp transitions follow the rail
--------------------------------

With the faster bank, the ramp bench at tt read T8 at 0.472 V on the rising half, against 0.490 V static. At 2 mV/ns the bank's current swings faster than the 2 MHz regulator loop follows, and VQ moves with it. This is the full-scale ripple case of the second review, and stays open. Transitions for trim, drift and supply shift were then taken from short ramps about level 8; trim, drift, DNL and span now come from the static transfer, and the supply shift from a ramp of 8 samples about the static trip.

Trim range short at fs_cold
---------------------------

The first divider, at 5.6 mV of VTAP a code, gave only +79.7 mV of upward trip range at fs_cold against 80 mV. At 5.75 mV a code the step at ff_hot became 0.3005 LSB against 0.3 LSB. The tap resistors now give 5.7 mV a code, with the end units retuned so that code 16 still gives 0.55 V, and the DC sweep over 32 codes met the step and range at tt, ss_cold, ff_hot, sf_cold and fs_cold.

Temperature of a command bench's deck
-------------------------------------

A `.options temp=-40` line after the corner's header left the analysis at 27 C. A `.temp` line after the header takes effect. The trim bench's check of 'Doing analysis at TEMP' in each log caught it.

Co-simulated search started at code 0
-------------------------------------

The d_cosim outputs start low, so the operating point of the search deck sits at code 0 and the reset then steps the rail to code 16. The first settle interval therefore covers a 16-code step, and SETTLE4 is sized for it.

Shunt loop gain held down by output resistance
----------------------------------------------

The first shunt sensed VQ with a plain 60u/0.13u common-gate PMOS into a 5 kohm load. The output resistance of the sense device and its sink (about 3 kohm together) kept the local gain near 6, and the rail read 12 ohm from 1 to 10 MHz and 15 to 16 ohm near 70 MHz at tt. A PMOS cascode on the sense device and 1 um sinks now let the load resistor set the gain, and the rail reads 8.6 to 9.5 ohm from 1 to 10 MHz at tt.

Sense node pulled into the sink's triode region
-----------------------------------------------

With 0.26 um sense devices or a sink sized close to the sense current, the sense node X fell to 0.1 to 0.2 V, the sink left saturation and the loop gain collapsed (rail 25 to 30 ohm). The short-channel mirrors run at unequal drain voltages, so their ratios differ from the drawn ones by 10 to 20%. The sink was then sized to take about 80% of the sense current and the load resistor the rest, which placed X near 0.5 V at tt but not at ss_cold, as a later entry shows.

Main loop slowed by the shunt
-----------------------------

With the shunt holding VQ, the 8 pF compensation capacitor no longer acts as a Miller capacitor, and the main loop's unity gain fell from about 2 MHz to 0.22 MHz. The rail then read 8.6 ohm at 0.1 MHz and 13.5 ohm at 0.3 MHz. The capacitor is now 2 pF, which puts the main loop's unity gain at 0.34 to 0.44 MHz with 73 deg of margin at tt.

Rail benches too slow with the whole top level
----------------------------------------------

With spice/quatiq.spice included, the idle latch slices and encoder made the ripple bench take 10 CPU minutes and the start-up bench 6 CPU minutes at tt, about 4.5 times the cost of each time point without them. The ripple and start-up decks now retype the regulator, shunt, trim divider, bank and the latch bank's VQ/2 divider with their wire loads, and tests/test_decks.py compares each of their parts with the top level and names the ones left out. The loop bench keeps the whole top level, because its probes sit in it.

Rail fell 70 mV on a VDDH step
------------------------------

With the compensation capacitor from the pass gate to VQ, the shunt held VQ and with it the gate, so a VDDH step of -0.3 V in 10 ns landed on the pass device's source-gate voltage. The pass current fell by more than the shunt's standing 0.62 mA, which a shunt cannot make up, and the supply-step bench read VQ 70 mV low at tt. The capacitor now returns to VDDH, so the gate follows the supply, and the same step moves VQ by 5.5 mV. The rail impedance changed by less than 5%, since the shunt, not the Miller connection, now holds the rail pole.

Sense node collapsed at ss_cold
-------------------------------

The cascode left the sense device with 0.27 V across it while its replica diode had its whole source-gate voltage, about 0.64 V at ss_cold. The sense current then fell to 0.30 mA against a sink of 0.28 mA, the node X dropped to 0.15 V and the rail read 27.6 ohm near 27 MHz and 6.9 mV of ripple at ss_cold. A second replica device (xmr2) now gives the reference the sense device's drain voltage, and the sink and load are sized so that X stays between 0.37 and 0.67 V from ss_cold to ff_hot.

Loop sign check rejected the local loop at ff_hot
-------------------------------------------------

The loop reading took a phase more than 45 deg from 0 at the gain peak as a wrong sign. At ff_hot the local loop peaks on its damped resonance with the rail capacitance, 58 deg late, and the bench gave no figure. The limit is now 90 deg, halfway to the wrong sign's 180 deg, and a test holds a resonant loop 69 deg late against the same loop with its sign turned.

Ripple bench stopped at sf_cold with a coarser step
---------------------------------------------------

At 30 points a sine period instead of 50, the ripple bench read the same figures at tt, ss_cold, ff_hot and fs_cold (4.100 against 4.098 mV at tt) and took about 17% less time, but at sf_cold the solver stopped with a time step too small 1.78 us into a sine. The bench keeps 50 points a period.
Encoder decoded a late level as a wrong word
--------------------------------------------

The first encoder took the top of the thermometer code from the pattern 1 1 0 in three neighbouring latches. That removes a lone 1 above the top, but a 0 just below the top left two or no hot lines, and their ROM bits were ORed together: 41 of the 240 single-bubble patterns decoded more than 1 LSB off, the worst 15 for a true 9. Each latch output is now replaced by the majority of itself and its two neighbours before the top is found, so a single bubble either vanishes or moves the top by one level. The gate-level test reads the encoder netlist and checks every clean code and every single bubble.

Latch nodes lifted above VDD by the input pair
----------------------------------------------

With the rail at its highest trim (1.27 V), the 2u/1u input pair lifted dip and din to 1.70 and 1.86 V on 1.32 V at ff_hot. When the tail turns on, the pair's channel forms from nearly off, and part of its charge is drawn out of the drains, which the small precharge devices cannot hold. The overshoot follows the gate length much more than the width, so the pair is now 1u/0.5u, which keeps its low threshold at the cold tap. The nodes now stay within 0.18 V of VDD and 0.09 V of VSS at every corner on both ends of the trim range.

Latch decided wrongly on the highest rail
-----------------------------------------

After the input pair was shortened, dip and din were both discharged before the inverted clock had opened the regenerative stage, whenever the input sat near VQ on a high rail. The stage then started from two equal outputs, and with the input at 1.27 V against the 0.635 V tap both latches of the latch bench read 0. In the jump bench at tt the latches stuck at 0 after 27 ns, once VQ had risen to 1.15 V. Widening the regenerative-stage devices on dip and din to 1u cured it at tt but slowed the low-rail decision to 0.50 ns at ss_cold. The input stage's tail is now 1u instead of 4u wide, so the tail current limits how fast dip and din fall, and the input pair keeps them apart until the regenerative stage has opened. The decision takes at most 0.43 ns (ss_cold), and the latch bench now reads it on the highest rail as well as the lowest.

Level 8 slowest of the bank
---------------------------

The per-level delay bench read level 8 at 765 ps against 440 to 460 ps for its neighbours at tt, for a full-scale ramp at the slope of a -1 dBFS sine at 248 MHz. Its long channels, kept for the 0.5 V conduction window, give it a third of its neighbours' gm, while its output node is loaded mostly by the Miller capacitance of its feed-forward inverter (the TIQ output pole rose from 28 to 158 MHz with the inverter removed). Wider devices at the same lengths did not help (706 ps at twice the width), since gm and the device capacitance grow together. Shorter lengths lower the window: NMOS and PMOS lengths of 1.0 and 1.0 um gave 0.492 V, 0.8 and 1.5 um gave 0.487 V, and 1.4 and 0.6 um kept 0.507 V for a small gain in speed. A copy of a short inverter with its input tied to its output, placed on q8, brought level 8 to 582 ps, but it lowered the quantizer's gain to about 2, so the mismatch of the two small inverters reached the input: the trip sigma of level 8 rose from 0.92 to 2.69 mV at tt, and the cold mismatch DNL reached 0.53 LSB at ss_cold. The copy was removed. Level 8 keeps a feed-forward inverter of 0.25 um channels, whose lower gain puts less Miller capacitance on q8, and reads 684 to 703 ps at tt with a spread of 84 ps rms (96 ps before), still far from the 12 ps budget. The slow rising delays of levels 13 to 15 (580 to 720 ps) are the other half of the spread, because their PMOS works at about 80 mV of overdrive at their trips.

Transition 8 read 10 mV apart by the search and the ramp
--------------------------------------------------------

The trim bench's search decides at a 25 MHz clock, and its 500 MS/s ramp then read T8 about 10 mV higher at tt, which put trim_error at 0.512 LSB. The latch's kickback was the first suspect. The clock-rate bench holds the trim code at 16, finds the static trip of level 8 with the clock stopped, and reads T8 on the same ramp of 0.5 mV a sample at a 25 MHz and at a 500 MHz clock. Run on the first cut's own quantizer, latch and encoder netlists at tt, it read 0.49002 and 0.49114 V, 1.1 mV or 0.056 LSB apart. VQ moved by less than 0.2 mV between the two clocks, and the latch tap fell by 3.2 mV at 500 MHz, which the quantizer's gain of about 100 divides to a few tens of microvolts at the input. The levels therefore do not depend on the clock rate by more than 0.06 LSB, and the 10 mV lies between the search's reading and the ramp's reading in the trim bench, which this bench does not contain. The present latch draws a quarter of the first cut's gate charge, its tap falls by 1.0 to 1.1 mV at 500 MHz, and T8 moves by 0.035 LSB at tt and ff_hot and 0.061 LSB at ss_cold, sf_cold and fs_cold. Each transition is read to within a quarter of the 0.5 mV sample step, so the shift is known to about 0.025 LSB.

Clock-rate bench stopped at a 1 ns step
---------------------------------------

The 25 MHz run of the clock-rate bench stopped with a time step too small at node vddh after 241 ns when it was given a 1 ns step, on the first cut's netlists at tt. It now runs with a 0.5 ns step, as the trim bench's search does.
Trim search stopped after it was done at ff_hot
-----------------------------------------------

At ff_hot the co-simulated search stopped with a time step too small (cause unrecorded) at 4.481 us, on the third clock edge after done, with the sparse solver and gear as well as with KLU. A hysteresis band on the bridge that reads D3 gave the same stop at the same time point, and the record shows a quiet circuit at the clock's breakpoint, so the cause was not found. The converter's clock now pulses only for the words that the search samples (two lead clocks and the seven samples of each bit), while the search logic keeps its own 25 MHz clock, so no converter edge after done is simulated. The search then ran through at ff_hot and chose code 15, the code that the stopped run had already reached, and mismatch sample 4 at tt, whose search had stopped too, ran through as well.

Trim search stopped with trtol restored for XSPICE
--------------------------------------------------

ngspice lowers trtol to 1 when XSPICE devices are present. Setting it back to 7 (option xtrtol) cut the search's time points 2.4-fold at tt, but at ff_hot the search stopped with a time step too small at the second clock edge (41 ns), with 50 ps and with 200 ps clock edges. The search deck keeps trtol at 1.

Search reset never asserted
---------------------------

The search deck's reset started low, so the asynchronous reset saw no falling edge, and the search left its unknown state through the case default on the first clock edge. Its samples therefore fell one clock later than after a real reset. Because the converter's clock is now placed from the search's schedule, the reset falls and rises, and a test runs the search in Icarus with the deck's reset and start and checks the edges on which it samples. The bench also checks in every run that the trim code holds through each sample window and changes right after it.

Operating points failed with KLU
--------------------------------

With `klu reltol=1e-3` the operating point of the -40 C ramp failed at fs_cold, and that of the 27 C ramp in mismatch samples 2 and 3 at tt. The trim decks now take the project's own options (sparse solver, gear, reltol=1e-3). KLU was no faster than the sparse solver on these decks, so nothing is lost.

Clocked benches over their CPU budgets
--------------------------------------

A coarser print step did little for the 500 MS/s benches, because the clock edges set the time points: a 500 MHz clock period holds about 53 time points, almost all within 100 ps of its two edges, at about 35 ms a point on the whole converter. At a 200 ps step the ramp bench took 8.4 CPU minutes at tt and 15.8 at ss_cold (its budget is 2). Over its first 150 ns a 20 ps step took 1.6 times as long and gave the same code at every sample. The supply bench took 11.0 CPU minutes at tt with +/- 25 mV ramps, and 7.9 at tt and 13.6 at ss_cold with +/- 20 mV ramps and a 2 mV static sweep, which moved no transition by more than 0.1 mV. In the trim bench the search's idle time points cost as much as its edges, so its step limit was raised from 0.5 to 2 ns with the converter clocked only around the samples. At ff_hot that search chose the same code, with VQ within 0.03 mV of the 0.5 ns run at every sampled edge, and took 4.7 instead of 6.7 CPU minutes. The ramps still take most of a trim run, and the full ramp over the widest span alone costs about 8.5 CPU minutes.

Trim error read on the full ramp
--------------------------------

At tt the trim bench took T8 at 27 C from its full ramp, which climbs into the span from 0.26 V at 1 mV/ns. VQ sagged from 1.089 to 1.043 V over the first 100 ns of that ramp as the bank's current rose, and T8 read 0.4773 V, a trim error of 0.637 LSB. A short ramp from VMID - 2.5 LSB with the same code read 0.4873 V (0.137 LSB). The cold corners and ff_hot already took the 27 C value from a short ramp, so error and drift were read on different ramps at different corners. T8 now comes from a short ramp at every temperature, and the full ramp serves span, DNL and the windows alone. The sag itself is the rail's slow response to the bank's current.

Search not loaded in a folder with capitals
-------------------------------------------

In a sign-off run from a clone under a folder with capital letters, every trim run failed with the search not done in time, and the search deck at ss_cold stopped without using CPU time. ngspice lowers the case of the strings in a deck, so the co-simulation looked for the compiled search under a path that did not exist, started with no ports and held the trim code at 0. The search is now named relative to the run folder, in which ngspice runs, and the trim bench fails at once on the co-simulator's load messages.

Start-up bench stalled where VDD arrives late
---------------------------------------------

With the merged bank and rail, the start-up case in which VDD arrives 4 us after VDDH stopped with a time step too small at node vddh: at ss_cold near 0.4 us with 10 ns steps, and at ff_hot near 4.45 us with 5 ns steps. Steps of 2, 4 and 7 ns ran through at both corners with the same figures to the last digit printed. The case now takes 4 ns steps, with which all five corners ran through.

Level 8 on shorter channels eats the trim margin
------------------------------------------------

Level 8's quantizer was tried with three quarters of its channel lengths at the same gate area and the same W/L ratio between its devices (NMOS 5.475/1.279 um, PMOS 9.213/0.461 um), so that its trip sigma stays as it was. In runs of single benches by signoff sim on the schematic (delay, power, jump, bank_dc and ramp at tt, delay at ss_cold, trim at all five corners) it read 562 and 572 ps at tt against 684 and 703 ps, and the spread fell from 84.3 to 69.3 ps rms at tt and from 95.2 to 84.3 ps at ss_cold. At tt the sine gave 3.39 bits (3.33 before) and still 13 codes, the jump bench 17 wrong words of 40 (22 before), the window of level 8 read 0.507 V and the bank current 0.793 mA. Its trip moved from 0.490 to 0.486 V, and the trim bench then left level 8 0.375 LSB from the target at tt and 0.472 LSB at ss_cold (0.225 and 0.322 before), with DNL after trim of 0.19 to 0.34 LSB (0.07 to 0.11 before). Drift stayed at 0.62 to 0.97 LSB and the ramp at tt gave 16 codes in order. With the error after trim that close to its 0.5 LSB limit at the nominal sample, the eight mismatch samples could not be counted on, and their run was not finished, so the change was not kept. Level 8 needs a faster quantizer whose trip is refitted to VMID, so that the trim's residual error is not spent.

Two other changes failed on the delay deck at tt (schematic). A smaller feed-forward inverter at level 8 (0.3 and 0.9 um wide at 0.25 um) read 695 ps, no faster, because its weaker drive into the latch input lost what the lower Miller capacitance gained. A 0.6 um inverter, which would widen its window on the trimmed rail, read 696 to 722 ps with the shorter quantizer, so the inverter's window and level 8's speed pull its length in opposite directions. Widening both devices of levels 12 to 15 by 1.6 at the same lengths moved their trips down by 40 to 60 mV, so their widths must be refitted to their trips before that lever can be judged.

Whole-converter runs three times slower at the cold ss corner
-------------------------------------------------------------

A 60 ns whole-converter transient (a shortened copy of the ramp deck, schematic) takes 84 s at ss_cold against 31 s at tt with the same number of iterations, because the matrix factor time rises from 3.9 to 55 s. It takes both the ss models and -40 C, and neither alone. `.option rshunt=1e12` brings the factor time back to 4.8 s, and 1e15 does not. Put into the project's global options it made the start-up bench stop at ss_cold (time step too small) while the loop bench gave the same margin, so the option now goes into the whole-converter decks alone (ramp, supply, power, jump, clock-rate, over-range, supply-step and the trim decks). With it, `signoff sim` gave the ramp at ss_cold in 7.2 CPU minutes against 24.7 in the sign-off run of commit 46d90c8, with 16 codes and no reversal as before, and the trim bench at ss_cold in 18.1 against 27.3 CPU minutes, with the same error (0.3224 LSB), drift (0.6745 LSB), DNL (0.0782 LSB) and window (0.1767 V) to the last digit printed.

Clock-rate bench stopped at ss_cold with a 2 ns step
----------------------------------------------------

With the shunt option in place, the 25 MHz half of the clock-rate bench was tried at a 2 ns step instead of 0.5 ns to save time points between its clock edges. At ss_cold it stopped with a time step too small at node vddh on the first clock edge (41 ns), so the bench keeps 0.5 ns. A sine for the search's own 25 MHz clock in the trim bench, which sets no breakpoints, took 7466 time points against 7871 for the pulse at tt, so the search's idle time points are not set by that clock's edges, and the pulse was kept.

Wide single-finger PMOS reads a higher threshold
------------------------------------------------

Widening both devices of levels 13 to 15 moved their trips down by tens of millivolts, and widening their PMOS further moved them down again. In the models a single-finger sg13_lv_pmos at 0.2 um reads a threshold of 0.391 to 0.393 V up to 14 um but 0.460 V at 21 um and 0.553 V at 30 um (tt, 0.47 V of gate drive), so a 21 um device carries less current than a 14 um one. Split into fingers of 7 um or less, the same total width gives 0.391 V and a current in proportion to its width. Every quantizer PMOS above 14 um is therefore drawn with fingers (levels 13 to 15 have 3, 4 and 6).

Equalised quantizer delays still spread by 25 ps
------------------------------------------------

The third change for the per-level delay spread equalised the levels' delays instead of speeding up level 8 alone. Level 8 kept the channel lengths of the second attempt at the same gate area (NMOS 5.344/1.310 um, PMOS 9.213/0.461 um), with the NMOS width refitted so that its trip (0.4895 V) is that of the previous bank, which the trim's residual error needs. This change alone read 69.7 ps at tt and 84.6 ps at ss_cold, 0.799 mA of bank current and 21 wrong words of 40 at tt. Levels 1 to 6, 10 and 11 have lower W/L at the same gate area, which slows them toward level 8 and lowers the bank current. Levels 13 to 15 are wider (1.1, 1.6 and 2.5 times their area), because their PMOS works near 80 mV of overdrive at the trip and their rise is slow. Levels 7, 9 and 10 kept their quantizers and got longer feed-forward inverters (0.7, 0.65 and 0.5 um), since a longer quantizer there moved their cold trips away from level 8 and put the ss_cold DNL at 0.28 LSB. The inverters of levels 1 to 4 have a narrower PMOS and those of levels 11 to 15 a narrower NMOS, which moves each inverter's threshold against the rise-fall skew of its quantizer. Every changed level was refitted to its trip at tt.

The delay bench then read a spread of 24.76 ps rms at tt and 31.33 ps at ss_cold (84.25 and 95.22 ps before). The rest is the skew between rise and fall at the ends of the span, up to 40 ps at level 15, because the weak device of each end level sits near weak inversion at its trip and cannot be balanced by sizing. The sine bench met the ENOB row with 3.72 bits at tt and 3.69 bits at ss_cold (3.33 and 3.20 before), at 7.03 mW at tt, but still gave 13 and 12 codes. The jump bench read 22, 17, 11, 18 and 17 wrong words of 40 at tt, ss_cold, ff_hot, sf_cold and fs_cold (22, 12, 17, 8 and 11 before). At ss_cold levels 2 and 3 stay on and levels 13 and 14 stay off in the sample after a full-scale move that leaves the input 4 to 27 mV from their trips, and the slower low levels answer such small overdrives later than before (the mean delay rose from 500 to 536 ps at tt). The bank current fell from 0.779 to 0.646 mA. On a fixed 1.10 V rail at tt, level 8's trip moves by -5.2 and +15.1 mV at -40 and 105 C (-4.9 and +14.5 mV before), and no other level's shift changed by more than 1.6 mV. DNL stayed within 0.17 LSB at every corner and within 0.44 LSB in eight mismatch samples at ss_cold, and the ramp gave 16 codes in order at tt and ss_cold. The change is kept for the ENOB row and the spread, and the spread, code and word rows stay pending.

Level 8's feed-forward inverter cannot have both window and speed
------------------------------------------------------------------

The window of level 8's feed-forward inverter on the trimmed rail was computed from an operating point (VQ less both thresholds, input at VMID) at 1.09 V for ss_cold (code 15) and 1.043 V for sf_cold (code 11), which reproduces the trim bench's 0.177 and 0.230 V for the 0.25 um inverter. With 0.8 um channels it reads 0.299 and 0.351 V, and with 1.0 um channels 0.312 and 0.364 V, because the PMOS threshold falls little with length (0.468 V at 0.25 um, 0.431 V at 1.0 um, ss_cold). In the delay bench at tt level 8 then took 830 and 778 ps with 0.8 um and 933 and 858 ps with 1.0 um, against 571 and 577 ps, and the spread rose to 71.5 and 93.6 ps rms. A 2 um NMOS with a 0.4 um PMOS (0.320 and 0.368 V) took 774 and 918 ps. Neither inverter was kept.

End dummies do not flatten the input capacitance
------------------------------------------------

The input capacitance of the bank peaks where each quantizer is near its trip (its Miller part), so it falls outside the span, and at the cold corners the span covers only about VMID +/- 95 mV of the VMID +/- 160 mV over which its variation is read. One dummy quantizer at each end, continuing the ladder (NMOS 19.2/0.52 um and PMOS 3.87/0.293 um below, NMOS 2.83/0.922 um and PMOS 58/0.2 um in 8 fingers above, outputs unused), read a variation of 606 fF at tt and 1214 fF at ss_cold against 591 and 1091 fF without them, and drew 65 uA more at tt. Dummies of half that size read 570 and 1147 fF. The dummies' own peaks follow the span inward at the cold corners and raise the highest value as much as the lowest, so neither was kept.

Latch bench at a 20 ps step
---------------------------

The latch bench takes 0.3 to 0.5 CPU minutes a run against its 0.1, almost all in its two 6.9 ns transients at a 5 ps step. At a 20 ps step it took 0.23 and 0.31 minutes at tt and ss_cold, but the peak of the precharged nodes above VDD read 0.147 V instead of 0.176 V at tt, and the decision time at ss_cold 0.450 ns instead of 0.429 ns, because the coarser step misses the peaks and shifts the interpolated crossings. The bench keeps its 5 ps step.

Sense node coupled into the sink gate
-------------------------------------

The sink's gate (vcd) was held only by its 1u/1u diode at 10 uA, about 8 kohm. Through the sink's drain overlap the sense node x moved vcd, and above about 60 MHz the sink loaded x with about 0.6 mS, three times the conductance of the 5 kohm load, so the local gain fell where the rail capacitance hands over. The rail read 12.6 ohm at 77 MHz at tt. A 0.94 pF capacitor on vcd alone brought the peak to 10.5 ohm at tt (AC run of a copy of the ripple deck, schematic), and the rail keeps it.

Rail impedance read on a transient operating point
--------------------------------------------------

The 36.1 ohm that the sign-off run of commit 46d90c8 read at sf_cold came from the sweep with VIN below the span. Its operating point failed (gmin and source stepping), and ngspice silently took a transient one, which left the shunt's 1 Mohm held references (vb, g) about 40 mV from their dc values and the sense cascode in triode. With `.option rshunt=1e12` in the ripple deck the operating point converges, and the same rail reads 11.5 ohm at sf_cold. At tt the option moves the figures by less than 0.1% (12.597 against 12.596 ohm, 4.096 against 4.092 mV), and at sf_cold the ripple stays at 4.01 mV.

Sense devices in triode at ff_hot
---------------------------------

With the sense device widened to 240u and the sink gate held, the rail read 7.2 ohm at tt and 6.1 ohm at ss_cold but 9.4 ohm at ff_hot (ripple bench, schematic). The sink mirror (a 1u diode against 12u fingers) gives 12% less current at ff_hot than at ss_cold, so x sat at 0.74 V at ff_hot against 0.47 V at ss_cold, and with the cascode gate 0.32 V below the sense gate both the sense device and its cascode were in triode there. A 2u diode brings x to 0.34 to 0.64 V over the corners, and the cascode gate now sits 0.38 V below the sense gate, which leaves both devices saturated at ff_hot.

Self-biased sink made the main loop gain peak
---------------------------------------------

A sink whose gate is fed from x through a 4 Mohm and 16 pF low-pass holds x at the sink's own gate voltage at every corner and lets the sense gain rise to the output resistances above about 30 kHz. With a 5 kohm load beside it the rail read 7.0 ohm at tt, 6.6 to 6.7 ohm at the cold corners and 8.2 ohm at ff_hot, and from 1 to 30 MHz as little as 3.4 ohm without the load (AC runs of a copy of the ripple deck, schematic). The low-pass adds a third zero at low frequency to the shunt path, beside the held sense reference and the coupling capacitor, and the main loop gain then peaks near 10 to 20 kHz above its dc value with its phase past -90 deg, which the loop bench rejects as a wrong sign at VMID at tt and sf_cold. A sink with only a small self-biased part still peaked 0.5 dB above dc. The 1900 um bias resistor, taken in one piece, also put about 40 fF of its own capacitance on x. The change was not kept. It needs its low-pass well below 1 kHz, which takes far more resistor and capacitor area than the rail has.

Ripple above 2 mV with the faster shunt
---------------------------------------

The second shunt (240u sense device, sink gate held, 70 pF of the rail behind 6 ohm) read 2.50 mV at tt and 3.34 mV at ff_hot, worst for the 50 MHz sine. The third (the present rail, with a 90u shunt at 0.72 mA, the matched sink mirror and 7 ohm of damping) holds the rail at 6.2 to 7.9 ohm from 0.1 to 500 MHz at every corner but still reads 2.19 to 2.96 mV, worst for the 250 MHz sine at four corners and for the 50 MHz sine at ff_hot (ripple bench at five corners, schematic). Near 250 MHz the rail is held by its 100 pF alone, 6 to 7 ohm with the damping that the shunt loop needs, and from 1 to 50 MHz the shunt reaches 5 to 6 ohm within the power plan, while the bank's current swings by about 0.4 mA. The row needs about 4 ohm up to 500 MHz, so it stays pending.

Loop bench slow at the cold corners
-----------------------------------

The loop bench took 273 CPU seconds at ss_cold against 61 at tt, for the same sparse-solver reason as the whole-converter decks. With `.option rshunt=1e12` it read the same margins (70.553 deg at ss_cold, 67.010 deg at tt) and took 94 seconds at ss_cold, so the loop deck now carries the option as well.

Over-range and jump benches lost their operating point at sf_cold
-----------------------------------------------------------------

With the equalised bank and the third rail together, the over-range bench stopped at sf_cold in the sign-off run of commit 9872b98 (transient operating point failed, time step too small), though each part alone had run there. A `.nodeset` of 1.1 V on VQ lets the operating point converge, and `signoff sim` then read 4.49 mV at sf_cold and the same figures as that run at the other corners (4.53 mV at tt, 5.84 mV at ff_hot). Without the 1 Tohm shunt it also converged, at 4.49 mV. The jump bench had stopped there in the same way, and with the same hint it read 18 wrong words of 40 at sf_cold and the same 22 at tt. The start-up bench powers the same circuit up from 0 V at sf_cold and settles at the right code, so the circuit reaches its operating point from power-up there, and the hint serves the solver's DC start alone.

Start-up stalled at the highest code
------------------------------------

In the same run the start-up case at code 31 stopped at tt near 0.53 us with a time step too small at node vddh, with 10 ns steps. With 4 ns steps, as the late-VDD case already takes, it ran through at all five corners with `signoff sim` (peak 1.284 to 1.296 V, settled in 2.43 to 2.85 us), and 7 ns steps gave the same figures at tt.

Search decided its first bit on an unsettled rail
-------------------------------------------------

The settle counts of the first cut (20, 17, 14, 11 and 7 cycles of 25 MHz) were sized for a faster regulator. After the first step from code 0 to code 16, VQ at tt was still 15 to 18 mV above its final value at the first sample, so every tt sample dropped bit 4 and ended at code 15, one below the bracket in four of them. The settle bench showed that rising steps dip by up to 107 mV, overshoot by 10 to 20 mV near 1 us and decay over about 1.5 us, and that a rising step right after a restart from code 31 is the slowest. The counts are now twice the time after which VQ stays within 2.9 mV at ss_cold (223, 242, 173, 190 and 153 cycles), and a search takes 40.6 us on the tester.

Shorter shunt filters broke the rail impedance
----------------------------------------------

Cutting the shunt's 1 Mohm gate resistor to about 330 kohm halved the ss_cold settling times to 2.0 to 2.5 us but raised the rail impedance at ff_hot from 7.91 to 10.8 ohm, over its 8 ohm limit, and cutting all three filters read 15.6 ohm. The filters keep the shunt from fighting the main loop below its 0.42 to 0.68 MHz crossover. The rail was kept, and the settle counts were set from its step response instead.

Window extrapolated from the steepest point read the trip
---------------------------------------------------------

The conduction window was first read by extending sqrt(VQ - vout) and sqrt(vout) from their steepest points. On the ratioed quantizers the steepest point lies in the high-gain region at the trip, so both ends extrapolated to the trip and the window read 0.35 V at tt. The two ends are now solved together from the square-law transfer, on points where the stage gain is at most 1.

Inverter window unresolved at ss_cold
-------------------------------------

With the quantizer's gain near 90 at ss_cold, a 0.25 mV sweep of VIN left only a few values of q8 across level 8's feed-forward inverter, and its window could not be fitted. A second sweep with finer steps within 7 mV of T8 is run in the deck at the corner's own temperature.

KLU slowed the co-simulated search
----------------------------------

With the KLU solver the search took over 280 CPU seconds against about 150 with the sparse solver, and for the static sweeps it saved only 0.7 s of each operating point. The sparse solver was kept.

Rows open after three attempts
==============================

Each row below stays in signoff/pending with its best figure. The attempts are listed in the order they were made. Figures are from the schematic.

Ripple at the cold sf and fs corners (vq_ripple)
------------------------------------------------

The first shunt path read 2.70 to 4.74 mV over the five corners (sign-off run of commit 46d90c8). The second, a 240u sense device with the sink gate held at ac and 70 pF of the rail behind 6 ohm, read 2.50 mV at tt and 3.34 mV at ff_hot. The third is the present rail (90u shunt at 0.72 mA, sink mirror on matched finger widths, cascode gate 0.38 V below the sense gate, 7 ohm of damping). It read 2.19 to 2.96 mV with the bank of commit 46d90c8, and 1.81 to 2.68 mV with the equalised bank, whose current swings less with the input (single-bench runs of commit f9b8a91). Near 250 MHz only the 100 pF holds the rail, at 6 to 7 ohm with the damping that the shunt loop needs, and 2 mV at sf_cold and fs_cold needs about 4 ohm up to 500 MHz. That takes more rail capacitance and standing current than the plan holds, or a bank current that swings less.

Input capacitance (bank_cin)
----------------------------

The first cut read 1.40 pF at five inputs only. A shorter feed-forward inverter at level 8 with a tied copy read 1.35 pF at those inputs, and the copy was removed for its mismatch. The bank of commit 46d90c8 read 1.53 pF at tt with the sweep also stepping through the span, and the present bank reads 1.72 pF at tt and up to 1.93 pF at fs_cold (signoff sim of commit b0ad751), because its longer middle-level channels have more gain and so more Miller capacitance. The trip sigma budget alone needs about 80 um2 of gate, 1.2 pF at tt, before the Miller capacitance of each quantizer near its trip.

Input capacitance variation (bank_cin_variation)
------------------------------------------------

The bank of commit 46d90c8 read 442 fF at tt and 1002 fF at ss_cold. One dummy quantizer at each end of the ladder read 606 and 1214 fF, and dummies of half that size 570 and 1147 fF, so neither was kept. The present bank reads 591 fF at tt and 1091 fF at ss_cold (signoff sim of commit b0ad751). Each quantizer's input capacitance peaks where its gain peaks, so the capacitance falls outside the span, and at the cold corners the span covers only about VMID +/- 95 mV of the 320 mV over which the variation is read.

Per-level delay spread (bank_delay_spread)
------------------------------------------

A feed-forward inverter of 0.25 um channels at level 8 read 84.3 ps rms at tt and 95.2 ps at ss_cold (sign-off run of commit 46d90c8). Level 8's quantizer on three quarters of its channel lengths at the same gate area read 69.3 and 84.3 ps, and was not kept because the error after trim rose to 0.375 LSB at tt and 0.472 LSB at ss_cold. The levels' delays equalised toward level 8 read 24.76 and 31.33 ps and were kept (signoff sim of commit b0ad751). What remains is the rise-fall skew at the ends of the span, up to 40 ps at level 15, where the weak device of each level works close to weak inversion at its trip. Sizing at a fixed trip and gate area does not remove it.

Codes of the near-Nyquist sine (sine_codes)
-------------------------------------------

The bank of commit 46d90c8 read 13 codes at tt and 12 at ss_cold. Level 8 on shorter channels read 13 at tt and was not kept (see the delay spread). The equalised bank read 13 and 12 and was kept for the ENOB row. At -1 dBFS of the corner's own full scale the sine passes T1 and T15 by only 0.13 of a code width (2.6 mV at tt) for about 0.25 ns at each peak, and no level answers so small and short an overdrive before the sampling edge.

Words after full-scale code jumps (encoder_words)
-------------------------------------------------

The bank of commit 46d90c8 read 22, 12, 17, 8 and 11 wrong words of 40 at tt, ss_cold, ff_hot, sf_cold and fs_cold. Level 8 on shorter channels read 17 at tt and was not kept. The equalised bank read 22, 17, 11, 18 and 17 and was kept for the ENOB row. The misses are one to two codes on the alternations of +/- 90 mV and +/- 10 mV, which the quantizers must answer within the 0.9 ns between the input's move and the sampling edge. On an ideal rail level 8 answered a 20 mV step a clock late, and the equalised levels now share its delay (0.5 to 0.6 ns on the near-Nyquist ramp).

Level 8's window on the trimmed rail (bank_window_trimmed)
----------------------------------------------------------

The present bank, with level 8's feed-forward inverter on 0.25 um channels, read 0.177 V at ss_cold and 0.230 V at sf_cold on the rail that the trim chose (sign-off run of commit 46d90c8). Channels of 0.8 um read 0.299 and 0.351 V by operating point, but level 8 took 830 ps at tt against 571 ps and the spread rose to 71.5 ps. Channels of 1.0 um read 0.312 and 0.364 V with level 8 at 933 ps and a spread of 93.6 ps, and were not kept. The PMOS threshold falls only from 0.468 to 0.431 V between 0.25 and 1.0 um at ss_cold, so the window needs channels whose Miller and gate capacitance slow level 8 by 250 ps or more.

The figures above are device figures, read from the inverter's thresholds. The trim bench now reads the window from node voltages, which lie 20 to 70 mV above the device figures, and the same inverter gives 0.256 V at ss_cold and 0.299 V at sf_cold (sign-off run of commit 2b3fcf5, schematic): still short of 0.3 V at both.

A fourth attempt read the window from node voltages with level 8's feed-forward inverter on 0.5 um channels, everything else as in commit 2b3fcf5 (signoff sim at each corner, schematic). A dc sweep of the inverter alone on the trimmed rail (ngspice with the ss_cold models, schematic, outside signoff) had read 0.254, 0.272, 0.286, 0.296 and 0.311 V for 0.25, 0.3, 0.35, 0.4 and 0.5 um. In the converter the 0.5 um inverter met the row, 0.313 V at ss_cold and 0.345 V at sf_cold, but level 8 took 684 and 664 ps (rise and fall) at tt against 571 and 577 ps, the delay spread rose from 24.8 to 41.9 ps rms at tt and from 31.3 to 42.5 ps at ss_cold, and the near-Nyquist sine fell from 3.758 to 3.564 bits at tt and from 3.739 to 3.667 bits at ss_cold. The window row was bought with most of the ENOB row's margin, and the model's ENOB rests on the same delays, so the 0.25 um inverter was kept. Slowing the other fourteen levels to match level 8 again would cost the sine codes and the words after jumps that are already short.

Bank sizes off the kit's grid
-----------------------------

The bank's size table held widths and lengths to 1 nm (3.873 by 0.293 um for level 1's PMOS, for one), and the kit's PCells snap every finger width and length to the 5 nm grid without a word, so the drawn bank would not have been the one simulated. The table now holds each device as a finger width, a length and a finger count, all on the grid, and the layout script stops on a size off it. Rounding alone moved the trips at tt by up to 0.3 mV (level 1 from 0.34999 to 0.34973 V, bank_dc by signoff sim of commits 7564de7 and d6d4f80, schematic). Each NMOS width was then refitted in 5 nm steps from one run with every NMOS 1 % wider, which left every trip at tt within 0.08 mV of its target (signoff sim of commit 1b4e059, schematic). The bank's DNL on the ideal rail reads 0.022, 0.157, 0.050, 0.160 and 0.058 LSB at tt, ss_cold, ff_hot, sf_cold and fs_cold, against 0.028, 0.163, 0.051, 0.166 and 0.053 before.

Rule errors of the first drawn bank
-----------------------------------

The first drawing of the bank failed the kit's DRC deck in three ways. End ties that overlapped the tie row merged their contacts into bars, and now reach the rail apart from the row. PMOS devices of unequal heights side by side left narrow gaps in their own pSD (pSD.b), and one pSD rectangle now covers the whole PMOS row. The Metal1 of each gate contact's via stack was under the minimum area (M1.d) and is padded. For actives narrower than 0.3 um the PCell's Metal1 stripe also stops 20 nm short of the active's edge, so the script draws the whole stripe before running it out to the rail.

Start-up stalled at sf_cold with the drawn bank
-----------------------------------------------

With the extracted bank, the start-up bench stopped at sf_cold with a time step too small at node vddh at 65 us of the 100 us ramp, near 1.8 V of VDDH, where the 30 ns step limit had been enough for the schematic (sign-off run of commit 3885ffe). A 20 ns limit on that ramp runs through at all five corners (signoff sim of each corner, extracted bank), and costs about 6 s more a run.

Search one code below the static bracket
----------------------------------------

With the extracted bank, the trim bench's bracket check voided two of its 13 runs (sign-off run of commit 3885ffe). At sf_cold the search ended on code 11, where code 12's static T8 lay 0.16 mV below VMID, and in tt sample 6 it ended on code 16, where code 17's lay 0.09 mV below. Each decision was unanimous over its 7 samples. At sf_cold VQ was still 0.31 mV above its final value at code 12's samples, which moves T8 by 0.16 mV, so the rail's residue at a quarter of a trim step (2.9 mV) was enough to flip it.

The first attempt sized the settle counts to 1.1 times the longest time, over the five corners, after which VQ stays within 0.1 mV of its final value (501, 444, 371, 289 and 225 clocks for bits 4 to 0, settle bench, extracted bank). sf_cold then ended on code 12, but fs_cold ended on code 19, where code 20's static T8 lies 0.16 mV below VMID, and tt sample 6 still ended on 16 (sign-off run of commit 437f44f). With level 8's latch input and the tap saved, the search at fs_cold showed that input 113 to 121 mV above the tap before each sampling edge of code 20, and the latch still decided low. One latch slice with ideal inputs decided high only from 39 mV above its tap at tt and 55 mV at fs_cold (ngspice, the kit's tt and fs models, schematic), because its regenerative outputs were loaded unequally: an inverter input on outp and one 1u/0.13u gate on outn.

The second attempt gave each output both loads, a dummy inverter on outn and a dummy gate on outp, and the slice then decided high from 0.4 mV at both corners. All five corners and seven of the eight tt samples now end on their bracket (signoff sim of the trim bench at every corner and sample, commit f5f9337), with the latch decision at 0.16 to 0.41 ns against 0.43 ns before at ss_cold. The third attempt doubled the settle counts once more (1002, 888, 742, 578 and 450 clocks; signoff sim of the tt samples on a copy of commit f5f9337 with those counts and the two nodes saved). In tt sample 6 VQ then lay within 0.01 mV of its static value at code 17 and level 8's latch input stood 69 to 72 mV above the tap before each sampling edge, and all 7 samples still read low. While the latch decides, its input pair's kickback pulls that input down by about 100 mV, where the tap, on 5.4 pF, moves by about 1 mV. With the gain of 1107 from VIN to that input, the decision is therefore made at least 0.06 mV of VIN (0.003 LSB) above the static T8 in this sample, and a part whose next code lies that close below VMID ends one code low, 0.292 LSB from VMID in this sample, within the 0.5 LSB of trim_error. The bench voids such a run, so trim_error_mismatch and dnl_mismatch stay open with these three attempts. The counts of the first attempt are kept.

Model ENOB against the transistor sine
--------------------------------------

The model's levels, rail and latch come from block simulations at each corner, and its static transitions agree with the whole converter's within 0.013 LSB. Its ENOB for the near-Nyquist sine rests on how each level's delay is modelled, and three ways of reading the delays were tried. Each was compared with the power bench's transistor sine on the same 256 samples (measure/sine_agreement.py). The first two used power runs by signoff sim of the present circuits at tt and ss_cold and model runs on working copies between commits a2a7abf and 41c4e69, and the third the sign-off run of commit 1d01603 (extracted bank, model).

The first read each level's rise and fall delays on full-scale ramps from rest at the sine's steepest slope (0.222 V/ns) and at a third of it, and fitted base + term / sqrt(slope). The model then read 3.72 bits at tt and 3.26 at ss_cold against the transistors' 3.68 and 3.70, and agreed on 59 % of the samples at ss_cold. Near the sine's peaks a level stays on one side only briefly, its output never settles there, and it answers the next crossing sooner than after a ramp from rest, which ramps cannot show.

The second read the delays on near-Nyquist sines of the bank with its latches held in precharge, at -1 dBFS of the bank's own full scale and at 1.4 times that, with base and term fitted for each level and direction, and added the latch's aperture (25 to 45 ps, from one slice against ramps that cross its reference at set times from the clock edge). It agreed on 80 % of the samples at ss_cold, every sample within one code, and read 3.45 bits against 3.70. Each level had only two slopes, and several fits came out with a negative base.

The third keeps one slope term for each direction and a base for each level, fitted over both sines together. It agrees on 84.8 % of the samples at ss_cold (3.655 against 3.702 bits on those samples) but on 60.5 % at tt (3.391 against 3.680), where the model answers the falling crossings late. Moving the falling bases 60 ps earlier gave 73 % and 3.50 bits at tt. The same sines with the latches clocked, each output averaged over one clock period, agreed on only 47 % at tt, and a single-pole level with a window of the input, fitted to the sines' crossings, missed some of them by more than 2 ns. The third way is kept. model_enob stays open at tt (3.437 bits) and sf_cold (3.370 bits), and model_enob_met holds ss_cold, ff_hot and fs_cold (3.647, 3.842 and 3.641 bits, sign-off run of commit 1d01603).

Model rail's step response
--------------------------

A two-time-constant fit to the rail's normalised response after each code step (model bench, working copy of commit a2a7abf at tt) put its shares at the bound of 5 with time constants of 0.45 and 0.55 us and missed the residue by up to 59 mV. The rail first slews for about 300 ns (0.6 mV/ns from code 0 to 16), overshoots by 15 mV and then rings slowly about its new level, which no sum of two decaying exponentials follows. A fit from 0.5 us on still placed the residue at 10 us at 0.06 mV against the 0.21 mV simulated. The model now follows the envelope of the residue, the largest left from each time on over both steps, fitted on a log scale, which is what the settle counts are sized by: after a 182 mV step it leaves 0.88 mV at 10 us against the envelope's 0.51 mV, and stays within a factor of 2.1 to 2.3 over 0.2 to 30 us at every corner (rail_fit_ratio, sign-off run of commit 1d01603). With it the halved counts fail on the slow-rail part of the logic bench, and the full counts pass.
