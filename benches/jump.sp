quatiq full-scale code jumps at 500 MS/s, code 16
.include harness.sp
.include code16.sp

vclk clk_s 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)

* two samples at VMID, then for each pair of levels two held samples of each and alternation:
* +/- 260 mV (codes 0 and 15 at every corner), +/- 90 mV (3 and 12), +/- 10 mV (7 and 8).
* The input moves on the falling clock edge, 100 ps edges, settled by the next sampling edge.
.param vmid=0.49
vvin vin_s 0 pwl(0.0n {vmid}
+ 2.0n {vmid} 2.1n {vmid} 4.0n {vmid} 4.1n {vmid-0.26} 6.0n {vmid-0.26} 6.1n {vmid-0.26}
+ 8.0n {vmid-0.26} 8.1n {vmid+0.26} 10.0n {vmid+0.26} 10.1n {vmid+0.26} 12.0n {vmid+0.26} 12.1n {vmid-0.26}
+ 14.0n {vmid-0.26} 14.1n {vmid+0.26} 16.0n {vmid+0.26} 16.1n {vmid-0.26} 18.0n {vmid-0.26} 18.1n {vmid+0.26}
+ 20.0n {vmid+0.26} 20.1n {vmid-0.26} 22.0n {vmid-0.26} 22.1n {vmid+0.26} 24.0n {vmid+0.26} 24.1n {vmid-0.26}
+ 26.0n {vmid-0.26} 26.1n {vmid+0.26} 28.0n {vmid+0.26} 28.1n {vmid-0.26} 30.0n {vmid-0.26} 30.1n {vmid+0.26}
+ 32.0n {vmid+0.26} 32.1n {vmid-0.09} 34.0n {vmid-0.09} 34.1n {vmid-0.09} 36.0n {vmid-0.09} 36.1n {vmid+0.09}
+ 38.0n {vmid+0.09} 38.1n {vmid+0.09} 40.0n {vmid+0.09} 40.1n {vmid-0.09} 42.0n {vmid-0.09} 42.1n {vmid+0.09}
+ 44.0n {vmid+0.09} 44.1n {vmid-0.09} 46.0n {vmid-0.09} 46.1n {vmid+0.09} 48.0n {vmid+0.09} 48.1n {vmid-0.09}
+ 50.0n {vmid-0.09} 50.1n {vmid+0.09} 52.0n {vmid+0.09} 52.1n {vmid-0.09} 54.0n {vmid-0.09} 54.1n {vmid+0.09}
+ 56.0n {vmid+0.09} 56.1n {vmid-0.09} 58.0n {vmid-0.09} 58.1n {vmid+0.09} 60.0n {vmid+0.09} 60.1n {vmid-0.01}
+ 62.0n {vmid-0.01} 62.1n {vmid-0.01} 64.0n {vmid-0.01} 64.1n {vmid+0.01} 66.0n {vmid+0.01} 66.1n {vmid+0.01}
+ 68.0n {vmid+0.01} 68.1n {vmid-0.01} 70.0n {vmid-0.01} 70.1n {vmid+0.01} 72.0n {vmid+0.01} 72.1n {vmid-0.01}
+ 74.0n {vmid-0.01} 74.1n {vmid+0.01} 76.0n {vmid+0.01} 76.1n {vmid-0.01} 78.0n {vmid-0.01} 78.1n {vmid+0.01}
+ 80.0n {vmid+0.01} 80.1n {vmid-0.01} 82.0n {vmid-0.01} 82.1n {vmid+0.01})
rvin vin_s vin 50

* the operating point is lost at sf_cold without a hint for the rail
.nodeset v(xdut.vq)=1.1

.control
save v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0) v(xdut.vq) v(xdut.xenc.w3) v(xdut.xenc.w2) v(xdut.xenc.w1) v(xdut.xenc.w0)
tran 100p 87n
set wr_singlescale
set wr_vecnames
wrdata jump.txt v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0) v(xdut.vq)
wrdata jump_logic.txt v(clk) v(vdd) v(xdut.xenc.w3) v(xdut.xenc.w2) v(xdut.xenc.w1) v(xdut.xenc.w0)
.endc
.end
