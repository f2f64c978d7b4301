* Emetra pump follower
* Two stages: a 5T stage with the feedback input on its diode side, then a pfet common-source stage.
* The single 5T stage had 41 to 43 dB and 1.4 to 4.1 mV of systematic offset; two stages give about 70 dB.
.subckt pump_follower inp inn out bias_n vdd vss

* First stage
* W 10 L 2 input pair for about 1 mV sigma; inn on the diode side, because the second stage inverts
xf1 fd inn ft vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2 o1 inp ft vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf3 fd fd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf4 o1 fd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* One unit, 25 uA
xf5 ft bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Second stage
* W 64: sixteen loads at sixteen times their current, so o1 sits at fd's level and the first stage has no systematic offset
xf6 out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* Eight units, 200 uA: the output's pole at 2 pF lies well above the unity gain
xf7 f7d bias_n vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* Diode over the sink, so its drain sits near the tail's drain (ft) and its current follows the tail's at every corner.
* Without it the sink's drain at V(out) and the tail's near 0.1 V at ss_cold left 2.1 mV of offset there.
xf8 out out f7d vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Compensate across the second stage
* 30 um square, about 1.8 pF, with about 2 kohm in series: 70 to 80 deg at 6 to 11 MHz with the 2 pF dummy capacitor
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrz cz out vss sky130_fd_pr__res_high_po w=1 l=1

* Wire estimates
cw0 fd vss 0.5f
cw1 ft vss 0.5f
cw2 o1 vss 1f
cw3 f7d vss 1f
cw4 cz vss 1f
.ends pump_follower
