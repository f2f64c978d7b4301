* Emetra bias matching loop stability

* Supply and the summing node's level
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vhi hi 0 {vdd}
vlo lo 0 0

* Bias block for the cascode gates, bias_n and the amplifier's tail
xbias ibias_ota ibias_cp bias_p bias_pc bias_n bias_nc vdd 0 bias

* Matching loop broken at the replica's gate, lightest load (trim 0)
* The inductor closes the DC loop for the operating point and opens it above a few hertz
* The tail gate is the bias core's own node inside xbias
xopen0 bp0 in0 bias_pc bias_n bias_nc xbias.pd vdd 0 bias_match
lbrk0 bp0 in0 1e12
cbrk0 ac in0 1
rup0 lo up0 1k
rupb0 hi upb0 1k
rdn0 lo dn0 1k
rdnb0 hi dnb0 1k
xpump0 up0 upb0 dn0 dnb0 lo lo lo out0 bp0 bias_pc bias_n bias_nc ibias_cp vdd 0 charge_pump
rout0 cm out0 1k

* The same with the heaviest load (trim 7)
xopen7 bp7 in7 bias_pc bias_n bias_nc xbias.pd vdd 0 bias_match
lbrk7 bp7 in7 1e12
cbrk7 ac in7 1
rup7 lo up7 1k
rupb7 hi upb7 1k
rdn7 lo dn7 1k
rdnb7 hi dnb7 1k
xpump7 up7 upb7 dn7 dnb7 hi hi hi out7 bp7 bias_pc bias_n bias_nc ibias_cp vdd 0 charge_pump
rout7 cm out7 1k

vac ac 0 dc 0 ac 1

.control
set num_threads=1

* Loop gain at both loads
ac dec 40 100 10g
let fmhz = real(frequency)/1e6
let loop0 = -v(bp0)/v(in0)
let loop7 = -v(bp7)/v(in7)
let mag0 = db(loop0)
let mag7 = db(loop7)
let margin0 = 180+180/pi*cph(loop0)
let margin7 = 180+180/pi*cph(loop7)
meas ac gain0_db find mag0 at=100
meas ac ugf0_mhz find fmhz when mag0=0
meas ac pm0_deg find margin0 when mag0=0
meas ac ugf7_mhz find fmhz when mag7=0
meas ac pm7_deg find margin7 when mag7=0

* Report the worse margin
let match_phase_margin_deg = min(pm0_deg, pm7_deg)
let match_gain_db = gain0_db
print match_phase_margin_deg match_gain_db ugf0_mhz ugf7_mhz pm0_deg pm7_deg
.endc

.end
