Bank mismatch
=============

`make mismatch` runs the bank_dc bench with 30 fixed-seed mismatch samples at sf_cold and ss_cold, where the code width is smallest, and is not part of CI. The bank runs from an ideal 1.10 V rail. The figures below come from one run of it on the schematic of commit 46d90c8. The budget for every level's trip sigma is 0.1 of the corner's own code width.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code width
     - Trip sigma budget
     - DNL over 30 samples
   * - sf_cold
     - 16.46 mV
     - 1.65 mV
     - 0.168 to 0.350 LSB
   * - ss_cold
     - 13.29 mV
     - 1.33 mV
     - 0.162 to 0.403 LSB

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
     - 1.15
     - 1.58
     - 1.49
     - 1.04
     - 1.05
     - 1.22
     - 1.51
     - 0.94
     - 1.22
     - 1.28
     - 1.25
     - 1.38
     - 1.33
     - 1.34
     - 1.76
   * - ss_cold
     - 1.13
     - 1.54
     - 1.45
     - 1.01
     - 1.02
     - 1.17
     - 1.45
     - 0.93
     - 1.22
     - 1.28
     - 1.21
     - 1.38
     - 1.26
     - 1.27
     - 1.79

The budget is missed by level 15 at sf_cold and by levels 2, 3, 7, 12 and 15 at ss_cold, by up to 35 %. The worst DNL of the 30 samples stays within the 0.5 LSB of the specification at both corners. Closing the sigma budget needs more gate area on those levels, which the input capacitance row (bank_cin) already misses, so it is left with the bank's next sizing.
