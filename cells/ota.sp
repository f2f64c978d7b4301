* Emetra OTA
.subckt ota inp inn out ibias vdd vss

* Mirror the reference into the nfet bias
xmb1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 nb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair, lvt for tail headroom at VDD/2 and 1.62 V
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5 tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Second stage
* W 24 L 0.5 at 16 times nb in xm7: o1 sits level with d1, which holds the systematic offset to about 0.3 mV
xm6 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm7 out nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Compensate
* About 6.5 kohm and 0.46 pF: the zero sits below the crossover, which holds the reset margin with the pump's 1 pF on the summing node
xrz o1 cz vss sky130_fd_pr__res_high_po w=0.35 l=6
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Wire estimates
cw1 d1 vss 1f
cw2 o1 vss 1f
cw3 tail vss 1f
cw4 nb vss 1f
cw5 cz vss 1f
cw6 ibias vss 2f
.ends ota
