* Emetra OTA loop stability

* Supply and parked logic levels
vdd vdd 0 {vdd}
rlo 0 lo 1k
rhi vdd hi 1k

* Bias block
xbias ibias_ota ibias_cp bias_p bias_pc bias_n bias_nc vdd 0 bias
* Split the OTA reference for the two copies below
xbias2 ibias_ota2 ibias_cp2 bias_p2 bias_pc2 bias_n2 bias_nc2 vdd 0 bias

* Integrate: reset open
* Break the loop at the inverting gate, which loads the summing node by a few fF against 0.5 pF.
* The inductors close the DC loop for the operating point and open it above a few hertz.
xotai vcm_i inn_i out_i ibias_ota vdd_ota 0 ota
* Measure the OTA's own supply current, its reference included
vota vdd vdd_ota 0
lbrk_i sum_i inn_i 1e12
cbrk_i ac_i inn_i 1
vac_i ac_i 0 dc 0 ac 1
ldc_i out_i sum_i 1e12
* Integrating capacitor and reset switch, as in the integrator level
xcint_i out_i sum_i sky130_fd_pr__cap_mim_m3_1 w=16 l=16
rrst_i lo reset_i 1k
xinvn_i reset_b_i reset_i 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp_i reset_b_i reset_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmrn_i out_i reset_i sum_i 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrp_i out_i reset_b_i sum_i vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cws_i sum_i 0 5f
cwo_i out_i 0 10f
* Park the pump on the summing node, trim 4
xcp_i lo hi lo hi lo lo hi sum_i bias_p bias_pc bias_n bias_nc ibias_cp vdd 0 charge_pump
* Hold the strobe low through a kit inverter, sized as the core's strobe driver
xstb_p_i clk_i vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstb_n_i clk_i vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Load with the quantizer in track, its ladder midpoint as vcm
xquant_i out_i clk_i q0_i q1_i q2_i q3_i q4_i q5_i q6_i vcm_i vdd 0 quantizer
* Wire estimates of the core
csum_i sum_i 0 5f
cvint_i out_i 0 10f
cclk_i clk_i 0 10f

* Reset: the OTA is a follower
* Break the loop at the inverting gate, which loads the summing node by a few fF against 0.5 pF.
* The inductors close the DC loop for the operating point and open it above a few hertz.
xotar vcm_r inn_r out_r ibias_ota2 vdd 0 ota
lbrk_r sum_r inn_r 1e12
cbrk_r ac_r inn_r 1
vac_r ac_r 0 dc 0 ac 1
ldc_r out_r sum_r 1e12
* Integrating capacitor and reset switch, as in the integrator level
xcint_r out_r sum_r sky130_fd_pr__cap_mim_m3_1 w=16 l=16
rrst_r hi reset_r 1k
xinvn_r reset_b_r reset_r 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp_r reset_b_r reset_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmrn_r out_r reset_r sum_r 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrp_r out_r reset_b_r sum_r vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cws_r sum_r 0 5f
cwo_r out_r 0 10f
* Park the pump on the summing node, trim 4
xcp_r lo hi lo hi lo lo hi sum_r bias_p2 bias_pc2 bias_n2 bias_nc2 ibias_cp2 vdd 0 charge_pump
* Hold the strobe low through a kit inverter, sized as the core's strobe driver
xstb_p_r clk_r vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstb_n_r clk_r vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Load with the quantizer in track, its ladder midpoint as vcm
xquant_r out_r clk_r q0_r q1_r q2_r q3_r q4_r q5_r q6_r vcm_r vdd 0 quantizer
* Wire estimates of the core
csum_r sum_r 0 5f
cvint_r out_r 0 10f
cclk_r clk_r 0 10f

.control
set num_threads=1

* Read the OTA's supply current and systematic offset
op
let ota_current_ua = i(vota)*1e6
let ota_power_mw = i(vota)*v(vdd)*1e3
let offset_mv = (v(sum_i)-v(vcm_i))*1e3
print ota_current_ua ota_power_mw offset_mv

ac dec 40 100 10g

* Form loop gains
let fmhz = real(frequency)/1e6
let loop_i = -v(sum_i)/v(inn_i)
let loop_r = -v(sum_r)/v(inn_r)
let mag_i = db(loop_i)
let mag_r = db(loop_r)
let margin_i = 180+180/pi*cph(loop_i)
let margin_r = 180+180/pi*cph(loop_r)
let gain = db(v(out_i)/v(inn_i))

* Read the figures
meas ac dc_gain_db find gain at=100
meas ac ugf_mhz find fmhz when mag_i=0
meas ac phase_margin_deg find margin_i when mag_i=0
meas ac reset_ugf_mhz find fmhz when mag_r=0
meas ac reset_phase_margin_deg find margin_r when mag_r=0
.endc

.end
