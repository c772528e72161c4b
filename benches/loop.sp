quatiq regulator loop gains by Tian's method, main and local loop, clock stopped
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

vvin vin_s 0 0.49
rvin vin_s vin 50

xdut vin clk trim4 trim3 trim2 trim1 trim0 d3 d2 d1 d0 vref ibias vddh vdd 0 quatiq
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f

* cold leakage leaves nodes nearly floating and the sparse solver's factor
* time grows tenfold at ss_cold; a 1 Tohm shunt on every node cures it
.option rshunt=1e12

* VIN at T1 - 180 mV, VMID and T15 + 180 mV. The main loop is opened in the
* vfb net, the local loop in the shunt's sense line, each by a voltage and a
* current injection.
.control
save xdut.vfb_ota v.xdut.vprobe#branch xdut.sense v.xdut.vlocal#branch
set wr_singlescale
set wr_vecnames
foreach level 0.17 0.49 0.81
  alter vvin dc = $level
  alter @v.xdut.vprobe[acmag] = 1
  ac dec 10 10 1g
  wrdata loop_voltage_{$level}.txt v(xdut.vfb_ota) i(v.xdut.vprobe)
  alter @v.xdut.vprobe[acmag] = 0
  alter @i.xdut.iprobe[acmag] = 1
  ac dec 10 10 1g
  wrdata loop_current_{$level}.txt v(xdut.vfb_ota) i(v.xdut.vprobe)
  alter @i.xdut.iprobe[acmag] = 0
  alter @v.xdut.vlocal[acmag] = 1
  ac dec 10 1k 10g
  wrdata local_voltage_{$level}.txt v(xdut.sense) i(v.xdut.vlocal)
  alter @v.xdut.vlocal[acmag] = 0
  alter @i.xdut.ilocal[acmag] = 1
  ac dec 10 1k 10g
  wrdata local_current_{$level}.txt v(xdut.sense) i(v.xdut.vlocal)
  alter @i.xdut.ilocal[acmag] = 0
end
.endc
.end
