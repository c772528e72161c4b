quatiq transition 8 read at a 25 MHz and at a 500 MHz clock, code 16
.include ../spice/quatiq.spice

* supplies and references through their source resistance
vvddh vddh_s 0 {vddh}
rvddh vddh_s vddh 0.5
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvref vref_s 0 1.2
rvref vref_s vref 10
iibias vddh ibias 10u
ribias vddh ibias 10meg

* trim code 16 from tester pins
vtrim4 trim4_s 0 {vdd}
rtrim4 trim4_s trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* clock, 50 ps edges; the period is set for each run below
vclk clk_s 0 pulse(0 {vdd} 1n 50p 50p 19.95n 40n)
rclk clk_s clk 50

* ramp of 0.5 mV a sample over the static trip +/- 6 mV, starting after two samples
vvin vin_s 0 dc 0.49 pwl(0 0.484 80n 0.484 1040n 0.496)
rvin vin_s vin 50

xdut vin clk trim4 trim3 trim2 trim1 trim0 d3 d2 d1 d0 vref ibias vddh vdd 0 quatiq
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f

* cold leakage leaves nodes nearly floating and the sparse solver's factor
* time grows tenfold at ss_cold; a 1 Tohm shunt on every node cures it
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames

* static trip of level 8, clock stopped
save v(xdut.t8) v(xdut.xlatch.tap) v(vdd_s)
dc vvin 0.3 0.7 1m
meas dc trip8_static_v when v(xdut.t8)=v(xdut.xlatch.tap) rise=1
let ramp_low = trip8_static_v - 6m
let ramp_high = trip8_static_v + 6m
let clock_high = v(vdd_s)[0]
* kept as variables, since the vectors of the dc plot are out of reach after a tran
set ramp_low = "$&ramp_low"
set ramp_high = "$&ramp_high"
set clock_high = "$&clock_high"
alter vvin dc = $ramp_low

save v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0) v(xdut.vq) v(xdut.xlatch.tap)

* 25 MHz, 24 samples of the ramp; a 1 ns step stopped with a time step too small
alter @vvin[pwl] = [ 0 $ramp_low 80n $ramp_low 1040n $ramp_high ]
tran 0.5n 1100n
meas tran vq_slow_v avg v(xdut.vq) from=80n to=1040n
meas tran tap_slow_v avg v(xdut.xlatch.tap) from=80n to=1040n
wrdata clockrate_slow.txt v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0)

* 500 MHz, the same 24 samples
alter @vclk[pulse] = [ 0 $clock_high 1n 50p 50p 0.95n 2n ]
alter @vvin[pwl] = [ 0 $ramp_low 20n $ramp_low 68n $ramp_high ]
tran 100p 74n
meas tran vq_fast_v avg v(xdut.vq) from=20n to=68n
meas tran tap_fast_v avg v(xdut.xlatch.tap) from=20n to=68n
wrdata clockrate_fast.txt v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0)
.endc
.end
