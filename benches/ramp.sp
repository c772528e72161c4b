quatiq rising ramp at 500 MS/s over the corner's own span, code 16
.include harness.sp
.include code16.sp

* 500 MHz clock, 50 ps edges
vclk clk_s 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)

* held for four samples, then rising; the ends and slope are set from the static span below
vvin vin_s 0 dc 0.49 pwl(0 0.24 8n 0.24 288n 0.74)
rvin vin_s vin 50

.control
set wr_singlescale
set wr_vecnames

* Static transitions, clock stopped, where each feed-forward output crosses
* the latch tap. The 4 mV sweep places them to within 1 mV, which is enough
* for the ends and the slope of the ramp.
save v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15) v(xdut.xlatch.tap)
dc vvin 0.2 0.8 4m
meas dc static_t1_v when v(xdut.t1)=v(xdut.xlatch.tap) rise=1
meas dc static_t2_v when v(xdut.t2)=v(xdut.xlatch.tap) rise=1
meas dc static_t3_v when v(xdut.t3)=v(xdut.xlatch.tap) rise=1
meas dc static_t4_v when v(xdut.t4)=v(xdut.xlatch.tap) rise=1
meas dc static_t5_v when v(xdut.t5)=v(xdut.xlatch.tap) rise=1
meas dc static_t6_v when v(xdut.t6)=v(xdut.xlatch.tap) rise=1
meas dc static_t7_v when v(xdut.t7)=v(xdut.xlatch.tap) rise=1
meas dc static_t8_v when v(xdut.t8)=v(xdut.xlatch.tap) rise=1
meas dc static_t9_v when v(xdut.t9)=v(xdut.xlatch.tap) rise=1
meas dc static_t10_v when v(xdut.t10)=v(xdut.xlatch.tap) rise=1
meas dc static_t11_v when v(xdut.t11)=v(xdut.xlatch.tap) rise=1
meas dc static_t12_v when v(xdut.t12)=v(xdut.xlatch.tap) rise=1
meas dc static_t13_v when v(xdut.t13)=v(xdut.xlatch.tap) rise=1
meas dc static_t14_v when v(xdut.t14)=v(xdut.xlatch.tap) rise=1
meas dc static_t15_v when v(xdut.t15)=v(xdut.xlatch.tap) rise=1
compose upper values $&static_t2_v $&static_t3_v $&static_t4_v $&static_t5_v $&static_t6_v $&static_t7_v $&static_t8_v $&static_t9_v $&static_t10_v $&static_t11_v $&static_t12_v $&static_t13_v $&static_t14_v $&static_t15_v
compose lower values $&static_t1_v $&static_t2_v $&static_t3_v $&static_t4_v $&static_t5_v $&static_t6_v $&static_t7_v $&static_t8_v $&static_t9_v $&static_t10_v $&static_t11_v $&static_t12_v $&static_t13_v $&static_t14_v
let narrowest_width_v = vecmin(upper - lower)
echo "narrowest_width_v = $&narrowest_width_v"

* Three samples in the narrowest code. The sampled transitions lag the
* static ones by about one sample step on the rising ramp, and the measure
* wants 1 LSB of ramp beyond them, so the ends lie 25 mV and one step below
* T1 and 25 mV and two steps above T15.
let ramp_step = narrowest_width_v / 3
let ramp_low = static_t1_v - 25m - ramp_step
let ramp_high = static_t15_v + 25m + 2 * ramp_step
let ramp_samples = ceil((ramp_high - ramp_low) / ramp_step)
let ramp_end = 8n + 2n * ramp_samples
let ramp_stop = ramp_end + 3n
echo "ramp_samples = $&ramp_samples"
* kept as variables, since the vectors of the dc plot are out of reach after a tran
set ramp_low = "$&ramp_low"
set ramp_high = "$&ramp_high"
set ramp_end = "$&ramp_end"
set ramp_stop = "$&ramp_stop"
alter vvin dc = $ramp_low
alter @vvin[pwl] = [ 0 $ramp_low 8n $ramp_low $ramp_end $ramp_high ]

save v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0) v(xdut.vq)
tran 200p $ramp_stop
meas tran vq_mean_v avg v(xdut.vq) from=8n to=$ramp_end
wrdata ramp.txt v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0) v(xdut.vq)
.endc
.end
