quatiq rail through over-range input steps, clock stopped
.include harness.sp
.include code16.sp

* clock held low
vclk clk_s 0 0

* VMID, 0.3 V below the span for 40 ns, VMID, 0.3 V above for 40 ns, VMID;
* 200 ps edges from 50 ohm
vvin vin_s 0 pwl(0 0.49 20n 0.49 20.2n 0.19 60n 0.19 60.2n 0.49 100n 0.49 100.2n 0.79 140n 0.79 140.2n 0.49)
rvin vin_s vin 50

* the operating point is lost at sf_cold without a hint for the rail
.nodeset v(xdut.vq)=1.1

* The rail's peaks come within 5 ns of each input edge. A 0.5 ns step limit
* lets the holds go by in few points, and the edges set their own breakpoints.

.control
save vin xdut.vq
set wr_singlescale
set wr_vecnames
tran 0.1n 180n 0 0.5n
wrdata overrange.txt v(vin) v(xdut.vq)
.endc
.end
