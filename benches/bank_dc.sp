quantizer bank dc transfer on an ideal quantizer rail

.include ../spice/tiq_bank.spice

vq vq 0 1.10
vsrc src 0 dc 0.49 ac 1
rsrc src vin 50
xdut vin t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vq 0 tiq_bank

* latch input and wire load on each output
c15 t15 0 10f
c14 t14 0 10f
c13 t13 0 10f
c12 t12 0 10f
c11 t11 0 10f
c10 t10 0 10f
c9 t9 0 10f
c8 t8 0 10f
c7 t7 0 10f
c6 t6 0 10f
c5 t5 0 10f
c4 t4 0 10f
c3 t3 0 10f
c2 t2 0 10f
c1 t1 0 10f

.control
save src vin vq vq#branch t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 xdut.q8
dc vsrc 0.1 0.9 0.0005
wrdata bank_dc.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(xdut.q8)

* level 8's quantizer on the lowest trimmed rail, 1.10 V less 0.16 V
alter vq dc = 0.94
dc vsrc 0.1 0.9 0.0005
wrdata bank_dc_trimmed.txt v(xdut.q8)
alter vq dc = 1.10

* current at mid-scale
alter vsrc dc = 0.49
op
let current = -i(vq) * 1e3
echo "current_ma = $&current"

* input capacitance over the converter's input range, VMID +/- 260 mV, 100 MHz
foreach vdc 0.23 0.35 0.49 0.63 0.75
  alter vsrc dc = $vdc
  ac lin 1 100meg 100meg
  let cin = 1e15 * imag((v(src) - v(vin)) / (50 * v(vin))) / (2 * pi * 100e6)
  echo "cin_ff = $&cin"
end

* its variation over the nominal span, VMID +/- 160 mV in 20 mV steps
set cin_high = 0
set cin_low = 1e9
foreach vdc 0.33 0.35 0.37 0.39 0.41 0.43 0.45 0.47 0.49 0.51 0.53 0.55 0.57 0.59 0.61 0.63 0.65
  alter vsrc dc = $vdc
  ac lin 1 100meg 100meg
  let cin = 1e15 * imag((v(src) - v(vin)) / (50 * v(vin))) / (2 * pi * 100e6)
  echo "cin_ff = $&cin"
  if cin > $cin_high
    set cin_high = "$&cin"
  end
  if cin < $cin_low
    set cin_low = "$&cin"
  end
end
let cin_variation = $cin_high - $cin_low
echo "cin_span_high_ff = $cin_high"
echo "cin_span_low_ff = $cin_low"
echo "cin_variation_ff = $&cin_variation"
.endc

.end
