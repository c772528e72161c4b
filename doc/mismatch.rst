Bank mismatch
=============

`make mismatch` runs the bank_dc bench with 30 fixed-seed mismatch samples at sf_cold and ss_cold, where the code width is smallest, and is not part of CI. The bank runs from an ideal 1.10 V rail. The figures below come from one run of it on the schematic of commit b0ad751. The budget for every level's trip sigma is 0.1 of the corner's own code width.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code width
     - Trip sigma budget
     - DNL over 30 samples
   * - sf_cold
     - 16.47 mV
     - 1.65 mV
     - 0.153 to 0.373 LSB
   * - ss_cold
     - 13.26 mV
     - 1.33 mV
     - 0.169 to 0.434 LSB

Trip sigma of each level in mV (30 samples):

.. list-table::
   :header-rows: 1

   * - Level
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - sf_cold
     - 1.13
     - 1.57
     - 1.48
     - 1.03
     - 1.01
     - 1.19
     - 1.51
     - 0.95
     - 1.21
     - 1.29
     - 1.24
     - 1.38
     - 1.27
     - 1.02
     - 1.04
   * - ss_cold
     - 1.11
     - 1.54
     - 1.46
     - 1.01
     - 0.99
     - 1.16
     - 1.46
     - 0.94
     - 1.21
     - 1.27
     - 1.21
     - 1.38
     - 1.21
     - 1.02
     - 1.05

The budget is missed by levels 2, 3, 7 and 12 at ss_cold, by up to 16 %, and met by every level at sf_cold. Levels 14 and 15 met it once their devices were widened for speed. The worst DNL of the 30 samples stays within the 0.5 LSB of the specification at both corners. Closing the sigma budget needs more gate area on those levels, which the input capacitance row (bank_cin) already misses, so it is left with the bank's next sizing.
