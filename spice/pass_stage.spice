* regulator pass device, compensation and divider

.subckt pass_stage GATE VQ VFB VDDH VSS

xmp VQ GATE VDDH VDDH sg13_hv_pmos w=400u l=0.5u ng=20 m=1 $ 1.3 mA at 1 V, gm for the second pole

* Compensation returned to VDDH, so the pass gate follows a supply step and
* the pass current holds. The shunt keeps the rail pole near 100 MHz at any
* bank current, which the Miller connection to VQ did before.
xcc GATE comp cap_cmim w=36.5u l=36.5u m=1 $ 2 pF, unity gain near 0.3 MHz with the shunt holding VQ
xrz comp VDDH VSS rppd w=2u l=30u m=1 b=0 $ 4 kohm, zero near 20 MHz

* feedback divider, VFB = VQ/2
xrt1 VQ top1 VSS rppd w=2u l=50u m=1 b=0 $ equal units for the ratio
xrt2 top1 top2 VSS rppd w=2u l=50u m=1 b=0 $ equal units for the ratio
xrt3 top2 top3 VSS rppd w=2u l=50u m=1 b=0 $ equal units for the ratio
xrt4 top3 VFB VSS rppd w=2u l=50u m=1 b=0 $ equal units for the ratio
xrb1 VFB bot1 VSS rppd w=2u l=50u m=1 b=0 $ equal units for the ratio
xrb2 bot1 bot2 VSS rppd w=2u l=50u m=1 b=0 $ equal units for the ratio
xrb3 bot2 bot3 VSS rppd w=2u l=50u m=1 b=0 $ equal units for the ratio
xrb4 bot3 VSS VSS rppd w=2u l=50u m=1 b=0 $ equal units for the ratio

* rail decoupling, 70 pF of it through a damping resistor
xrd VQ damp VSS rppd w=28u l=0.5u m=1 b=0 $ about 7 ohm, damps the shunt loop near 200 MHz
xcq1 VQ VSS cap_cmim w=81.6u l=81.6u m=1 $ one of ten, 100 pF in all
xcq2 VQ VSS cap_cmim w=81.6u l=81.6u m=1 $ one of ten, 100 pF in all
xcq3 VQ VSS cap_cmim w=81.6u l=81.6u m=1 $ one of ten, 100 pF in all
xcq4 damp VSS cap_cmim w=81.6u l=81.6u m=1 $ one of ten, 100 pF in all
xcq5 damp VSS cap_cmim w=81.6u l=81.6u m=1 $ one of ten, 100 pF in all
xcq6 damp VSS cap_cmim w=81.6u l=81.6u m=1 $ one of ten, 100 pF in all
xcq7 damp VSS cap_cmim w=81.6u l=81.6u m=1 $ one of ten, 100 pF in all
xcq8 damp VSS cap_cmim w=81.6u l=81.6u m=1 $ one of ten, 100 pF in all
xcq9 damp VSS cap_cmim w=81.6u l=81.6u m=1 $ one of ten, 100 pF in all
xcq10 damp VSS cap_cmim w=81.6u l=81.6u m=1 $ one of ten, 100 pF in all

.ends pass_stage
