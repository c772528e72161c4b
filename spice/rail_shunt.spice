* fast shunt path on the quantizer rail

.subckt rail_shunt VQ SENSE IBIAS VDDH VSS

* copies of the bench current
xnb1 vrc IBIAS VSS VSS sg13_hv_nmos w=5u l=2u ng=1 m=1 $ ota unit, 10 uA for the sense reference
xnb2 vph IBIAS VSS VSS sg13_hv_nmos w=5u l=2u ng=1 m=1 $ ota unit, feeds the pmos diode
xpd vph vph VDDH VDDH sg13_hv_pmos w=20u l=2u ng=1 m=1 $ ota pmos unit, 10 uA
xps1 vgb vph VDDH VDDH sg13_hv_pmos w=20u l=2u ng=1 m=1 $ 10 uA into the shunt replica
xps2 vcd vph VDDH VDDH sg13_hv_pmos w=20u l=2u ng=1 m=1 $ 10 uA into the sink diode

* sense and cascode references, held above 40 kHz
xmr yr vr SENSE SENSE sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1 $ 1/50 of xma
xmr2 vr vrc yr SENSE sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ 1/50 of xma2, gives xmr the drain voltage of xma
xrc vr vrc VSS rppd w=0.5u l=78u m=1 b=0 $ 40 kohm, cascode gate 0.38 V below the sense gate, leaves xma out of triode at ff_hot
xrb vr vb VSS rppd w=0.5u l=1900u m=1 b=0 $ 1 Mohm with xcb
xcb vb VSS cap_cmim w=50u l=50u m=1 $ 3.75 pF
xrbc vrc vbc VSS rppd w=0.5u l=1900u m=1 b=0 $ 1 Mohm with xcbc
xcbc vbc VSS cap_cmim w=30u l=30u m=1 $ 1.35 pF

* common-gate sense amplifier, cascoded for gain
xma y vb SENSE SENSE sg13_lv_pmos w=240u l=0.13u ng=24 m=1 $ 0.48 mA near weak inversion, gm 8 mS sets the loop gain
xma2 x vbc y SENSE sg13_lv_pmos w=60u l=0.13u ng=6 m=1 $ quarter width, keeps the drain node light
xmd vcd vcd VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 $ sink diode, 2u so that its width effect tracks the 12u sink fingers
* Hold the sink gate at ac. Through the drain overlap of xmc, x otherwise moves vcd, and
* above 60 MHz the sink then shunts x with about 0.6 mS, three times the load resistor.
xcd vcd VSS cap_cmim w=25u l=25u m=1 $ 0.94 pF, vcd pole near 20 kHz
xmc x vcd VSS VSS sg13_lv_nmos w=48u l=1u ng=4 m=1 $ takes 73 to 86% of the sense current, long for output resistance
xrx x VSS VSS rppd w=1u l=20u m=1 b=0 $ 5 kohm load sets the gain, x at 0.34 to 0.64 V over the corners
xcc x g cap_cmim w=35u l=35u m=1 $ 1.8 pF, ten times the shunt gate

* shunt device and its bias
xmsr vgb vgb VSS VSS sg13_lv_nmos w=3.25u l=0.13u ng=1 m=1 $ replica, 1/28 of xms
xrg vgb g VSS rppd w=0.5u l=1900u m=1 b=0 $ 1 Mohm, dc path for the shunt gate
xms VQ g VSS VSS sg13_lv_nmos w=90u l=0.13u ng=9 m=1 $ 0.72 mA standing at VMID, 10 mS, wide for gm at ff_hot

.ends rail_shunt
