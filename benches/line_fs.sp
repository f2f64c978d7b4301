* Emetra drawn line full scale

* Full scale is the rising-edge delay with all 14 half-cells enabled less the delay with all
* bypassed, in one pass: the first rising edge runs with every cell enabled, the second with
* every cell bypassed, and the enables change while the line is static.
.options reltol=1e-4 klu

vdd vdd 0 {vdd}

* Drive the clock through a kit inverter, 50 MHz, 50 ps edges
vclk clk_src 0 pulse({vdd} 0 1n 50p 50p 10n 20n)
xclkp clk clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xclkn clk clk_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Enable every half-cell for the first rising edge, bypass all from 16 ns
ven en_src 0 pwl(0 0 16n 0 16.05n {vdd})
xenp en en_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn en en_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Line under test, its ring gated off, loaded as in the core by the gates that its output drives:
* the ring return's first inverter, the divider's four clock gates, the PFD and strobe inputs, and
* the wire across the core. These are kit devices of the blocks' sizes, because the blocks are not
* drawn yet and this configuration simulates only drawn cells.
xline clk 0 0 en en en en en en en en en en en en en en out vdd 0 delay_line
xretp ret out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xretn ret out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiv1p div1 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdiv1n div1 out 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdiv2p div2 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdiv2n div2 out 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpfdp pfd out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpfdn pfd out 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xstbp stb out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstbn stb out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire out 0 8f

.tran 2p 26n 0 2p

* Time the two rising edges from the clock at the line's input
.meas tran d_all trig v(clk) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran d_none trig v(clk) val={vdd/2} rise=2 targ v(out) val={vdd/2} rise=2
.meas tran full_scale_ps param='(d_all - d_none) * 1e12'
.meas tran d_none_ps param='d_none * 1e12'

.end
