* thermometer to binary, registered on CLKB

.subckt encoder Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 CLKB D3 D2 D1 D0 VDD VSS

* pair terms, p_k = nand(Q_k, Q_k+1)
xp1 p1 Q1 Q2 VDD VSS sg13g2_nand2_1
xp2 p2 Q2 Q3 VDD VSS sg13g2_nand2_1
xp3 p3 Q3 Q4 VDD VSS sg13g2_nand2_1
xp4 p4 Q4 Q5 VDD VSS sg13g2_nand2_1
xp5 p5 Q5 Q6 VDD VSS sg13g2_nand2_1
xp6 p6 Q6 Q7 VDD VSS sg13g2_nand2_1
xp7 p7 Q7 Q8 VDD VSS sg13g2_nand2_1
xp8 p8 Q8 Q9 VDD VSS sg13g2_nand2_1
xp9 p9 Q9 Q10 VDD VSS sg13g2_nand2_1
xp10 p10 Q10 Q11 VDD VSS sg13g2_nand2_1
xp11 p11 Q11 Q12 VDD VSS sg13g2_nand2_1
xp12 p12 Q12 Q13 VDD VSS sg13g2_nand2_1
xp13 p13 Q13 Q14 VDD VSS sg13g2_nand2_1

* skip terms, s_k = nand(Q_k-1, Q_k+1)
xs2 s2 Q1 Q3 VDD VSS sg13g2_nand2_1
xs3 s3 Q2 Q4 VDD VSS sg13g2_nand2_1
xs4 s4 Q3 Q5 VDD VSS sg13g2_nand2_1
xs5 s5 Q4 Q6 VDD VSS sg13g2_nand2_1
xs6 s6 Q5 Q7 VDD VSS sg13g2_nand2_1
xs7 s7 Q6 Q8 VDD VSS sg13g2_nand2_1
xs8 s8 Q7 Q9 VDD VSS sg13g2_nand2_1
xs9 s9 Q8 Q10 VDD VSS sg13g2_nand2_1
xs10 s10 Q9 Q11 VDD VSS sg13g2_nand2_1
xs11 s11 Q10 Q12 VDD VSS sg13g2_nand2_1
xs12 s12 Q11 Q13 VDD VSS sg13g2_nand2_1
xs13 s13 Q12 Q14 VDD VSS sg13g2_nand2_1
xs14 s14 Q13 Q15 VDD VSS sg13g2_nand2_1

* bubble corrector, m_k = majority of Q_k-1, Q_k, Q_k+1 with Q0 = 1 and Q16 = 0
xm1 m1 Q1 Q2 VDD VSS sg13g2_or2_1
xm2 m2 p1 p2 s2 VDD VSS sg13g2_nand3_1
xm3 m3 p2 p3 s3 VDD VSS sg13g2_nand3_1
xm4 m4 p3 p4 s4 VDD VSS sg13g2_nand3_1
xm5 m5 p4 p5 s5 VDD VSS sg13g2_nand3_1
xm6 m6 p5 p6 s6 VDD VSS sg13g2_nand3_1
xm7 m7 p6 p7 s7 VDD VSS sg13g2_nand3_1
xm8 m8 p7 p8 s8 VDD VSS sg13g2_nand3_1
xm9 m9 p8 p9 s9 VDD VSS sg13g2_nand3_1
xm10 m10 p9 p10 s10 VDD VSS sg13g2_nand3_1
xm11 m11 p10 p11 s11 VDD VSS sg13g2_nand3_1
xm12 m12 p11 p12 s12 VDD VSS sg13g2_nand3_1
xm13 m13 p12 p13 s13 VDD VSS sg13g2_nand3_1
xm14 m14 p13 p14 s14 VDD VSS sg13g2_nand3_1
xp14 p14 Q14 Q15 VDD VSS sg13g2_nand2_1
xm15 m15 Q14 Q15 VDD VSS sg13g2_and2_1

* top of the corrected code, g_k low when m_k = 1 and m_k+1 = 0
xg1 g1 m2 m1 VDD VSS sg13g2_nand2b_1
xg2 g2 m3 m2 VDD VSS sg13g2_nand2b_1
xg3 g3 m4 m3 VDD VSS sg13g2_nand2b_1
xg4 g4 m5 m4 VDD VSS sg13g2_nand2b_1
xg5 g5 m6 m5 VDD VSS sg13g2_nand2b_1
xg6 g6 m7 m6 VDD VSS sg13g2_nand2b_1
xg7 g7 m8 m7 VDD VSS sg13g2_nand2b_1
xg8 g8 m9 m8 VDD VSS sg13g2_nand2b_1
xg9 g9 m10 m9 VDD VSS sg13g2_nand2b_1
xg10 g10 m11 m10 VDD VSS sg13g2_nand2b_1
xg11 g11 m12 m11 VDD VSS sg13g2_nand2b_1
xg12 g12 m13 m12 VDD VSS sg13g2_nand2b_1
xg13 g13 m14 m13 VDD VSS sg13g2_nand2b_1
xg14 g14 m15 m14 VDD VSS sg13g2_nand2b_1
xg15 g15 m15 VDD VSS sg13g2_inv_1

* bit 3, code 8 and up
xw3 w3 m8 VDD VSS sg13g2_buf_1
xf3 D3 CLKB w3 high VDD VSS sg13g2_dfrbpq_1

* bit 2, codes 4 to 7 and 12 to 15
xa2 a2 g4 g5 g6 g7 VDD VSS sg13g2_nand4_1
xb2 b2 g12 g13 g14 g15 VDD VSS sg13g2_nand4_1
xo2 w2 a2 b2 VDD VSS sg13g2_or2_1
xf2 D2 CLKB w2 high VDD VSS sg13g2_dfrbpq_1

* bit 1
xa1 a1 g2 g3 g6 g7 VDD VSS sg13g2_nand4_1
xb1 b1 g10 g11 g14 g15 VDD VSS sg13g2_nand4_1
xo1 w1 a1 b1 VDD VSS sg13g2_or2_1
xf1 D1 CLKB w1 high VDD VSS sg13g2_dfrbpq_1

* bit 0
xa0 a0 g1 g3 g5 g7 VDD VSS sg13g2_nand4_1
xb0 b0 g9 g11 g13 g15 VDD VSS sg13g2_nand4_1
xo0 w0 a0 b0 VDD VSS sg13g2_or2_1
xf0 D0 CLKB w0 high VDD VSS sg13g2_dfrbpq_1

* flip-flops have no reset in use
xtie high VDD VSS sg13g2_tiehi

.ends encoder
