quatiq slow triangle ramp at 500 MS/s, code 16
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

* 500 MHz clock, 50 ps edges
vclk clk_s 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclk clk_s clk 50

* triangle from 0.26 to 0.78 V at 4 mV a sample, from 50 ohm; it reaches
* 2 LSB beyond the widest span measured (T1 0.304 V and T15 0.738 V at ff_hot)
vvin vin_s 0 pwl(0 0.26 20n 0.26 280n 0.78 540n 0.26 546n 0.26)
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
save v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0) v(xdut.vq)
tran 200p 546n
meas tran vq_mean_v avg v(xdut.vq) from=20n to=540n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0) v(xdut.vq)
.endc
.end
