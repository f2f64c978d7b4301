* Emetra phase detector

* Rising-edge flip-flop with D tied high, dynamic first stage
.subckt pfd_flop clk rst hold q q_b s vdd vss
* Arm while clk is low and neither reset nor hold is asserted
xp1 x1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 x2 rst x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3 x clk x2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 x rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 x hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Set on the rising edge, clear when x drops
xp4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* W 4: a fast clear keeps the reset pulse within its window at ss_cold
xp5 y x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 y clk m vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn4 m x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* Buffer the state
xp6 s y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn6 s y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Load s with a MIM capacitor to set the reset pulse width
* A driven capacitor varies less between ss_cold and ff_hot than a gate chain does
xcs s vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* Drive q through an always-on pass gate and q_b through an inverter, so both cross near mid-swing
xp7 q_b s vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn7 q_b s vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xp8 q vss s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn8 q vdd s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* Wire estimates
c1 x vss 0.5f
c2 x1 vss 0.5f
c3 x2 vss 0.5f
c4 y vss 1f
c5 m vss 0.5f
c6 s vss 1f
c7 q vss 2f
c8 q_b vss 2f
.ends pfd_flop

.subckt pfd a b hold up up_b dn dn_b vdd vss
xup a rst hold up up_b s_up vdd vss pfd_flop
xdn b rst hold dn dn_b s_dn vdd vss pfd_flop

* Reset both flops once both are set
xr1 r1 s_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xr2 r1 s_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xr3 r1 s_up r2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xr4 r2 s_dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* W 8: a strong rising reset narrows the spread of the pulse over corners
xr5 rst r1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr6 rst r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates
c1 r1 vss 0.5f
c2 r2 vss 0.5f
c3 rst vss 2f
.ends pfd
