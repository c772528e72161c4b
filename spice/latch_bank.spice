.subckt latch_slice INP INN CLK CLKN Q VDD VSS

* input stage, precharged high while CLK is low
xtail1 s1 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ narrow, so dip and din fall apart slowly enough for the regenerative stage
xinp dip INP s1 VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1 $ short, so its channel charge does not lift dip above VDD
xinn din INN s1 VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1 $ short, so its channel charge does not lift din above VDD
xpre1 dip CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xpre2 din CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* regenerative stage, outputs held low until their input node falls
xtail2 s2 CLKN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlp1 outp outn s2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlp2 outn outp s2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xln1 outp outn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xln2 outn outp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xrs1 outp dip VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xrs2 outn din VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* set-reset stage, holds Q while both outputs are low
xinvp setn outp VDD VSS sg13g2_inv_1
xdrvp Q setn VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xdrvn Q outn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ one stage from the slower, tap-side decision
xkeep qb Q VDD VSS sg13g2_inv_1
xkeepp Q qb VDD VDD sg13_lv_pmos w=0.3u l=0.6u ng=1 m=1 $ weak keeper, overridden by the drivers
xkeepn Q qb VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=1 $ weak keeper, overridden by the drivers

* dummy loads, so that each regenerative output carries one inverter input and one
* 1u/0.13u gate; with xinvp on outp and xdrvn on outn alone the slice decided
* more than 50 mV off balance at fs_cold
xinvn loadn outn VDD VSS sg13g2_inv_1 $ matches xinvp on outp
xloadp VSS outp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ matches xdrvn on outn

.ends latch_slice

.subckt latch_bank T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 CLK
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 CLKB VQ VDD VSS

* reference, VQ/2
xrt1 VQ top1 VSS rppd w=2u l=50u m=1 b=0 $ equal units for the ratio
xrt2 top1 tap VSS rppd w=2u l=50u m=1 b=0 $ equal units for the ratio
xrb1 tap bot1 VSS rppd w=2u l=50u m=1 b=0 $ equal units for the ratio
xrb2 bot1 VSS VSS rppd w=2u l=50u m=1 b=0 $ equal units for the ratio
xct1 tap VSS cap_cmim w=30u l=30u m=1 $ one of four, 5.4 pF against the latches' kickback
xct2 tap VSS cap_cmim w=30u l=30u m=1 $ one of four, 5.4 pF against the latches' kickback
xct3 tap VSS cap_cmim w=30u l=30u m=1 $ one of four, 5.4 pF against the latches' kickback
xct4 tap VSS cap_cmim w=30u l=30u m=1 $ one of four, 5.4 pF against the latches' kickback

* clock buffer
* the input stages hang on CLK itself, which saves a buffer delay (about 0.1 ns at ss_cold)
xck1 clkn CLK VDD VSS sg13g2_inv_8 $ fifteen regenerative-stage tails
xck2 CLKB CLK VDD VSS sg13g2_buf_2

* latches
xl15 T15 tap CLK clkn Q15 VDD VSS latch_slice
xl14 T14 tap CLK clkn Q14 VDD VSS latch_slice
xl13 T13 tap CLK clkn Q13 VDD VSS latch_slice
xl12 T12 tap CLK clkn Q12 VDD VSS latch_slice
xl11 T11 tap CLK clkn Q11 VDD VSS latch_slice
xl10 T10 tap CLK clkn Q10 VDD VSS latch_slice
xl9 T9 tap CLK clkn Q9 VDD VSS latch_slice
xl8 T8 tap CLK clkn Q8 VDD VSS latch_slice
xl7 T7 tap CLK clkn Q7 VDD VSS latch_slice
xl6 T6 tap CLK clkn Q6 VDD VSS latch_slice
xl5 T5 tap CLK clkn Q5 VDD VSS latch_slice
xl4 T4 tap CLK clkn Q4 VDD VSS latch_slice
xl3 T3 tap CLK clkn Q3 VDD VSS latch_slice
xl2 T2 tap CLK clkn Q2 VDD VSS latch_slice
xl1 T1 tap CLK clkn Q1 VDD VSS latch_slice

.ends latch_bank
