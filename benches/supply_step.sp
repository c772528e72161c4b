quatiq rail and output words through VDDH steps of 0.3 V in 10 ns, 500 MHz clock
.include harness.sp
.include code16.sp

* 500 MHz clock at core levels from 50 ohm
vclk clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)

* VIN held half an LSB above VMID
vvin vin_s 0 0.5
rvin vin_s vin 50

* The step goes from the corner's VDDH towards the middle of 2.7 to 3.6 V.
* The board's VDDH source is turned into a PWL here, from its own DC value.
.control
let vddh_low = @vvddh[dc]
let vddh_step = vddh_low + 0.3
if vddh_low > 3.15
  let vddh_step = vddh_low - 0.3
end
set vddh_low = "$&vddh_low"
set vddh_step = "$&vddh_step"
alter @vvddh[pwl] = [ 0 $vddh_low 20n $vddh_low 30n $vddh_step 70n $vddh_step 80n $vddh_low ]

* The rail's peaks come within 15 ns of the end of each step, so the record
* ends 24 ns after the second.
save vddh xdut.vq d3 d2 d1 d0
set wr_singlescale
set wr_vecnames
tran 0.1n 104n 0 0.2n
wrdata supply_step.txt v(vddh) v(xdut.vq) v(d3) v(d2) v(d1) v(d0)
.endc
.end
