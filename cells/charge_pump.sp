* Emetra charge pump
.subckt charge_pump up up_b dn dn_b trim0 trim1 trim2 out bias_p bias_pc bias_n bias_nc ibias_cp vdd vss

* Source units, four fixed and seven trimmed
* W 40 L 1: exact copy of the bias reference unit, 25 uA each
xmps0 sp_base bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1.0 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmps1 sp_base bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1.0 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmps2 sp_base bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1.0 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmps3 sp_base bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1.0 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmps4 sp_t0 gp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1.0 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmps5 sp_t1 gp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1.0 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmps6 sp_t1 gp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1.0 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmps7 sp_t2 gp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1.0 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmps8 sp_t2 gp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1.0 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmps9 sp_t2 gp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1.0 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmps10 sp_t2 gp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1.0 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Cascode each group
xmpc_base ps bias_pc sp_base vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmpc_t0 ps bias_pc sp_t0 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmpc_t1 ps bias_pc sp_t1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmpc_t2 ps bias_pc sp_t2 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=4 ad=27.84 as=27.84 pd=192.58 ps=192.58

* Sink units
* W 16 L 1: exact copy of the bias reference unit, 25 uA each
xmns0 sn_base bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmns1 sn_base bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmns2 sn_base bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmns3 sn_base bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmns4 sn_t0 gn0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmns5 sn_t1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmns6 sn_t1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmns7 sn_t2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmns8 sn_t2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmns9 sn_t2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmns10 sn_t2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Cascode each group
xmnc_base ns bias_nc sn_base vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmnc_t0 ns bias_nc sn_t0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnc_t1 ns bias_nc sn_t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnc_t2 ns bias_nc sn_t2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Drive the pfet switches, falling fast and rising slowly
* Make before break: with both pfet switches off, ps charges toward vdd and dumps into out
xdpo1p pon_b up_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpo1n pon_b up_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdpo2p gate_up_out pon_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdpo2n gate_up_out pon_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpd1p pdum_b up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpd1n pdum_b up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdpd2p gate_up_dum pdum_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdpd2n gate_up_dum pdum_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Drive the nfet switches, rising fast and falling slowly
xdno1p non_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdno1n non_b dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdno2p gate_dn_out non_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdno2n gate_dn_out non_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnd1p ndum_b dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnd1n ndum_b dn_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnd2p gate_dn_dum ndum_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnd2n gate_dn_dum ndum_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Steer both currents to out or to the dummy node
* Wide switches: under 0.1 V drop at 275 uA and 1.62 V
xmup_out ps gate_up_out out vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmup_dum ps gate_up_dum dummy vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmdn_out ns gate_dn_out out vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmdn_dum ns gate_dn_dum dummy vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Hold the dummy node near VDD/2
* A local divider leaves the quantizer's vcm loaded by gates only. The capacitor takes one pulse with 40 mV of ripple.
xrk1 vdd dummy vss sky130_fd_pr__res_high_po w=0.35 l=30
xrk2 dummy vss vss sky130_fd_pr__res_high_po w=0.35 l=30
xck dummy vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Switch trim bit 0
* bias_p reaches 1.6 V at ff_hot, so its pass switch is a full transmission gate
xmti0p trim_b0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmti0n trim_b0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp0a gp0 trim0 bias_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp0c gp0 trim_b0 bias_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp0b gp0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn0a gn0 trim0 bias_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn0b gn0 trim_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Switch trim bit 1
xmti1p trim_b1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmti1n trim_b1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp1a gp1 trim1 bias_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp1c gp1 trim_b1 bias_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp1b gp1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn1a gn1 trim1 bias_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn1b gn1 trim_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Switch trim bit 2
xmti2p trim_b2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmti2n trim_b2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp2a gp2 trim2 bias_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp2c gp2 trim_b2 bias_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp2b gp2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn2a gn2 trim2 bias_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn2b gn2 trim_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Wire estimates
cw0 ps vss 1f
cw1 ns vss 1f
cw2 sp_base vss 1f
cw3 sp_t0 vss 1f
cw4 sp_t1 vss 1f
cw5 sp_t2 vss 1f
cw6 sn_base vss 1f
cw7 sn_t0 vss 1f
cw8 sn_t1 vss 1f
cw9 sn_t2 vss 1f
cw10 gp0 vss 1f
cw11 gp1 vss 1f
cw12 gp2 vss 1f
cw13 gn0 vss 1f
cw14 gn1 vss 1f
cw15 gn2 vss 1f
cw16 trim_b0 vss 1f
cw17 trim_b1 vss 1f
cw18 trim_b2 vss 1f
cw19 dummy vss 2f
cw20 pon_b vss 0.5f
cw21 pdum_b vss 0.5f
cw22 non_b vss 0.5f
cw23 ndum_b vss 0.5f
cw24 gate_up_out vss 2f
cw25 gate_up_dum vss 2f
cw26 gate_dn_out vss 1f
cw27 gate_dn_dum vss 1f
.ends charge_pump
