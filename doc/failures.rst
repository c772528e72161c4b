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

With the faster bank, the ramp bench at tt read T8 at 0.472 V on the rising half, against 0.490 V static. At 2 mV/ns the bank's current swings faster than the 2 MHz regulator loop follows, and VQ moves with it. This is the full-scale ripple case of the second review, and stays open. Transitions for trim, drift and supply shift are taken from short ramps about level 8.

Trim range short at fs_cold
---------------------------

The first divider, at 5.6 mV of VTAP a code, gave only +79.7 mV of upward trip range at fs_cold against 80 mV. At 5.75 mV a code the step at ff_hot became 0.3005 LSB against 0.3 LSB. The tap resistors now give 5.7 mV a code, with the end units retuned so that code 16 still gives 0.55 V, and the DC sweep over 32 codes met the step and range at tt, ss_cold, ff_hot, sf_cold and fs_cold.

Temperature of a command bench's deck
-------------------------------------

A `.options temp=-40` line after the corner's header left the analysis at 27 C. A `.temp` line after the header takes effect. The trim bench's check of 'Doing analysis at TEMP' in each log caught it.

Co-simulated search started at code 0
-------------------------------------

The d_cosim outputs start low, so the operating point of the search deck sits at code 0 and the reset then steps the rail to code 16. The first settle interval therefore covers a 16-code step, and SETTLE4 is sized for it.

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
