* Emetra bias start-up

* Hold the supply at vdd for the operating point, then ramp it in 1 us
.param held=1
vsup src 0 pwl(0 {vdd*held} 1u {vdd})
rsup src vdd 1

* Bias block
xbias ibias_ota ibias_cp bias_p bias_pc bias_n bias_nc vdd 0 bias

* Load with the OTA, its reference current measured
vmeas ibias_load ibias_ota 0
xota vcm int int ibias_load vdd 0 ota

* Load with the pump, parked
xrv1 vdd vcm 0 sky130_fd_pr__res_high_po w=0.35 l=40
xrv2 vcm 0 0 sky130_fd_pr__res_high_po w=0.35 l=40
rlo 0 lo 1k
rhi vdd hi 1k
xcp lo hi lo hi lo lo hi vcm bias_p bias_pc bias_n bias_nc ibias_cp vdd 0 charge_pump

* Force the core into its conducting state for the intended current
.nodeset v(xbias.pd)={vdd-0.8} v(xbias.g2)=0.9 v(xbias.vr)=0.4

.control
set num_threads=1

* Find the intended current
op
let iref = i(vmeas)
let i_ref_ua = iref*1e6

* Ramp the supply from zero, every node discharged
alterparam held=0
reset
tran 5n 12u uic
let dev = abs(i(vmeas)/op1.iref-1)
let tus = (time gt 1u)*(time-1u)*1e6
let i_ref_ua = op1.i_ref_ua
let final_ratio = i(vmeas)[length(time)-1]/op1.iref

* Time the entry into the 5 % band
meas tran settle_us find tus when dev=0.05 cross=last
if abs(final_ratio-1) > 0.05
  echo "settling: final current outside the 5 % band"
  meas tran settle_us find tus when dev=-1
end

* Report
print i_ref_ua final_ratio
.endc

.end
