* Emetra pump current match

* Supply and mid-supply
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vhi hi 0 {vdd}
vlo lo 0 0

* Bias block with the OTA as its other load
xbias ibias_ota ibias_cp bias_p bias_pc bias_n bias_nc vdd 0 bias
xota cm ota_out ota_out ibias_ota vdd 0 ota

* Source pump, trim 0
rup_u0 hi up_u0 1k
rupb_u0 lo upb_u0 1k
rdn_u0 lo dn_u0 1k
rdnb_u0 hi dnb_u0 1k
rt0_u0 lo t0_u0 1k
rt1_u0 lo t1_u0 1k
rt2_u0 lo t2_u0 1k
xu0 up_u0 upb_u0 dn_u0 dnb_u0 t0_u0 t1_u0 t2_u0 out_u0 bias_p bias_pc bias_n bias_nc ibias_cp vdd 0 charge_pump
vo_u0 hold_u0 0 {vdd/2+0}
ro_u0 hold_u0 out_u0 10

* Sink pump, trim 0
rup_d0 lo up_d0 1k
rupb_d0 hi upb_d0 1k
rdn_d0 hi dn_d0 1k
rdnb_d0 lo dnb_d0 1k
rt0_d0 lo t0_d0 1k
rt1_d0 lo t1_d0 1k
rt2_d0 lo t2_d0 1k
xd0 up_d0 upb_d0 dn_d0 dnb_d0 t0_d0 t1_d0 t2_d0 out_d0 bias_p bias_pc bias_n bias_nc ibias_cp vdd 0 charge_pump
vo_d0 hold_d0 0 {vdd/2+0}
ro_d0 hold_d0 out_d0 10

* Source pump, trim 4
rup_u4 hi up_u4 1k
rupb_u4 lo upb_u4 1k
rdn_u4 lo dn_u4 1k
rdnb_u4 hi dnb_u4 1k
rt0_u4 lo t0_u4 1k
rt1_u4 lo t1_u4 1k
rt2_u4 hi t2_u4 1k
xu4 up_u4 upb_u4 dn_u4 dnb_u4 t0_u4 t1_u4 t2_u4 out_u4 bias_p bias_pc bias_n bias_nc ibias_cp vdd 0 charge_pump
vo_u4 hold_u4 0 {vdd/2+0}
ro_u4 hold_u4 out_u4 10

* Sink pump, trim 4
rup_d4 lo up_d4 1k
rupb_d4 hi upb_d4 1k
rdn_d4 hi dn_d4 1k
rdnb_d4 lo dnb_d4 1k
rt0_d4 lo t0_d4 1k
rt1_d4 lo t1_d4 1k
rt2_d4 hi t2_d4 1k
xd4 up_d4 upb_d4 dn_d4 dnb_d4 t0_d4 t1_d4 t2_d4 out_d4 bias_p bias_pc bias_n bias_nc ibias_cp vdd 0 charge_pump
vo_d4 hold_d4 0 {vdd/2+0}
ro_d4 hold_d4 out_d4 10

* Source pump, trim 7
rup_u7 hi up_u7 1k
rupb_u7 lo upb_u7 1k
rdn_u7 lo dn_u7 1k
rdnb_u7 hi dnb_u7 1k
rt0_u7 hi t0_u7 1k
rt1_u7 hi t1_u7 1k
rt2_u7 hi t2_u7 1k
xu7 up_u7 upb_u7 dn_u7 dnb_u7 t0_u7 t1_u7 t2_u7 out_u7 bias_p bias_pc bias_n bias_nc ibias_cp vdd 0 charge_pump
vo_u7 hold_u7 0 {vdd/2+0}
ro_u7 hold_u7 out_u7 10

* Sink pump, trim 7
rup_d7 lo up_d7 1k
rupb_d7 hi upb_d7 1k
rdn_d7 hi dn_d7 1k
rdnb_d7 lo dnb_d7 1k
rt0_d7 hi t0_d7 1k
rt1_d7 hi t1_d7 1k
rt2_d7 hi t2_d7 1k
xd7 up_d7 upb_d7 dn_d7 dnb_d7 t0_d7 t1_d7 t2_d7 out_d7 bias_p bias_pc bias_n bias_nc ibias_cp vdd 0 charge_pump
vo_d7 hold_d7 0 {vdd/2+0}
ro_d7 hold_d7 out_d7 10

* Both on, out at VCM + 150 mV
rup_mh hi up_mh 1k
rupb_mh lo upb_mh 1k
rdn_mh hi dn_mh 1k
rdnb_mh lo dnb_mh 1k
rt0_mh hi t0_mh 1k
rt1_mh hi t1_mh 1k
rt2_mh hi t2_mh 1k
xmh up_mh upb_mh dn_mh dnb_mh t0_mh t1_mh t2_mh out_mh bias_p bias_pc bias_n bias_nc ibias_cp vdd 0 charge_pump
vo_mh hold_mh 0 {vdd/2+0.15}
ro_mh hold_mh out_mh 10

* Both on, out at VCM - 150 mV
rup_ml hi up_ml 1k
rupb_ml lo upb_ml 1k
rdn_ml hi dn_ml 1k
rdnb_ml lo dnb_ml 1k
rt0_ml hi t0_ml 1k
rt1_ml hi t1_ml 1k
rt2_ml hi t2_ml 1k
xml up_ml upb_ml dn_ml dnb_ml t0_ml t1_ml t2_ml out_ml bias_p bias_pc bias_n bias_nc ibias_cp vdd 0 charge_pump
vo_ml hold_ml 0 {vdd/2-0.15}
ro_ml hold_ml out_ml 10

.control
set num_threads=1
op

* Compare source and sink currents
let iu0 = i(vo_u0)
let id0 = -i(vo_d0)
let mm0 = 200*abs(iu0-id0)/(iu0+id0)
let iu4 = i(vo_u4)
let id4 = -i(vo_d4)
let mm4 = 200*abs(iu4-id4)/(iu4+id4)
let iu7 = i(vo_u7)
let id7 = -i(vo_d7)
let mm7 = 200*abs(iu7-id7)/(iu7+id7)
let mismatch_pct = max(mm0, max(mm4, mm7))
let i_cp_ua = (iu4+id4)/2*1e6

* Find the smallest saturation margin of the units and the steering pairs
let a0 = v(vdd)-v(xmh.sp)-abs(@m.xmh.xmps0.msky130_fd_pr__pfet_01v8[vdsat])
let a1 = v(xmh.sp)-v(out_mh)-abs(@m.xmh.xmup_out.msky130_fd_pr__pfet_01v8[vdsat])
let a2 = v(xmh.sn)-abs(@m.xmh.xmns0.msky130_fd_pr__nfet_01v8[vdsat])
let a3 = v(out_mh)-v(xmh.sn)-abs(@m.xmh.xmdn_out.msky130_fd_pr__nfet_01v8[vdsat])
let a4 = v(vdd)-v(xml.sp)-abs(@m.xml.xmps0.msky130_fd_pr__pfet_01v8[vdsat])
let a5 = v(xml.sp)-v(out_ml)-abs(@m.xml.xmup_out.msky130_fd_pr__pfet_01v8[vdsat])
let a6 = v(xml.sn)-abs(@m.xml.xmns0.msky130_fd_pr__nfet_01v8[vdsat])
let a7 = v(out_ml)-v(xml.sn)-abs(@m.xml.xmdn_out.msky130_fd_pr__nfet_01v8[vdsat])
let worst = a0
if a1 < worst
  let worst = a1
end
if a2 < worst
  let worst = a2
end
if a3 < worst
  let worst = a3
end
if a4 < worst
  let worst = a4
end
if a5 < worst
  let worst = a5
end
if a6 < worst
  let worst = a6
end
if a7 < worst
  let worst = a7
end
let margin_mv = worst*1000

* Report
let up_ua = iu4*1e6
let down_ua = id4*1e6
print mismatch_pct i_cp_ua margin_mv up_ua down_ua
.endc

.end
