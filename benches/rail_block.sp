* quatiq rail block: regulator, shunt, trim divider, bank and the latch bank's VQ/2
* divider, instance for instance as in spice/quatiq.spice with its wire loads.
* The latch slices and the encoder are left out, as in benches/settle.sp.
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
