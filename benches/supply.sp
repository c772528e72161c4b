quatiq 7-to-8 transition at the supply extremes, code 16
.include harness.sp
.include code16.sp

vclk clk_s 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)

* input: an offset set at the static trip of level 8, plus a short ramp at 1 mV a sample
voffset vin_a 0 0.49
vramp vin_s vin_a pwl(0 -0.003 4n -0.003 20n 0.005)
rvin vin_s vin 50

.control
set wr_singlescale
set wr_vecnames

* Static trip of level 8 with the clock stopped, at the corner's supplies, to
* centre the ramps. It moves by less than 0.01 mV over the supply points.
save v(vin) v(xdut.t8) v(xdut.vq)
alter vramp pwl = [ 0 0 1n 0 ]
dc voffset 0.38 0.6 2m
meas dc static find v(vin) when v(xdut.t8)=v(xdut.vq)/2 cross=1
alter voffset dc = $&static

* The sampled trip lies 1 to 2 mV above the static one, so the ramp runs
* from 3 mV below it to 5 mV above, after two held samples.
alter vramp pwl = [ 0 -0.003 4n -0.003 20n 0.005 ]
save v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0)

* both ends of each range, then 3.3 V and 1.2 V
set high = ( 2.7 2.7 3.6 3.6 3.3 )
set core = ( 1.08 1.32 1.08 1.32 1.2 )
foreach point 1 2 3 4 5
  alter vvddh dc = $high[$point]
  alter vvdd dc = $core[$point]
  alter vtrim4 dc = $core[$point]
  alter vclk pulse = [ 0 $core[$point] 1n 50p 50p 0.95n 2n ]
  tran 1n 23n
  wrdata supply{$point}.txt v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0)
end
.endc
.end
