quatiq datasheet
================

quatiq is a 4-bit, 500 MS/s flash ADC hard macro on IHP SG13G2. Its fifteen levels are the trip voltages of threshold-inverter quantizers on a regulated rail VQ, and a 5-bit trim of VQ places the 7-to-8 transition on the mid-scale target VMID = 0.490 V once, in production, at 27 C. The quantizer bank is drawn, and the figures in the README's results table come from simulations with the extracted bank and the other blocks' schematics. The converter does not yet meet every row of its specification (signoff/pending).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDDH, analog supply
     - 2.7 to 3.6 V
   * - VDD, core supply
     - 1.08 to 1.32 V
   * - VREF
     - 1.20 V
   * - IBIAS
     - 10 uA into the macro
   * - junction temperature
     - -40 to 105 C
   * - CLK
     - 500 MHz, core levels; the word of the sample taken on a rising edge appears on D[3:0] after the next rising edge
   * - VIN
     - DC coupled from a 50 ohm source

Transfer
--------

Transition k lies at VMID + (k - 8) LSB at tt after trim, with LSB = 20 mV. The span follows the quantizers' conduction window and therefore process and temperature. Full scale at a corner is the converter's own, 16/14 (T15 - T1), and the receiver's gain loop sets the input to it. The trim bench reads the span T15 - T1 from the static transfer with the trimmed code held (sign-off run of commit a118581, extracted bank):

.. list-table:: Span T15 - T1 after trim, in LSB of 20 mV
   :header-rows: 1

   * - Corner
     - Trim code
     - -40 C
     - 27 C
     - 105 C
   * - tt
     - 16
     - 11.45
     - 13.99
     - 17.38
   * - ss
     - 16
     - 9.26
     - 11.72
     - 15.06
   * - ff
     - 15
     - 13.36
     - 15.94
     - 19.37
   * - sf
     - 12
     - 10.45
     - 12.99
     - 16.39
   * - fs
     - 20
     - 12.47
     - 14.96
     - 18.34

The ss, sf and fs rows are at 2.7 V and 1.08 V, the ff row at 3.6 V and 1.32 V, tt at 3.3 V and 1.2 V. The trim holds level 8 at 27 C; over -40 to 105 C it moves by up to 0.90 LSB (ff, 105 C, same run, extracted bank).

Production trim
---------------

The trim code is found once per part at 27 C by the trim search (rtl/trim_search.sv), which runs on the tester's clock and reads the converter's MSB (D3).

1. Power the part and apply VREF and IBIAS. VQ settles within 3 us of VDDH reaching 2.7 V (start-up bench, 2.43 to 2.85 us at the five corners, sign-off run of commit a118581, extracted bank).
2. Hold VIN at VMID = 0.490 V from a 50 ohm source.
3. Clock the search at 25 MHz, and CLK from the same clock, rising where the search's clock rises. The search's settle counts are in cycles of this clock. The trim bench clocks CLK only for the sample before each of the search's samples and for the samples themselves, and stops it while VQ settles; a CLK that runs throughout the search was not simulated.
4. Release the search's reset and raise start. The search starts on the first falling clock edge that sees start high after one that saw it low, so start may stay high until done. A start held high through reset starts the search on the first falling edge after the release. The search starts at code 16 and decides one bit at a time, MSB first. After each trial step it waits for VQ to settle (501, 444, 371, 289 and 225 clocks for bits 4 to 0) and takes the majority of 7 samples of D3. A bit is kept when D3 reads high, since a higher code raises VQ and the levels. Each count is 1.1 times the longest time, over the five corners, after which VQ stays within 0.1 mV of its final value for every step that the bit's trial makes (settle bench, extracted bank, sign-off run of commit 437f44f).
5. After 1865 clocks (74.6 us) done is asserted. trim[4:0] and done hold until the next rising edge of start. Store trim[4:0] and apply it to TRIM[4:0] in use.

A successive approximation on a fixed target ends on the bracketing code: with the stored code, T8 lies below VMID, and with the next code above it. The error after trim is therefore up to one trim step.

One trim code moves level 8 by 5.76 to 5.84 mV (0.29 LSB) at the five corners (trim bench, static, 27 C, sign-off run of commit a118581, extracted bank), and the 32 codes move VQ by about +/- 160 mV about its untrimmed value. The search ended on codes 12 to 20 at the five corners, within 0.153 LSB of VMID, and on codes 15 and 16 in eight mismatch samples at tt, within 0.292 LSB. The search decides on the clocked converter, whose level 8 switches at least 0.06 mV above the static T8 in one of those samples (the latch's kickback onto its input), so a part whose next code lies that close below VMID ends one code low, as sample 6 did, 0.292 LSB from VMID.
