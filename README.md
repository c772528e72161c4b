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

The rail has two loops. The OTA and the sg13_hv pass device set VQ at DC to twice the trim tap (VFB = VQ/2), with a main-loop unity gain of about 0.4 MHz. The rail shunt holds VQ at signal speed: a common-gate PMOS sense stage on VQ drives, through a coupling capacitor, an NMOS shunt that carries about 0.7 mA at mid-scale, so the bank's current swing with the input is taken from the shunt rather than from the rail capacitance. Its own references are held by 1 Mohm filters, so the OTA alone sets the DC level. The pass stage's compensation capacitor returns to VDDH, so the pass gate follows a supply step.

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

Every figure below comes from schematic simulations in ngspice, in the sign-off run `signoff run signoff/quatiq.toml` that `.ci/run` made on a clean clone of commit 184403c on an 8-core machine. Nothing is extracted yet, and the real-number model is not built. Every item that still fails is listed in signoff/pending with its figure at every corner.

Corners: tt (27 C, 3.3 V, 1.2 V); ss_cold (-40 C, 2.7 V, 1.08 V); ff_hot (105 C, 3.6 V, 1.32 V); sf_cold and fs_cold (-40 C, 2.7 V, 1.08 V). Mismatch rows give the range over their eight fixed-seed samples.

The specification's rows:

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_cold | bench |
|---|---|---|---|---|---|---|---|
| codes in a slow ramp | at least 16 | 16 | 16 | 16 | 16 | 16 | ramp |
| code reversals, both halves | 0 | 0 | 0 | 0 | 0 | 0 | ramp |
| 7-to-8 error after trim (LSB) | 0.5 | 0.225 | 0.072 | 0.037 | 0.223 | 0.226 | trim |
| error after trim, 8 samples at tt (LSB) | 0.5 | 0.174 to 0.475 | | | | | trim |
| drift over -40 to 105 C (LSB) | 1.5 | 0.770 | 0.625 | 0.971 | 0.773 | 0.772 | trim |
| drift, stretch (LSB) | 0.75 | 0.770 | 0.625 | 0.971 | 0.773 | 0.772 | trim |
| DNL after trim (LSB) | 0.5 | 0.080 | 0.097 | 0.083 | 0.177 | 0.082 | trim |
| DNL after trim, 8 samples at tt (LSB) | 0.5 | 0.109 to 0.182 | | | | | trim |
| 7-to-8 shift over supplies (LSB) | 0.25 | 0.006 | 0.001 | 0.013 | 0.004 | 0.006 | supply |
| phase margin, worst loop (deg) | at least 45 | 67.0 | 70.6 | 65.3 | 69.7 | 69.4 | loop |
| start-up settling (us) | 10 | 2.70 | 2.85 | 2.44 | 2.43 | 2.68 | startup |
| start-up peak of VQ (V) | 1.5 | 1.290 | 1.284 | 1.296 | 1.287 | 1.289 | startup |
| power with a -1 dBFS sine (mW) | 8 | 7.44 | | | | | power |

The model, logic and flow rows are not built. The stretch drift row gates nothing, and it is missed at four corners.

The project's own rows, from the plan's budgets and its reviews:

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_cold | bench |
|---|---|---|---|---|---|---|---|
| main loop phase margin (deg) | at least 58 | 67.0 | 70.6 | 65.3 | 69.7 | 69.4 | loop |
| local loop phase margin (deg) | at least 45 | 69.3 | 72.9 | 67.7 | 72.2 | 71.9 | loop |
| VQ with IBIAS absent (V) | 0.3 | 0.003 | 0.003 | 0.003 | 0.003 | 0.003 | startup |
| VQ ripple, full-scale sines 0.1 to 250 MHz (mV) | 2 | 1.81 | 1.87 | 1.92 | 2.68 | 2.39 | ripple |
| rail impedance peak, 0.1 to 500 MHz (ohm) | 8 | 6.79 | 6.15 | 7.91 | 6.30 | 6.32 | ripple |
| VQ through over-range input steps (mV) | 8 | 4.53 | 3.66 | 5.84 | 4.49 | 4.09 | overrange |
| VQ through a 0.3 V VDDH step (mV) | 8 | 3.13 | 2.76 | 3.40 | 3.03 | 3.24 | supply_step |
| sine near Nyquist, codes seen | at least 16 | 13 | 12 | | | | power |
| sine near Nyquist, ENOB (bit) | at least 3.5 | 3.76 | 3.74 | | | | power |
| per-level delay spread (ps rms) | 12 | 24.8 | 31.3 | | | | delay |
| wrong words after code jumps | 0 | 22 | 17 | 11 | 18 | 17 | jump |
| logic settled after the sampling edge (ns) | 1.5 | | 1.17 | | | | jump |
| T8 shift, 25 against 500 MHz clock (LSB) | 0.1 | 0.035 | 0.036 | 0.010 | 0.037 | 0.036 | clockrate |
| latch decision, lowest and highest tap (ns) | 0.5 | 0.207 | 0.429 | 0.143 | 0.287 | 0.386 | latch |
| latch nodes above VDD (V) | 0.3 | 0.176 | 0.162 | 0.173 | 0.162 | 0.166 | latch |
| latch nodes below VSS (V) | 0.3 | 0.027 | 0.044 | 0.019 | 0.035 | 0.037 | latch |
| bank DNL, ideal 1.10 V rail (LSB) | 0.2 | 0.028 | 0.163 | 0.051 | 0.166 | 0.053 | bank_dc |
| bank DNL, eight mismatch samples (LSB) | 0.5 | | 0.222 to 0.434 | | 0.155 to 0.322 | | bank_dc |
| window of level 8 at 1.10 V (V) | at least 0.5 | 0.507 | | | | | bank_dc |
| narrower window of level 8 on the trimmed rail (V) | at least 0.3 | | 0.189 | | 0.230 | | trim |
| bank input capacitance, worst (fF) | 1000 | 1719 | 1914 | 1616 | 1811 | 1925 | bank_dc |
| its variation over VMID +/- 160 mV (fF) | 150 | 591 | 1091 | 259 | 896 | 785 | bank_dc |
| bank current at mid-scale (mA) | 0.8 | 0.646 | | | | | bank_dc |

The rail meets its impedance row at every corner and its ripple row at tt, ss_cold and ff_hot. At sf_cold and fs_cold the 250 MHz sine still moves VQ by 2.4 to 2.7 mV, where only the 100 pF of rail capacitance holds the rail. The quantizers' delays are equalised toward level 8, which met the ENOB row, but the rise-fall skew of the end levels leaves a spread of 25 to 31 ps rms, the near-Nyquist sine still reaches 13 of 16 codes, and words after a code jump are wrong. The input capacitance is over its 1 pF budget, as the trip sigma budget predicts, and level 8's feed-forward inverter is too narrow a window on the trimmed rail at the cold corners. These rows have three recorded attempts each (signoff/pending).

The ramp bench's transitions are not the static ones. At 2 mV/ns the bank's current rises faster than the main loop follows, and the shunt takes the swing with a finite impedance, so VQ and every level move with the input. The supply and trim benches take level 8 from short ramps, where this error is small.

### Step size

Each bench sets its time step from what it must resolve, and the clock edges set their own breakpoints. The figures were compared once against a finer step with `signoff sim` on the schematic while each bench was set up, the ramp, trim and delay benches before the rail shunt was added:

| bench | step in CI | finer step | what was compared |
|---|---|---|---|
| ramp | 200 ps | 20 ps | the code of all 73 samples of the first 150 ns was the same, and T1 to T9 moved by at most 0.35 mV |
| trim (search) | 2 ns | 0.5 ns | the same code (15) at ff_hot, with VQ within 0.03 mV at every sampled edge |
| delay | 5 ps | 2 ps | spread 96.26 against 96.30 ps |
| supply | 1 ns | 200 ps | at tt on commit 802cc55 the 7-to-8 transition at each of the five supply points moved by at most 0.04 mV, and the shift read 0.0059 against 0.0039 LSB |
| ripple | 50 points a sine period | 30 points | the coarser step read 4.100 against 4.098 mV at tt but stopped the solver at sf_cold, so 50 points are kept |
| ripple (third shunt) | 50 points a sine period | 100 points | at tt on commit 7b459ec's rail, 2.3935 against 2.3965 mV and 6.7874 ohm both |
| over-range step | 0.1 ns | 0.05 ns | at tt on commit 7b459ec's rail, 4.827 against 4.784 mV |
| supply step | 0.1 ns | 0.05 ns | at tt on commit 7b459ec's rail, 3.216 against 3.206 mV |
| start-up | as set in the deck | every step limit halved | at tt on commit 7b459ec's rail, peak 1.2895 V both, settled in 2.6889 against 2.6886 us |
| loop | 10 points a decade | 20 points | at tt on commit 7b459ec's rail, 67.010 against 67.031 deg |
| sine (power) | 100 ps | 50 ps | at tt on the equalised bank (commit 24a6ed8), 3.720 against 3.734 bits, 13 codes both, 7.0324 against 7.0328 mW |
| jump | 100 ps | 50 ps | at tt on the equalised bank, the same 22 wrong words on the same samples, logic settled 0.775 against 0.735 ns |
| delay (equalised bank) | 5 ps | 2 ps | at ss_cold, spread 31.33 against 31.35 ps |
| latch | 5 ps | 20 ps | the coarser step read the node peak 0.147 V instead of 0.176 V at tt and the decision 0.450 instead of 0.429 ns at ss_cold, so 5 ps is kept |


### CPU time

The sign-off run of commit 184403c on a clean clone (`.ci/run`, 8 cores, no other simulation on the machine) took about 53 minutes and 393 CPU minutes, more than twice the budget of 165 CPU minutes, and every trim run exceeds the 12-minute limit on a single run. The table gives each bench's runs in that run, from the run folders' file times, except for trim, whose command bench prints its ngspice processes' CPU time. Runs shared the cores, so the wall times are upper bounds of CPU time. An earlier run of commit 9872b98 with the same benches but three stopped runs took 342 CPU minutes, so the figures vary by about 15% with the load on the machine.

| bench | runs | all runs (min) | longest run (min) | budget a run (min) |
|---|---|---|---|---|
| trim | 13 | 215.0 CPU | 19.1 (sf_cold) | 3.25 |
| ramp | 5 | 49.1 | 10.4 (sf_cold) | 2 |
| supply | 5 | 33.5 | 7.0 (fs_cold) | 2 |
| power (sine) | 2 | 26.4 | 13.7 (tt) | 3 |
| clockrate | 5 | 17.8 | 3.9 | 1 |
| supply_step | 5 | 11.1 | 2.4 | 0.5 |
| jump | 5 | 10.4 | 2.2 | 1 |
| ripple | 5 | 10.4 | 2.2 | 0.75 |
| loop | 5 | 7.9 | 2.7 | 0.75 |
| startup | 5 | 7.5 | 1.7 | 0.75 |
| overrange | 5 | 3.9 | 0.9 | 0.5 |
| latch | 5 | 2.6 | 0.6 | 0.1 |
| bank_dc | 21 | 0.7 | less than 0.1 | 0.1 |
| delay | 2 | 0.5 | 0.2 | 0.5 |
| fault rail_decoupling_small (loop at five corners) | 5 | 2.6 wall | | |

The 1 Tohm node shunt in the whole-converter decks removed the threefold slowdown of the cold corners (ramp at ss_cold 24.7 CPU minutes in the run of commit 46d90c8), so every corner now costs about as much as tt. Every 500 MHz clock period of the whole converter still costs about 50 time points, almost all within 100 ps of its two edges, at 30 to 45 ms a point, so the whole-converter benches cannot reach their budgets by step size alone. A trim run simulates about 430 to 550 clock periods (search, short ramps and the full ramp over the widest span at 2 mV a sample). A later machine with 2 cores would take over 3 hours for this run, past CI's limit.

## Using it

signoff is a tool that the project needs: it is the project's sign-off, installed on the design machine, and `signoff help` is its manual. It runs the benches at every corner and mismatch sample, holds each figure to the specification's limits (signoff/quatiq.limits.toml, included unchanged) and to the project's own rows (signoff/quatiq.toml), and prints a verdict on its last line. Only SIGNOFF PASS on that last line is signed off. SIGNOFF OPEN means that every item still failing is listed in signoff/pending with its reason.

Two commands do all the set-up on a fresh machine with the design tools installed (ngspice, Icarus Verilog, the IHP SG13G2 PDK in $PDK_ROOT and signoff). Python packages are installed into build/venv from requirements.txt.

```
make ramp     # whole converter, slow triangle at tt: codes, reversals and transitions
make test     # the measurement code's tests
```

Other targets:

```
make bench BENCH=loop CORNER=ss_cold   # one bench at one corner
make signoff                           # the whole sign-off run, every bench at every corner
make crossings                         # outside CI: shortest benches at the range crossings (doc/crossings.rst)
make mismatch                          # outside CI: 30 mismatch samples of the bank at the cold corners (doc/mismatch.rst)
```

`.ci/run` installs what CI needs, runs `make test`, runs signoff on every configuration in signoff/ and prints signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits; tiq_bank.spice is typed out by tiq_bank.py from its size table |
| benches/ | plain ngspice decks |
| rtl/ | the trim search (SystemVerilog) |
| measure/ | measurements in Python (numpy, scipy), run after the benches |
| tests/ | tests of the measurement code, the encoder's netlist and the retyped decks; tests/cases/ holds their inputs and tests/faults/ the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and datasheet |
