quatiq regulator start-up: supply ramps and late inputs at trim codes 0, 16 and 31, no clock
.include ../spice/trim_divider.spice
.include ../spice/ota.spice
.include ../spice/pass_stage.spice
.include ../spice/rail_shunt.spice
.include ../spice/tiq_bank.spice

* case schedule, set by alterparam before each run; inputs rise over {ramp}
.param ramp=1u tvdd=0 tvref=0 tbias=0 ibias_on=10u
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

* supplies and references through their source resistance
vvddh vddh_s 0 pwl(0 0 {ramp} {vddh})
rvddh vddh_s vddh 0.5
vvdd vdd_s 0 pwl(0 0 {tvdd} 0 {tvdd+ramp} {vdd})
rvdd vdd_s vdd 0.5
* board bypass at the supply pins; without it the solver stalls near 0.9 V
* of a 1 us VDDH ramp
cvddh vddh 0 1n
cvdd vdd 0 1n
vvref vref_s 0 pwl(0 0 {tvref} 0 {tvref+ramp} 1.2)
rvref vref_s vref 10
* the bias source needs about 0.2 V of headroom from VDDH, as a bench
* mirror does; an ideal one would push IBIAS above an unpowered VDDH
vbiason biason 0 pwl(0 0 {tbias} 0 {tbias+ramp} 1)
bibias vddh bias_s i = {ibias_on} * v(biason) * 0.5 * (1 + tanh((v(vddh) - v(bias_s) - 0.2) / 0.05))
vbias bias_s ibias 0
ribias vddh ibias 10meg

* trim code from tester pins that follow the core supply
etrim4 trim4_s 0 vdd 0 {bit4}
etrim3 trim3_s 0 vdd 0 {bit3}
etrim2 trim2_s 0 vdd 0 {bit2}
etrim1 trim1_s 0 vdd 0 {bit1}
etrim0 trim0_s 0 vdd 0 {bit0}
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

vvin vin_s 0 0.49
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

* supply ramps want a tighter tolerance than the clocked benches
.option reltol=1e-4

* At code 16: ramps of 1 us and 100 us with every input rising alongside
* VDDH, then IBIAS, VREF and VDD each 4 us after a 1 us ramp, then IBIAS
* absent. At codes 0 and 31 the 1 us ramp, over 8 us. The 1 us ramps need 10 ns steps
* at most, or the solver stalls where the start-up hold engages. A core
* supply that rises over 1 us while VDDH is still near 0 V stalls it at any
* step, so the inputs follow the ramp.
.control
save vddh vdd vref vbias#branch vq vtap
set wr_singlescale
set wr_vecnames
tran 10n 12u 0 10n
wrdata startup_ramp_1us.txt v(vddh) v(vdd) v(vref) i(vbias) v(vq) v(vtap)
alterparam ramp = 100u
reset
* 100 ns steps stall the solver at sf_cold near 1.8 V of VDDH
tran 100n 110u 0 20n
wrdata startup_ramp_100us.txt v(vddh) v(vdd) v(vref) i(vbias) v(vq) v(vtap)
alterparam ramp = 1u
alterparam tbias = 4u
reset
tran 10n 12u 0 10n
wrdata startup_late_ibias.txt v(vddh) v(vdd) v(vref) i(vbias) v(vq) v(vtap)
alterparam tbias = 0
alterparam tvref = 4u
reset
tran 10n 12u 0 10n
wrdata startup_late_vref.txt v(vddh) v(vdd) v(vref) i(vbias) v(vq) v(vtap)
alterparam tvref = 0
alterparam tvdd = 4u
reset
* VDD arriving late stalls the solver at ss_cold near 0.4 us with 10 ns
* steps, and at ff_hot near 4.45 us with 5 ns steps
tran 4n 12u 0 4n
wrdata startup_late_vdd.txt v(vddh) v(vdd) v(vref) i(vbias) v(vq) v(vtap)
alterparam tvdd = 0
alterparam ibias_on = 0
reset
tran 10n 8u 0 10n
wrdata startup_no_ibias.txt v(vddh) v(vdd) v(vref) i(vbias) v(vq) v(vtap)
alterparam ibias_on = 10u
alterparam bit4 = 0
reset
tran 10n 8u 0 10n
wrdata startup_code0.txt v(vddh) v(vdd) v(vref) i(vbias) v(vq) v(vtap)
alterparam bit4 = 1
alterparam bit3 = 1
alterparam bit2 = 1
alterparam bit1 = 1
alterparam bit0 = 1
reset
* the highest code stalls the solver at tt near 0.53 us with 10 ns steps
tran 4n 8u 0 4n
wrdata startup_code31.txt v(vddh) v(vdd) v(vref) i(vbias) v(vq) v(vtap)
.endc
.end
