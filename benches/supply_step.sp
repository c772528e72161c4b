quatiq rail and output words through VDDH steps of 0.3 V in 10 ns, 500 MHz clock
.include ../spice/quatiq.spice

* step from the corner's VDDH towards the middle of 2.7 to 3.6 V
.param dvddh = 'vddh < 3.15 ? 0.3 : -0.3'

* supplies and references through their source resistance
vvddh vddh_s 0 pwl(0 {vddh} 20n {vddh} 30n {vddh + dvddh} 70n {vddh + dvddh} 80n {vddh})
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

* 500 MHz clock at core levels from 50 ohm
vclk clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
rclk clk_s clk 50

* VIN held half an LSB above VMID
vvin vin_s 0 0.5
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
save vddh xdut.vq d3 d2 d1 d0
set wr_singlescale
set wr_vecnames
tran 0.1n 120n 0 0.1n
wrdata supply_step.txt v(vddh) v(xdut.vq) v(d3) v(d2) v(d1) v(d0)
.endc
.end
