* quatiq top level: blocks with estimated wire loads

.subckt quatiq VIN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D3 D2 D1 D0 VREF IBIAS VDDH VDD VSS

* reference and regulator
xtrim VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vtap VDDH VDD VSS trim_divider
xota vfb_ota vtap gate IBIAS VDDH VSS ota
xpass gate vq vfb VDDH VSS pass_stage
xshunt vq sense IBIAS VDDH VSS rail_shunt

* loop probes, opened by the loop bench through their ac values
vprobe vfb_ota vfb dc 0 ac 0
iprobe VSS vfb_ota dc 0 ac 0
vlocal sense vq dc 0 ac 0
ilocal VSS sense dc 0 ac 0

* quantizers, latches, encoder
xbank VIN t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vq VSS tiq_bank
xlatch t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 CLK
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 clkb vq VDD VSS latch_bank
xenc q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 clkb D3 D2 D1 D0 VDD VSS encoder

* wire load estimates
* VIN's run along the quantizers' gates is in the drawn bank's extraction, in place of its 25 fF estimate
cw_vtap vtap VSS 10f
cw_vfb vfb VSS 10f
* pass gate route, OTA to pass device
cw_gate gate VSS 15f
* VQ grid over the bank and latch references
cw_vq vq VSS 100f
cw_clk CLK VSS 30f
cw_clkb clkb VSS 20f
* quantizer to latch, about 40 um each
cw_t15 t15 VSS 6f
cw_t14 t14 VSS 6f
cw_t13 t13 VSS 6f
cw_t12 t12 VSS 6f
cw_t11 t11 VSS 6f
cw_t10 t10 VSS 6f
cw_t9 t9 VSS 6f
cw_t8 t8 VSS 6f
cw_t7 t7 VSS 6f
cw_t6 t6 VSS 6f
cw_t5 t5 VSS 6f
cw_t4 t4 VSS 6f
cw_t3 t3 VSS 6f
cw_t2 t2 VSS 6f
cw_t1 t1 VSS 6f
* latch to encoder, about 30 um each
cw_q15 q15 VSS 5f
cw_q14 q14 VSS 5f
cw_q13 q13 VSS 5f
cw_q12 q12 VSS 5f
cw_q11 q11 VSS 5f
cw_q10 q10 VSS 5f
cw_q9 q9 VSS 5f
cw_q8 q8 VSS 5f
cw_q7 q7 VSS 5f
cw_q6 q6 VSS 5f
cw_q5 q5 VSS 5f
cw_q4 q4 VSS 5f
cw_q3 q3 VSS 5f
cw_q2 q2 VSS 5f
cw_q1 q1 VSS 5f
.ends quatiq
