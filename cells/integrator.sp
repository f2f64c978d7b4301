* Emetra integrator
.subckt integrator sum out vcm reset ibias vdd vss

* Amplifier, vcm on the non-inverting input
xota vcm sum out ibias vdd vss ota

* Integrating capacitor
xcint out sum sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Short the capacitor while reset is high
xmrn out reset sum vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrp out reset_b sum vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Wire estimates
cw1 sum vss 5f
cw2 out vss 10f
cw3 reset_b vss 1f
.ends integrator
