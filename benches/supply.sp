quatiq 7-to-8 transition at the supply extremes, code 16
.include ../spice/quatiq.spice

vvddh vddh_s 0 {vddh}
rvddh vddh_s vddh 0.5
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvref vref_s 0 1.2
rvref vref_s vref 10
iibias vddh ibias 10u
ribias vddh ibias 10meg

vtrim4 trim4_s 0 {vdd}
rtrim4 trim4_s trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

vclk clk_s 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclk clk_s clk 50

* input: an offset set near level 8, plus a short ramp of +/- 10 mV at 1 mV a sample
voffset vin_a 0 0.49
vramp vin_s vin_a pwl(0 -0.01 10n -0.01 50n 0.01)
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
save v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0) v(xdut.t8) v(xdut.vq)
set wr_singlescale
set wr_vecnames

* both ends of each range, then 3.3 V and 1.2 V
set high = ( 2.7 2.7 3.6 3.6 3.3 )
set core = ( 1.08 1.32 1.08 1.32 1.2 )
foreach point 1 2 3 4 5
  alter vvddh dc = $high[$point]
  alter vvdd dc = $core[$point]
  alter vtrim4 dc = $core[$point]
  alter vclk pulse = [ 0 $core[$point] 1n 50p 50p 0.95n 2n ]

* static trip of level 8 with the clock stopped, to centre the ramp
  alter voffset dc = 0.49
  alter vramp pwl = [ 0 0 1n 0 ]
  dc voffset 0.35 0.65 2m
  meas dc static find v(vin) when v(xdut.t8)=v(xdut.vq)/2 cross=1
  alter voffset dc = $&static
  alter vramp pwl = [ 0 -0.01 10n -0.01 50n 0.01 ]

  tran 1n 52n
  wrdata supply{$point}.txt v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0)
end
.endc
.end
