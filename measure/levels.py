"""Signal plan of the converter, in volts."""

# one code width at tt, the unit of every absolute figure
LSB = 0.020

# mid-scale target of the 7-to-8 transition
VMID = 0.490
