* Emetra pump follower
* Five-transistor follower, inp on the diode side
.subckt pump_follower inp inn out bias_n vdd vss
* W 10 L 2 input pair for about 1 mV sigma
xf1 fd inp ft vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2 out inn ft vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W 4 L 1 loads: a lower Vsg keeps fd near out, which holds the systematic offset to a few mV
xf3 fd fd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf4 out fd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* One unit, 25 uA, so the output can take what a 400 ps lead leaves on the dummy node
xf5 ft bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.160 as=1.160 pd=8.58 ps=8.58

* Wire estimates
cw0 fd vss 0.5f
cw1 ft vss 0.5f
.ends pump_follower
