* Emetra core

* Strobe the comparators on the falling edge of A_d
.subckt emetra_strobe in out vdd vss
* W 2/1: 9 fF on A_d, drives the seven comparator clocks in about 60 ps
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends emetra_strobe

.subckt emetra_core clk_a clk_b ring_en hold int_reset
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13
+ trim0 trim1 trim2 q0 q1 q2 q3 q4 q5 q6 ring_div vdd vss

* Variable line, its return and divider
xvariable clk_a ring_a ring_en en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13
+ a_d vdd vss delay_line
xreturn_a a_d ring_a ring_en vdd vss ring_return
xdivider_a a_d ring_div vdd vss tspc_div4

* Replica line at mid-code, loaded like the variable one
xreplica clk_b ring_b vss vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss
+ b_d vdd vss delay_line
xreturn_b b_d ring_b vss vdd vss ring_return
xdivider_b b_d ring_div_b vdd vss tspc_div4
xstrobe_b b_d strobe_b vdd vss emetra_strobe

* Phase detector and pump
xpfd a_d b_d hold up up_b dn dn_b vdd vss pfd
xpump up up_b dn dn_b trim0 trim1 trim2 sum bias_p bias_pc bias_n bias_nc ibias_cp vdd vss charge_pump

* Integrator and quantizer
xintegrator sum vint vcm int_reset ibias_ota vdd vss integrator
xstrobe a_d strobe vdd vss emetra_strobe
xquantizer vint strobe q0 q1 q2 q3 q4 q5 q6 vcm vdd vss quantizer

* Bias
xbias ibias_ota ibias_cp bias_p bias_pc bias_n bias_nc vdd vss bias

* Wire estimates for the nets that cross the core
ca_d a_d vss 8f
cb_d b_d vss 8f
csum sum vss 5f
cvint vint vss 10f
cstrobe strobe vss 10f
cstrobe_b strobe_b vss 10f
.ends emetra_core
