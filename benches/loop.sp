quatiq regulator loop gains by Tian's method, main and local loop, clock stopped
.include harness.sp
.include code16.sp

* clock held low
vclk clk_s 0 0

vvin vin_s 0 0.49
rvin vin_s vin 50

* VIN at T1 - 180 mV, VMID and T15 + 180 mV. The main loop is opened in the
* vfb net, the local loop in the shunt's sense line, each by a voltage and a
* current injection.
.control
save xdut.vfb_ota v.xdut.vprobe#branch xdut.sense v.xdut.vlocal#branch
set wr_singlescale
set wr_vecnames
foreach level 0.17 0.49 0.81
  alter vvin dc = $level
  alter @v.xdut.vprobe[acmag] = 1
  ac dec 10 10 1g
  wrdata loop_voltage_{$level}.txt v(xdut.vfb_ota) i(v.xdut.vprobe)
  alter @v.xdut.vprobe[acmag] = 0
  alter @i.xdut.iprobe[acmag] = 1
  ac dec 10 10 1g
  wrdata loop_current_{$level}.txt v(xdut.vfb_ota) i(v.xdut.vprobe)
  alter @i.xdut.iprobe[acmag] = 0
  alter @v.xdut.vlocal[acmag] = 1
  ac dec 10 1k 10g
  wrdata local_voltage_{$level}.txt v(xdut.sense) i(v.xdut.vlocal)
  alter @v.xdut.vlocal[acmag] = 0
  alter @i.xdut.ilocal[acmag] = 1
  ac dec 10 1k 10g
  wrdata local_current_{$level}.txt v(xdut.sense) i(v.xdut.vlocal)
  alter @i.xdut.ilocal[acmag] = 0
end
.endc
.end
