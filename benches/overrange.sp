quatiq rail through over-range input steps, clock stopped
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

* clock held low
vclk clk_s 0 0
rclk clk_s clk 50

* VMID, 0.3 V below the span for 40 ns, VMID, 0.3 V above for 40 ns, VMID;
* 200 ps edges from 50 ohm
vvin vin_s 0 pwl(0 0.49 20n 0.49 20.2n 0.19 60n 0.19 60.2n 0.49 100n 0.49 100.2n 0.79 140n 0.79 140.2n 0.49)
rvin vin_s vin 50

xdut vin clk trim4 trim3 trim2 trim1 trim0 d3 d2 d1 d0 vref ibias vddh vdd 0 quatiq
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f

* the rail answers in nanoseconds, so 0.1 ns steps resolve it
* cold leakage leaves nodes nearly floating and the sparse solver's factor
* time grows tenfold at ss_cold; a 1 Tohm shunt on every node cures it
.option rshunt=1e12
* the operating point is lost at sf_cold without a hint for the rail
.nodeset v(xdut.vq)=1.1

.control
save vin xdut.vq
set wr_singlescale
set wr_vecnames
tran 0.1n 180n 0 0.1n
wrdata overrange.txt v(vin) v(xdut.vq)
.endc
.end
