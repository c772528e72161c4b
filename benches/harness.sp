* quatiq test board: supplies, references, pin resistors and output loads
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

* tester pins: decks drive clk_s and trim4_s to trim0_s
rclk clk_s clk 50
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

xdut vin clk trim4 trim3 trim2 trim1 trim0 d3 d2 d1 d0 vref ibias vddh vdd 0 quatiq
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f

* Cold leakage leaves nodes nearly floating, and the sparse solver's factor
* time then grows tenfold at ss_cold. A 1 Tohm shunt on every node cures it.
.option rshunt=1e12
