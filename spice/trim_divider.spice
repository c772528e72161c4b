.subckt trim_divider VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTAP VDDH VDD VSS

* string, 60 kohm from VREF, upper end in ten units of 2.83 kohm
XRT0 VREF top1 VSS rppd w=2u l=21.62u m=1 b=0
XRT1 top1 top2 VSS rppd w=2u l=21.62u m=1 b=0
XRT2 top2 top3 VSS rppd w=2u l=21.62u m=1 b=0
XRT3 top3 top4 VSS rppd w=2u l=21.62u m=1 b=0
XRT4 top4 top5 VSS rppd w=2u l=21.62u m=1 b=0
XRT5 top5 top6 VSS rppd w=2u l=21.62u m=1 b=0
XRT6 top6 top7 VSS rppd w=2u l=21.62u m=1 b=0
XRT7 top7 top8 VSS rppd w=2u l=21.62u m=1 b=0
XRT8 top8 top9 VSS rppd w=2u l=21.62u m=1 b=0
XRT9 top9 t31 VSS rppd w=2u l=21.62u m=1 b=0

* code steps of 285 ohm, 5.7 mV of VTAP a code
XRS31 t31 t30 VSS rppd w=2u l=1.94u m=1 b=0
XRS30 t30 t29 VSS rppd w=2u l=1.94u m=1 b=0
XRS29 t29 t28 VSS rppd w=2u l=1.94u m=1 b=0
XRS28 t28 t27 VSS rppd w=2u l=1.94u m=1 b=0
XRS27 t27 t26 VSS rppd w=2u l=1.94u m=1 b=0
XRS26 t26 t25 VSS rppd w=2u l=1.94u m=1 b=0
XRS25 t25 t24 VSS rppd w=2u l=1.94u m=1 b=0
XRS24 t24 t23 VSS rppd w=2u l=1.94u m=1 b=0
XRS23 t23 t22 VSS rppd w=2u l=1.94u m=1 b=0
XRS22 t22 t21 VSS rppd w=2u l=1.94u m=1 b=0
XRS21 t21 t20 VSS rppd w=2u l=1.94u m=1 b=0
XRS20 t20 t19 VSS rppd w=2u l=1.94u m=1 b=0
XRS19 t19 t18 VSS rppd w=2u l=1.94u m=1 b=0
XRS18 t18 t17 VSS rppd w=2u l=1.94u m=1 b=0
XRS17 t17 t16 VSS rppd w=2u l=1.94u m=1 b=0
XRS16 t16 t15 VSS rppd w=2u l=1.94u m=1 b=0
XRS15 t15 t14 VSS rppd w=2u l=1.94u m=1 b=0
XRS14 t14 t13 VSS rppd w=2u l=1.94u m=1 b=0
XRS13 t13 t12 VSS rppd w=2u l=1.94u m=1 b=0
XRS12 t12 t11 VSS rppd w=2u l=1.94u m=1 b=0
XRS11 t11 t10 VSS rppd w=2u l=1.94u m=1 b=0
XRS10 t10 t9 VSS rppd w=2u l=1.94u m=1 b=0
XRS9 t9 t8 VSS rppd w=2u l=1.94u m=1 b=0
XRS8 t8 t7 VSS rppd w=2u l=1.94u m=1 b=0
XRS7 t7 t6 VSS rppd w=2u l=1.94u m=1 b=0
XRS6 t6 t5 VSS rppd w=2u l=1.94u m=1 b=0
XRS5 t5 t4 VSS rppd w=2u l=1.94u m=1 b=0
XRS4 t4 t3 VSS rppd w=2u l=1.94u m=1 b=0
XRS3 t3 t2 VSS rppd w=2u l=1.94u m=1 b=0
XRS2 t2 t1 VSS rppd w=2u l=1.94u m=1 b=0
XRS1 t1 t0 VSS rppd w=2u l=1.94u m=1 b=0

* lower end, eight units of 2.88 kohm
XRB0 t0 bot1 VSS rppd w=2u l=21.97u m=1 b=0
XRB1 bot1 bot2 VSS rppd w=2u l=21.97u m=1 b=0
XRB2 bot2 bot3 VSS rppd w=2u l=21.97u m=1 b=0
XRB3 bot3 bot4 VSS rppd w=2u l=21.97u m=1 b=0
XRB4 bot4 bot5 VSS rppd w=2u l=21.97u m=1 b=0
XRB5 bot5 bot6 VSS rppd w=2u l=21.97u m=1 b=0
XRB6 bot6 bot7 VSS rppd w=2u l=21.97u m=1 b=0
XRB7 bot7 VSS VSS rppd w=2u l=21.97u m=1 b=0

* string decoupling, holds the string against the switches' charge
XCSt0 t0 VSS cap_cmim w=12u l=12u m=1
XCSt16 t16 VSS cap_cmim w=12u l=12u m=1
XCSt31 t31 VSS cap_cmim w=12u l=12u m=1
XCV VTAP VSS cap_cmim w=6u l=6u m=1 $ filters the tree's own kick

* tap tree, TRIM0 next to the string
* small switches with their gates at VDDH, so they carry no dc current
XM0_0 t0 sb0 n0_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_1 t1 s0 n0_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_2 t2 sb0 n0_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_3 t3 s0 n0_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_4 t4 sb0 n0_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_5 t5 s0 n0_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_6 t6 sb0 n0_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_7 t7 s0 n0_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_8 t8 sb0 n0_4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_9 t9 s0 n0_4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_10 t10 sb0 n0_5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_11 t11 s0 n0_5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_12 t12 sb0 n0_6 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_13 t13 s0 n0_6 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_14 t14 sb0 n0_7 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_15 t15 s0 n0_7 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_16 t16 sb0 n0_8 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_17 t17 s0 n0_8 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_18 t18 sb0 n0_9 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_19 t19 s0 n0_9 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_20 t20 sb0 n0_10 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_21 t21 s0 n0_10 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_22 t22 sb0 n0_11 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_23 t23 s0 n0_11 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_24 t24 sb0 n0_12 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_25 t25 s0 n0_12 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_26 t26 sb0 n0_13 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_27 t27 s0 n0_13 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_28 t28 sb0 n0_14 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_29 t29 s0 n0_14 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_30 t30 sb0 n0_15 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM0_31 t31 s0 n0_15 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_0 n0_0 sb1 n1_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_1 n0_1 s1 n1_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_2 n0_2 sb1 n1_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_3 n0_3 s1 n1_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_4 n0_4 sb1 n1_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_5 n0_5 s1 n1_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_6 n0_6 sb1 n1_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_7 n0_7 s1 n1_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_8 n0_8 sb1 n1_4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_9 n0_9 s1 n1_4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_10 n0_10 sb1 n1_5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_11 n0_11 s1 n1_5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_12 n0_12 sb1 n1_6 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_13 n0_13 s1 n1_6 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_14 n0_14 sb1 n1_7 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM1_15 n0_15 s1 n1_7 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2_0 n1_0 sb2 n2_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2_1 n1_1 s2 n2_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2_2 n1_2 sb2 n2_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2_3 n1_3 s2 n2_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2_4 n1_4 sb2 n2_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2_5 n1_5 s2 n2_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2_6 n1_6 sb2 n2_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2_7 n1_7 s2 n2_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM3_0 n2_0 sb3 n3_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM3_1 n2_1 s3 n3_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM3_2 n2_2 sb3 n3_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM3_3 n2_3 s3 n3_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM4_0 n3_0 sb4 VTAP VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM4_1 n3_1 s4 VTAP VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* level shifter, TRIM0
XI0P in0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ core inverter for the complement
XI0N in0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ core inverter, minimum length
XL0N1 x0 TRIM0 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1 $ overrides the pmos at 1.08 v, ss, -40 c
XL0N2 y0 in0 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1 $ as n1, pulls the other side
XL0P1 x0 y0 VDDH VDDH sg13_hv_pmos w=0.3u l=2u ng=1 m=1 $ weak cross-coupled load
XL0P2 y0 x0 VDDH VDDH sg13_hv_pmos w=0.3u l=2u ng=1 m=1 $ weak cross-coupled load
XL0D y0 VDDH VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 m=1 $ leaker, code 0 while VDD is absent
XB0P1 s0 x0 VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1 m=1 $ slow edge, limits charge kick
XB0N1 s0 x0 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1 $ slow edge, limits charge kick
XB0P2 sb0 y0 VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1 m=1 $ slow edge, limits charge kick
XB0N2 sb0 y0 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1 $ slow edge, limits charge kick

* level shifter, TRIM1, sized as TRIM0's
XI1P in1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XI1N in1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL1N1 x1 TRIM1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XL1N2 y1 in1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XL1P1 x1 y1 VDDH VDDH sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XL1P2 y1 x1 VDDH VDDH sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XL1D y1 VDDH VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 m=1
XB1P1 s1 x1 VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XB1N1 s1 x1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XB1P2 sb1 y1 VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XB1N2 sb1 y1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1

* level shifter, TRIM2, sized as TRIM0's
XI2P in2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XI2N in2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL2N1 x2 TRIM2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XL2N2 y2 in2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XL2P1 x2 y2 VDDH VDDH sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XL2P2 y2 x2 VDDH VDDH sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XL2D y2 VDDH VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 m=1
XB2P1 s2 x2 VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XB2N1 s2 x2 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XB2P2 sb2 y2 VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XB2N2 sb2 y2 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1

* level shifter, TRIM3, sized as TRIM0's
XI3P in3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XI3N in3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL3N1 x3 TRIM3 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XL3N2 y3 in3 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XL3P1 x3 y3 VDDH VDDH sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XL3P2 y3 x3 VDDH VDDH sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XL3D y3 VDDH VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 m=1
XB3P1 s3 x3 VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XB3N1 s3 x3 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XB3P2 sb3 y3 VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XB3N2 sb3 y3 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1

* level shifter, TRIM4, sized as TRIM0's
XI4P in4 TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XI4N in4 TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL4N1 x4 TRIM4 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XL4N2 y4 in4 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XL4P1 x4 y4 VDDH VDDH sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XL4P2 y4 x4 VDDH VDDH sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XL4D y4 VDDH VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 m=1
XB4P1 s4 x4 VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XB4N1 s4 x4 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XB4P2 sb4 y4 VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XB4N2 sb4 y4 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1

.ends trim_divider
