quatiq rail impedance and ripple for full-scale sines, clock stopped
.include ../spice/trim_divider.spice
.include ../spice/ota.spice
.include ../spice/pass_stage.spice
.include ../spice/rail_shunt.spice
.include ../spice/tiq_bank.spice

.param fsig=1e6 amplitude=0.16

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

* full-scale sine about VMID from 50 ohm
vvin vin_s 0 dc 0.49 sin(0.49 {amplitude} {fsig})
rvin vin_s vin 50

* Regulator, shunt, trim divider, bank and the latch bank's VQ/2 divider,
* instance for instance as in spice/quatiq.spice, with its wire loads. The
* latch slices and the encoder are left out: with the clock stopped they
* only cost solver time, and tests/test_decks.py names them.
xtrim vref trim4 trim3 trim2 trim1 trim0 vtap vddh vdd 0 trim_divider
xota vfb vtap gate ibias vddh 0 ota
xpass gate vq vfb vddh 0 pass_stage
xshunt vq vq ibias vddh 0 rail_shunt
xbank vin t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vq 0 tiq_bank
xrt1 vq top1 0 rppd w=2u l=50u m=1 b=0
xrt2 top1 tap 0 rppd w=2u l=50u m=1 b=0
xrb1 tap bot1 0 rppd w=2u l=50u m=1 b=0
xrb2 bot1 0 0 rppd w=2u l=50u m=1 b=0
xct1 tap 0 cap_cmim w=30u l=30u m=1
xct2 tap 0 cap_cmim w=30u l=30u m=1
xct3 tap 0 cap_cmim w=30u l=30u m=1
xct4 tap 0 cap_cmim w=30u l=30u m=1
cw_vtap vtap 0 10f
cw_vfb vfb 0 10f
cw_gate gate 0 15f
cw_vq vq 0 100f
cw_t15 t15 0 6f
cw_t14 t14 0 6f
cw_t13 t13 0 6f
cw_t12 t12 0 6f
cw_t11 t11 0 6f
cw_t10 t10 0 6f
cw_t9 t9 0 6f
cw_t8 t8 0 6f
cw_t7 t7 0 6f
cw_t6 t6 0 6f
cw_t5 t5 0 6f
cw_t4 t4 0 6f
cw_t3 t3 0 6f
cw_t2 t2 0 6f
cw_t1 t1 0 6f

* test current into the rail for its impedance
iz 0 vq dc 0 ac 0

* At sf_cold with VIN below the span the operating point otherwise fails and
* becomes a transient one, which leaves the shunt's held references tens of
* millivolts off, so the rail read 36 ohm instead of 11.5. A 1 Tohm shunt on
* every node lets it converge.
.option rshunt=1e12

* Rail impedance at the least and the largest bank current, then VQ with VIN
* held at VMID as the reference, then each sine after 0.5 us for the rail to
* take up its mean load, two periods at 50 points a period. At 30 points a
* period the solver stopped with a time step too small at sf_cold.
.control
save vin vq
set wr_singlescale
set wr_vecnames
alter @iz[acmag] = 1
foreach level 0.17 0.49 0.81
  alter vvin dc = $level
  ac dec 20 1e5 5e8
  wrdata impedance_{$level}.txt v(vq)
end
alter @iz[acmag] = 0
alter vvin dc = 0.49
alterparam amplitude = 0
reset
tran 10n 2u 0 10n
wrdata ripple_hold.txt v(vin) v(vq)
alterparam amplitude = 0.16
foreach frequency 1e5 5e5 1e6 2.5e6 1e7 5e7 2.5e8
  alterparam fsig = $frequency
  reset
  let period = 1 / $frequency
  let step = period / 50
  let stop = 0.5e-6 + 2 * period
  tran $&step $&stop 0 $&step
  wrdata ripple_{$frequency}.txt v(vin) v(vq)
end
.endc
.end
