latch bank decision time, node peaks and kickback on the lowest and highest trimmed rail
.include ../spice/tiq_bank.spice
.include ../spice/latch_bank.spice

vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5

* rail at the lowest trim (0.94 V, tap near 0.47 V), then at the highest (1.27 V)
.param vqset=0.94
vvq vq_s 0 {vqset}
rvq vq_s vq 1

vclk clk_s 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclk clk_s clk 50

* T15 at 0 V, then VQ, then 0 V, and T14 the other way round; edges while CLK is low
vt15 t15_s 0 pwl(0 0 2.2n 0 2.3n {vqset} 4.2n {vqset} 4.3n 0)
vt14 t14_s 0 pwl(0 {vqset} 2.2n {vqset} 2.3n 0 4.2n 0 4.3n {vqset})
rt15 t15_s t15 5k
rt14 t14_s t14 5k

* the bank drives T1 to T13, with the input 2 mV above the static trip of level 8, so that
* its feed-forward output sits just above the tap and latch 8 still decides
vvin vin_s 0 0.49
rvin vin_s vin 50
xbank vin open15 open14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vq 0 tiq_bank
copen15 open15 0 6f
copen14 open14 0 6f

xdut t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 clk
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 clkb vq vdd 0 latch_bank

* wire loads, and the encoder's inputs on Q15 and Q14
cw15 t15 0 6f
cw14 t14 0 6f
cw13 t13 0 6f
cw12 t12 0 6f
cw11 t11 0 6f
cw10 t10 0 6f
cw9 t9 0 6f
cw8 t8 0 6f
cw7 t7 0 6f
cw6 t6 0 6f
cw5 t5 0 6f
cw4 t4 0 6f
cw3 t3 0 6f
cw2 t2 0 6f
cw1 t1 0 6f
cq15 q15 0 12f
cq14 q14 0 12f
cclkb clkb 0 40f

.control
set wr_singlescale
set wr_vecnames

* lowest rail: decision time, peaks, kick
dc vvin 0.25 0.75 2m
meas dc trip8_low_v when v(t8)=v(xdut.tap) rise=1
let vin_low = trip8_low_v + 2m
alter vvin dc = $&vin_low
save v(clk) v(vdd) v(q15) v(q14) v(t8) v(xdut.tap) v(xdut.xl1.dip) v(xdut.xl1.din) v(xdut.xl2.dip) v(xdut.xl2.din) v(xdut.xl3.dip) v(xdut.xl3.din) v(xdut.xl4.dip) v(xdut.xl4.din) v(xdut.xl5.dip) v(xdut.xl5.din) v(xdut.xl6.dip) v(xdut.xl6.din) v(xdut.xl7.dip) v(xdut.xl7.din) v(xdut.xl8.dip) v(xdut.xl8.din) v(xdut.xl9.dip) v(xdut.xl9.din) v(xdut.xl10.dip) v(xdut.xl10.din) v(xdut.xl11.dip) v(xdut.xl11.din) v(xdut.xl12.dip) v(xdut.xl12.din) v(xdut.xl13.dip) v(xdut.xl13.din) v(xdut.xl14.dip) v(xdut.xl14.din) v(xdut.xl15.dip) v(xdut.xl15.din)
tran 5p 6.9n
meas tran tap_min_v min v(xdut.tap) from=2.9n to=6.9n
wrdata latch.txt v(clk) v(vdd) v(q15) v(q14)
wrdata latch_nodes_low.txt v(clk) v(vdd) v(t8) v(xdut.xl1.dip) v(xdut.xl1.din) v(xdut.xl2.dip) v(xdut.xl2.din) v(xdut.xl3.dip) v(xdut.xl3.din) v(xdut.xl4.dip) v(xdut.xl4.din) v(xdut.xl5.dip) v(xdut.xl5.din) v(xdut.xl6.dip) v(xdut.xl6.din) v(xdut.xl7.dip) v(xdut.xl7.din) v(xdut.xl8.dip) v(xdut.xl8.din) v(xdut.xl9.dip) v(xdut.xl9.din) v(xdut.xl10.dip) v(xdut.xl10.din) v(xdut.xl11.dip) v(xdut.xl11.din) v(xdut.xl12.dip) v(xdut.xl12.din) v(xdut.xl13.dip) v(xdut.xl13.din) v(xdut.xl14.dip) v(xdut.xl14.din) v(xdut.xl15.dip) v(xdut.xl15.din)

* highest rail: decision time, peaks, kick
alterparam vqset=1.27
reset
dc vvin 0.25 0.75 2m
meas dc trip8_high_v when v(t8)=v(xdut.tap) rise=1
let vin_high = trip8_high_v + 2m
alter vvin dc = $&vin_high
tran 5p 6.9n
wrdata latch_high.txt v(clk) v(vdd) v(q15) v(q14)
wrdata latch_nodes_high.txt v(clk) v(vdd) v(t8) v(xdut.xl1.dip) v(xdut.xl1.din) v(xdut.xl2.dip) v(xdut.xl2.din) v(xdut.xl3.dip) v(xdut.xl3.din) v(xdut.xl4.dip) v(xdut.xl4.din) v(xdut.xl5.dip) v(xdut.xl5.din) v(xdut.xl6.dip) v(xdut.xl6.din) v(xdut.xl7.dip) v(xdut.xl7.din) v(xdut.xl8.dip) v(xdut.xl8.din) v(xdut.xl9.dip) v(xdut.xl9.din) v(xdut.xl10.dip) v(xdut.xl10.din) v(xdut.xl11.dip) v(xdut.xl11.din) v(xdut.xl12.dip) v(xdut.xl12.din) v(xdut.xl13.dip) v(xdut.xl13.din) v(xdut.xl14.dip) v(xdut.xl14.din) v(xdut.xl15.dip) v(xdut.xl15.din)
.endc
.end
