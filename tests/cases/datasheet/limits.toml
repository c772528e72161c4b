kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = { vddh = 3.3 }

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vddh = 2.7 }

[[spec]]
name = "dnl"
about = "DNL after trim"
figure = "trim.dnl_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "dnl_mismatch"
about = "DNL after trim, mismatch samples"
figure = "trim.dnl_lsb"
max = 0.5
unit = "LSB"
samples = 3

[[spec]]
name = "phase_margin"
about = "Regulator loop phase margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "model_enob"
about = "Model ENOB near Nyquist"
figure = "model.enob"
min = 3.5
unit = "bit"
