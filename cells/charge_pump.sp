* Emetra charge pump
.subckt charge_pump up up_b dn dn_b trim0 trim1 trim2 out bias_p bias_pc bias_n bias_nc ibias_cp vdd vss

* Source units, four fixed and seven trimmed
* W 10 L 1: exact copy of the bias reference unit, 25 uA each
* Narrow, because the drain capacitance of all eleven stays on sp at every trim. At W 40 the charge it fed
* through the pair at each edge moved the zero crossing by 23 ps at trim 1.
xmps0 sp bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.900 as=2.900 pd=20.58 ps=20.58
xmps1 sp bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.900 as=2.900 pd=20.58 ps=20.58
xmps2 sp bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.900 as=2.900 pd=20.58 ps=20.58
xmps3 sp bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.900 as=2.900 pd=20.58 ps=20.58
xmps4 sp gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.900 as=2.900 pd=20.58 ps=20.58
xmps5 sp gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.900 as=2.900 pd=20.58 ps=20.58
xmps6 sp gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.900 as=2.900 pd=20.58 ps=20.58
xmps7 sp gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.900 as=2.900 pd=20.58 ps=20.58
xmps8 sp gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.900 as=2.900 pd=20.58 ps=20.58
xmps9 sp gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.900 as=2.900 pd=20.58 ps=20.58
xmps10 sp gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.900 as=2.900 pd=20.58 ps=20.58


* Sink units
* W 4 L 1: exact copy of the bias reference unit, 25 uA each, narrow for the same reason
xmns0 sn bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.160 as=1.160 pd=8.58 ps=8.58
xmns1 sn bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.160 as=1.160 pd=8.58 ps=8.58
xmns2 sn bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.160 as=1.160 pd=8.58 ps=8.58
xmns3 sn bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.160 as=1.160 pd=8.58 ps=8.58
xmns4 sn gn0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.160 as=1.160 pd=8.58 ps=8.58
xmns5 sn gn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.160 as=1.160 pd=8.58 ps=8.58
xmns6 sn gn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.160 as=1.160 pd=8.58 ps=8.58
xmns7 sn gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.160 as=1.160 pd=8.58 ps=8.58
xmns8 sn gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.160 as=1.160 pd=8.58 ps=8.58
xmns9 sn gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.160 as=1.160 pd=8.58 ps=8.58
xmns10 sn gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.160 as=1.160 pd=8.58 ps=8.58


* Steer each current to out or to the dummy node
* The pairs stay in saturation, so sp and sn do not follow out and no charge is shared with it
* W 32: the pfet pair's Vsg keeps the units 0.3 V below vdd at ss_cold, where its gate rail bottoms out near 0.1 V
xmup_out out gate_up_out sp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
xmup_dum dummy gate_up_dum sp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
xmdn_out out gate_dn_out sn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xmdn_dum dummy gate_dn_dum sn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

* Buffer each phase detector output with the same inverter, so its four outputs are loaded alike
* Stages about twice the first cut's (3/1.5, 16/8, 30/15): at 2/1, 8/4 and 10/5 the pair gates moved
* about 150 ps after the phase detector edge at tt, as late as the 150 to 250 ps reset pulse itself
xbup u1 up vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbun u1 up vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbubp ub1 up_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbubn ub1 up_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbdp d1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbdn d1 dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbdbp db1 dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbdbn db1 dn_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Time both pairs from the rising phase detector edges
* A skew between q and q_b then widens UP and DN alike. Taken from opposite edges, it would enter them with opposite signs.
xu2p u2 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xu2n u2 u1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xub2p ub2 ub1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xub2n ub2 ub1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdb2p db2 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdb2n db2 db1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xd3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdb3p db3 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdb3n db3 db2 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Drive the pfet pair between von_p and vdd, falling fast and rising more slowly
* Make before break: the pair never turns off together, so sp never leaves its level
* Pull-up W 6: at W 2.2 the off-going gate took 180 ps of the 212 ps reset pulse to rise
xgup gate_up_out u2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgun gate_up_out u2 von_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xgubp gate_up_dum ub2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgubn gate_up_dum ub2 von_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Drive the nfet pair between vss and von_n, rising fast and falling more slowly
xgdp gate_dn_out d3 von_n vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xgdn gate_dn_out d3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgdbp gate_dn_dum db3 von_n vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xgdbn gate_dn_dum db3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Set the pairs' on levels from replicas of an eighth of the pump
* Each replica diode carries an eighth of the enabled units, so its Vgs follows the pair's at every trim
* Each resistor carries an eighth of all eleven units at every trim, so sp and sn stay put
* Bypass each resistor, so that the gate edges see only the replica's 1/gm
* W 4 and 1.5: an eighth of each pair device
xrp von_p von_p rp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W 0.35 L 18: 19 kohm, 0.66 V at 34 uA, so the W 10 units keep their margin at tt and ff_hot
xrrp vdd rp vss sky130_fd_pr__res_high_po w=0.35 l=18
xcrrp vdd rp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Eighths of the sink units: four fixed, then the trim groups, each steered to the diode when enabled
xrps von_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
xrps0 rs0 bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrps1 rs1 bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
xrps2 rs2 bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
xrs0n von_p trim0 rs0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs0p rp trim0 rs0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs1n von_p trim1 rs1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrs1p rp trim1 rs1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrs2n von_p trim2 rs2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
xrs2p rp trim2 rs2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
xrn von_n von_n rn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* W 0.35 L 7.7: 8.7 kohm, 0.3 V at 34 uA
xrrn rn vss vss sky130_fd_pr__res_high_po w=0.35 l=7.7
xcrrn rn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Eighths of the source units, steered the same way
xrns von_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.450 as=1.450 pd=10.58 ps=10.58
xrns0 rn0 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrns1 rn1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrns2 rn2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.450 as=1.450 pd=10.58 ps=10.58
xrn0p von_n trim_b0 rn0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn0n rn trim_b0 rn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn1p von_n trim_b1 rn1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrn1n rn trim_b1 rn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrn2p von_n trim_b2 rn2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
xrn2n rn trim_b2 rn2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
* 45 um square: each gate edge moves its rail by about 10 mV
xcrp von_p vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcrn von_n vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* Hold the dummy node at V(out)
* The pairs in saturation make the zero crossing move only 0.05 to 0.08 ps per mV of the follower's offset
xfollow out dummy dummy bias_n vdd vss pump_follower
* The capacitor loads the follower's output stage and takes a 400 ps pulse with under 20 mV
xcd dummy vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* Hold the summing node during the pulses
* The OTA can't follow a 200 ps pulse, so C_int alone let out move 200 mV and take the nfet pair out of saturation
* 22 um square, 1 pF: a larger one costs the OTA its reset margin
xcs out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Switch trim bit 0
* bias_p reaches 1.0 V at ff_hot, so its pass switch is a full transmission gate
* Regular-Vt pfet in it: an lvt one, off, leaked 0.4 uA from vdd into bias_p at ff_hot
xmti0p trim_b0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmti0n trim_b0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp0a gp0 trim0 bias_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp0c gp0 trim_b0 bias_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp0b gp0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn0a gn0 trim0 bias_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn0b gn0 trim_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Switch trim bit 1
xmti1p trim_b1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmti1n trim_b1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp1a gp1 trim1 bias_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp1c gp1 trim_b1 bias_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp1b gp1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn1a gn1 trim1 bias_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn1b gn1 trim_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Switch trim bit 2
xmti2p trim_b2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmti2n trim_b2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp2a gp2 trim2 bias_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp2c gp2 trim_b2 bias_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp2b gp2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn2a gn2 trim2 bias_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn2b gn2 trim_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42


* Wire estimates
cw0 sp vss 5f
cw1 sn vss 3f
cw2 gate_up_out vss 3f
cw3 gate_up_dum vss 3f
cw4 gate_dn_out vss 2f
cw5 gate_dn_dum vss 2f
cw6 u1 vss 0.5f
cw7 ub1 vss 0.5f
cw8 d1 vss 0.5f
cw9 db1 vss 0.5f
cw10 u2 vss 1f
cw11 ub2 vss 1f
cw12 d2 vss 1f
cw13 db2 vss 1f
cw14 d3 vss 1f
cw15 db3 vss 1f
cw16 von_p vss 5f
cw17 von_n vss 5f
cw18 rp vss 0.5f
cw19 rn vss 0.5f
cw32 rs0 vss 0.5f
cw33 rs1 vss 0.5f
cw34 rs2 vss 0.5f
cw35 rn0 vss 0.5f
cw36 rn1 vss 0.5f
cw37 rn2 vss 0.5f
cw22 dummy vss 5f
cw23 gp0 vss 1f
cw24 gp1 vss 1f
cw25 gp2 vss 1f
cw26 gn0 vss 1f
cw27 gn1 vss 1f
cw28 gn2 vss 1f
cw29 trim_b0 vss 1f
cw30 trim_b1 vss 1f
cw31 trim_b2 vss 1f
.ends charge_pump

