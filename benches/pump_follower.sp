* Emetra pump follower stability

* Supply and the summing node's level
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
rcm cm out 1k

* Bias block
xbias ibias_ota ibias_cp bias_p bias_pc bias_n bias_nc vdd 0 bias

* Follower with the loop broken at its inverting gate
* The inductor closes the DC loop for the operating point and opens it above a few hertz
xfollow out inn dummy bias_n vdd 0 pump_follower
lbrk dummy inn 1e12
cbrk ac inn 1
vac ac 0 dc 0 ac 1

* Load as in the pump: the dummy capacitor, the two off-side pair drains and their wire
xcd dummy 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xpd dummy vdd sp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
xnd dummy 0 sn 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=26.32 ps=26.32
vsp sp 0 {vdd-0.35}
vsn sn 0 0.3
cdw dummy 0 5f

.control
set num_threads=1

* Offset at the operating point
op
let follower_offset_mv = abs(v(dummy)-v(out))*1e3
print follower_offset_mv

* Loop gain
ac dec 40 100 10g
let fmhz = real(frequency)/1e6
let loop = -v(dummy)/v(inn)
let mag = db(loop)
let margin = 180+180/pi*cph(loop)
meas ac follower_gain_db find mag at=100
meas ac follower_ugf_mhz find fmhz when mag=0
meas ac follower_phase_margin_deg find margin when mag=0
.endc

.end
