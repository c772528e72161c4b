quatiq rail settling through the trim search's code steps, clock stopped
.include ../spice/trim_divider.spice
.include ../spice/ota.spice
.include ../spice/pass_stage.spice
.include ../spice/rail_shunt.spice
.include ../spice/tiq_bank.spice

* supplies and references through their source resistance
vvddh vddh_s 0 {vddh}
rvddh vddh_s vddh 0.5
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvref vref_s 0 1.2
rvref vref_s vref 10
iibias vddh ibias 10u
ribias vddh ibias 10meg

* trim codes from tester pins, held 24 us each, 1 ns edges: 0 at power-up,
* a search that drops every bit (16 8 4 2 1), a restart from 1 that keeps
* every bit (16 24 28 30 31), and a restart from 31 to 16 and 24
vtrim4 trim4_s 0 pwl(0 0 24u 0 24.001u {vdd} 48u {vdd} 48.001u 0 144u 0 144.001u {vdd})
vtrim3 trim3_s 0 pwl(0 0 48u 0 48.001u {vdd} 72u {vdd} 72.001u 0 168u 0 168.001u {vdd} 264u {vdd} 264.001u 0 288u 0 288.001u {vdd})
vtrim2 trim2_s 0 pwl(0 0 72u 0 72.001u {vdd} 96u {vdd} 96.001u 0 192u 0 192.001u {vdd} 264u {vdd} 264.001u 0)
vtrim1 trim1_s 0 pwl(0 0 96u 0 96.001u {vdd} 120u {vdd} 120.001u 0 216u 0 216.001u {vdd} 264u {vdd} 264.001u 0)
vtrim0 trim0_s 0 pwl(0 0 120u 0 120.001u {vdd} 144u {vdd} 144.001u 0 240u 0 240.001u {vdd} 264u {vdd} 264.001u 0)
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

* The residue is read to a tenth of a millivolt on a 1.1 V rail, so the
* tolerance is tightened. 1e-3 moved it by up to 0.15 mV, 3e-4 by 0.05 mV
* against 1e-4.
.option reltol=3e-4
* the test board's 1 Tohm node shunt, for the reason given in harness.sp
.option rshunt=1e12

.control
save vq trim4_s trim3_s trim2_s trim1_s trim0_s
set wr_singlescale
set wr_vecnames
* the rail's tail is microseconds long and the pin edges set their own steps
tran 500n 312u 0 500n
wrdata settle.txt v(trim4_s) v(trim3_s) v(trim2_s) v(trim1_s) v(trim0_s) v(vq)
.endc
.end
