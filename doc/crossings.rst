Range crossings
===============

The sign-off corners put slow transistors with cold and low supplies and fast ones with hot and high supplies, and move the passives with the transistors. `make crossings` runs each block's shortest bench once at the crossings that the ranges also allow, with the configuration benches/crossings.toml. It is not part of CI. The figures below come from one run of it on the schematic of commit 46d90c8. Every row was met, so nothing was mended or added. The equalised bank and the third rail shunt came later and have not been run through the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature
     - VDD, VDDH
     - Resistors, capacitors
   * - ss_cold_typical_passives
     - ss, -40 C
     - 1.08 V, 2.7 V
     - typical
   * - ff_hot_low_supplies
     - ff, 105 C
     - 1.08 V, 2.7 V
     - bcs
   * - ff_hot_wcs_passives
     - ff, 105 C
     - 1.32 V, 3.6 V
     - wcs
   * - ss_cold_bcs_passives
     - ss, -40 C
     - 1.08 V, 2.7 V
     - bcs

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_cold_typical_passives
     - ff_hot_low_supplies
     - ff_hot_wcs_passives
     - ss_cold_bcs_passives
   * - bank DNL on an ideal 1.10 V rail, LSB (bank_dc)
     - 0.2
     - 0.153
     - 0.050
     - 0.050
     - 0.153
   * - latch decision, ns (latch)
     - 0.5
     - 0.428
     - 0.208
     - 0.143
     - 0.428
   * - latch nodes above VDD, V (latch)
     - 0.3
     - 0.161
     - 0.170
     - 0.173
     - 0.161
   * - worst phase margin, main and local loop, deg (loop)
     - 45
     - 74.0
     - 74.9
     - 78.8
     - 74.7
   * - local loop unity gain, MHz (loop)
     -
     - 113
     - 97
     - 84
     - 118
   * - start-up settling, us (startup)
     - 10
     - 2.18
     - 2.19
     - 2.69
     - 1.97
   * - start-up peak of VQ, V (startup)
     - 1.5
     - 1.284
     - 1.292
     - 1.283
     - 1.287

The bank runs from an ideal rail in bank_dc and has no passives, so its figures follow the process and temperature alone. The trim divider and the encoder have no bench of their own here. The divider is exercised by the start-up bench at codes 0, 16 and 31, and the encoder by its gate-level test, on which no corner bears.
