quantizer bank per-level delay for a full-scale ramp at the near-Nyquist slope, latches as load
.include ../spice/tiq_bank.spice
.include ../spice/latch_bank.spice

vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvq vq 0 1.10

* clock held low, so every latch input sits in its precharge state as before a sampling edge
vclk clk_s 0 0
rclk clk_s clk 50

* VMID - 260 mV to VMID + 260 mV and back at 0.222 V/ns, the slope of a -1 dBFS sine at 248 MHz
vsrc src 0 dc 0.49 pwl(0 0.23 0.5n 0.23 2.842n 0.75 4.342n 0.75 6.684n 0.23 8.184n 0.23)
rsrc src vin 50
xbank vin t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vq 0 tiq_bank
xdut t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 clk
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 clkb vq vdd 0 latch_bank

* quantizer to latch wiring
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
cclkb clkb 0 40f

.control
set wr_singlescale
set wr_vecnames
save src v(xdut.tap) t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15

* static trips against the latch tap
dc vsrc 0.25 0.73 1m
wrdata delay_dc.txt v(xdut.tap) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

* a 5 ps step limit reads the same delays as 2 ps, within 0.1 ps
tran 5p 8.184n 0 5p
wrdata delay.txt v(src) v(xdut.tap) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.endc
.end
