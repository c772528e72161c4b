quatiq transition 8 read at a 25 MHz and at a 500 MHz clock, code 16
.include harness.sp
.include code16.sp

* clock, 50 ps edges; the period is set for each run below
vclk clk_s 0 pulse(0 {vdd} 1n 50p 50p 19.95n 40n)

* ramps of 0.5 mV a sample about the static trip, set below
vvin vin_s 0 dc 0.49 pwl(0 0.488 80n 0.488 440n 0.4925)
rvin vin_s vin 50

.control
set wr_singlescale
set wr_vecnames

* static trip of level 8, clock stopped
save v(xdut.t8) v(xdut.xlatch.tap) v(vdd_s)
dc vvin 0.38 0.6 2m
meas dc trip8_static_v when v(xdut.t8)=v(xdut.xlatch.tap) rise=1
* The 25 MHz trip lies within 0.5 mV of the static one and the 500 MHz trip
* up to 2 mV above it, so the slow ramp spans -2 to +2.5 mV in 9 samples
* and the fast one -2 to +4 mV in 12.
let ramp_low = trip8_static_v - 2m
let slow_high = trip8_static_v + 2.5m
let fast_high = trip8_static_v + 4m
let clock_high = v(vdd_s)[0]
* kept as variables, since the vectors of the dc plot are out of reach after a tran
set ramp_low = "$&ramp_low"
set slow_high = "$&slow_high"
set fast_high = "$&fast_high"
set clock_high = "$&clock_high"
alter vvin dc = $ramp_low

save v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0) v(xdut.vq) v(xdut.xlatch.tap)

* 25 MHz, 9 samples after two held ones; a 1 ns step stopped with a time step too small
alter @vvin[pwl] = [ 0 $ramp_low 80n $ramp_low 440n $slow_high ]
tran 0.5n 465n
meas tran vq_slow_v avg v(xdut.vq) from=80n to=440n
meas tran tap_slow_v avg v(xdut.xlatch.tap) from=80n to=440n
wrdata clockrate_slow.txt v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0)

* 500 MHz, 12 samples after ten held ones, which let the latch tap settle
alter @vclk[pulse] = [ 0 $clock_high 1n 50p 50p 0.95n 2n ]
alter @vvin[pwl] = [ 0 $ramp_low 20n $ramp_low 44n $fast_high ]
tran 100p 47n
meas tran vq_fast_v avg v(xdut.vq) from=20n to=44n
meas tran tap_fast_v avg v(xdut.xlatch.tap) from=20n to=44n
wrdata clockrate_fast.txt v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0)
.endc
.end
