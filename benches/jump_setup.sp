quatiq setup of a full-scale input step before the sampling edge, code 16
.include harness.sp
.include code16.sp

vclk clk_s 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)

* Full-scale steps between VMID - 260 mV and VMID + 260 mV (codes 0 and 15 at
* every corner), one up and one down for each setup L of 0.2 to 0.8 ns in 0.1 ns steps, 1.0, 1.3,
* 1.5, 2.5 and 3.5 ns. Each value is held for two clocks, and step k ends L
* ahead of the rising edge at 5 + 4k ns, with 100 ps edges as in the jump bench.
* Setups between 1.5 and 2.5 ns are left out, because they would move the input
* less than 0.5 ns after the edge before, or just ahead of it.
.param vmid=0.49
vvin vin_s 0 pwl(0.0n {vmid-0.26} 4.7n {vmid-0.26} 4.8n {vmid+0.26} 8.7n {vmid+0.26} 8.8n {vmid-0.26} 12.6n {vmid-0.26}
+ 12.7n {vmid+0.26} 16.6n {vmid+0.26} 16.7n {vmid-0.26} 20.5n {vmid-0.26} 20.6n {vmid+0.26} 24.5n {vmid+0.26}
+ 24.6n {vmid-0.26} 28.4n {vmid-0.26} 28.5n {vmid+0.26} 32.4n {vmid+0.26} 32.5n {vmid-0.26} 36.3n {vmid-0.26}
+ 36.4n {vmid+0.26} 40.3n {vmid+0.26} 40.4n {vmid-0.26} 44.2n {vmid-0.26} 44.3n {vmid+0.26} 48.2n {vmid+0.26}
+ 48.3n {vmid-0.26} 52.1n {vmid-0.26} 52.2n {vmid+0.26} 56.1n {vmid+0.26} 56.2n {vmid-0.26} 59.9n {vmid-0.26}
+ 60.0n {vmid+0.26} 63.9n {vmid+0.26} 64.0n {vmid-0.26} 67.6n {vmid-0.26} 67.7n {vmid+0.26} 71.6n {vmid+0.26}
+ 71.7n {vmid-0.26} 75.4n {vmid-0.26} 75.5n {vmid+0.26} 79.4n {vmid+0.26} 79.5n {vmid-0.26} 82.4n {vmid-0.26}
+ 82.5n {vmid+0.26} 86.4n {vmid+0.26} 86.5n {vmid-0.26} 89.4n {vmid-0.26} 89.5n {vmid+0.26} 93.4n {vmid+0.26}
+ 93.5n {vmid-0.26})
rvin vin_s vin 50

* the operating point is lost at sf_cold without a hint for the rail
.nodeset v(xdut.vq)=1.1

.control
save v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0)
tran 100p 101n
set wr_singlescale
set wr_vecnames
wrdata jump_setup.txt v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0)
.endc
.end
