* thermometer to binary, registered on CLKB

.subckt encoder Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 CLKB D3 D2 D1 D0 VDD VSS

* bubble corrector, hb_k low at the top of the thermometer code (Q0 = 1, Q16 = 0)
xh1 hb1 Q2 Q1 VDD VSS sg13g2_nand2b_1
xh2 hb2 Q3 Q1 Q2 VDD VSS sg13g2_nand3b_1
xh3 hb3 Q4 Q2 Q3 VDD VSS sg13g2_nand3b_1
xh4 hb4 Q5 Q3 Q4 VDD VSS sg13g2_nand3b_1
xh5 hb5 Q6 Q4 Q5 VDD VSS sg13g2_nand3b_1
xh6 hb6 Q7 Q5 Q6 VDD VSS sg13g2_nand3b_1
xh7 hb7 Q8 Q6 Q7 VDD VSS sg13g2_nand3b_1
xh8 hb8 Q9 Q7 Q8 VDD VSS sg13g2_nand3b_1
xh9 hb9 Q10 Q8 Q9 VDD VSS sg13g2_nand3b_1
xh10 hb10 Q11 Q9 Q10 VDD VSS sg13g2_nand3b_1
xh11 hb11 Q12 Q10 Q11 VDD VSS sg13g2_nand3b_1
xh12 hb12 Q13 Q11 Q12 VDD VSS sg13g2_nand3b_1
xh13 hb13 Q14 Q12 Q13 VDD VSS sg13g2_nand3b_1
xh14 hb14 Q15 Q13 Q14 VDD VSS sg13g2_nand3b_1
xh15 hb15 Q14 Q15 VDD VSS sg13g2_nand2_1

* one-hot to bit 3
xa3 a3 hb8 hb9 hb10 hb11 VDD VSS sg13g2_nand4_1
xb3 b3 hb12 hb13 hb14 hb15 VDD VSS sg13g2_nand4_1
xo3 w3 a3 b3 VDD VSS sg13g2_or2_1
xf3 D3 CLKB w3 high VDD VSS sg13g2_dfrbpq_1

* one-hot to bit 2
xa2 a2 hb4 hb5 hb6 hb7 VDD VSS sg13g2_nand4_1
xb2 b2 hb12 hb13 hb14 hb15 VDD VSS sg13g2_nand4_1
xo2 w2 a2 b2 VDD VSS sg13g2_or2_1
xf2 D2 CLKB w2 high VDD VSS sg13g2_dfrbpq_1

* one-hot to bit 1
xa1 a1 hb2 hb3 hb6 hb7 VDD VSS sg13g2_nand4_1
xb1 b1 hb10 hb11 hb14 hb15 VDD VSS sg13g2_nand4_1
xo1 w1 a1 b1 VDD VSS sg13g2_or2_1
xf1 D1 CLKB w1 high VDD VSS sg13g2_dfrbpq_1

* one-hot to bit 0
xa0 a0 hb1 hb3 hb5 hb7 VDD VSS sg13g2_nand4_1
xb0 b0 hb9 hb11 hb13 hb15 VDD VSS sg13g2_nand4_1
xo0 w0 a0 b0 VDD VSS sg13g2_or2_1
xf0 D0 CLKB w0 high VDD VSS sg13g2_dfrbpq_1

* flip-flops have no reset in use
xtie high VDD VSS sg13g2_tiehi

.ends encoder
