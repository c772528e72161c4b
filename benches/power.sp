quatiq power, codes and ENOB with a -1 dBFS sine near Nyquist at the corner's own full scale, 256 samples
.include harness.sp
.include code16.sp

vclk clk_s 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)

* 127 cycles in 256 samples (248.05 MHz); offset and amplitude are set from the span below
vvin vin_s 0 dc 0.49 sin(0.49 0.1426 248.046875meg 10n)
rvin vin_s vin 50

.control

* own span, clock stopped: T1 and T15 where the quantizer outputs cross the latch tap
save v(xdut.t1) v(xdut.t15) v(xdut.xlatch.tap)
dc vvin 0.15 0.85 1m
meas dc span_t1_v when v(xdut.t1)=v(xdut.xlatch.tap) rise=1
meas dc span_t15_v when v(xdut.t15)=v(xdut.xlatch.tap) rise=1

* -1 dBFS of a full scale of 16/14 (T15 - T1), centred on the span
let sine_offset_v = (span_t1_v + span_t15_v) / 2
let sine_amplitude_v = 0.891251 * (16 / 14) * (span_t15_v - span_t1_v) / 2
echo "sine_offset_v = $&sine_offset_v"
echo "sine_amplitude_v = $&sine_amplitude_v"
alter @vvin[sin] = [ $&sine_offset_v $&sine_amplitude_v 248.046875meg 10n ]
alter vvin dc = $&sine_offset_v

save v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0) vvddh#branch vvdd#branch vvref#branch vclk#branch v(vddh_s) v(vdd_s) v(vref_s) v(clk_s)
tran 100p 528n
* supply pins only; the bench's clock driver is printed apart
let supplies = -(v(vddh_s)*vvddh#branch + v(vdd_s)*vvdd#branch + v(vref_s)*vvref#branch)
let clock = -v(clk_s)*vclk#branch
meas tran total avg supplies from=15n to=527n
meas tran clock_drive avg clock from=15n to=527n
let analog_power = -v(vddh_s)*vvddh#branch
let core_power = -v(vdd_s)*vvdd#branch
meas tran analog avg analog_power from=15n to=527n
meas tran core avg core_power from=15n to=527n
let total_mw = total*1000
let clock_mw = clock_drive*1000
let vddh_mw = analog*1000
let vdd_mw = core*1000
echo "total_mw = $&total_mw"
echo "vddh_mw = $&vddh_mw"
echo "vdd_mw = $&vdd_mw"
echo "clock_mw = $&clock_mw"
set wr_singlescale
set wr_vecnames
wrdata power.txt v(vin) v(clk) v(vdd) v(d3) v(d2) v(d1) v(d0)
.endc
.end
