* Emetra ring return

* The ring carries one high pulse. Each lap starts on the pulse's rising
* (leading) edge, which is the edge that the line passes in conversion, and
* the pulse's falling edge comes W later. Each half-cell therefore passes the
* timed edge long after the previous lap's falling edge, with its nodes settled
* as in conversion. ring_en's rising edge launches the first pulse.

.subckt ring_return in out ring_en vdd vss

* Gate the input with ring enable and pad the loop delay
* The return is still while ring_en is low, so it costs the converting loop nothing
* L 0.3: padding holds the ring under 800 MHz at the fast corner; the series nfets at twice the width
xa1p1 a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1p2 a1 ring_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n1 a1 in ax vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n2 ax ring_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Trigger on the rising edge and hold it while the pulse lasts
* trig = (in AND ring_en) OR pulse, so an arriving pulse narrower than W still makes a whole one
xtp1 trig a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtp2 trig pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn1 trig a1 tx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn2 tx pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Delay and invert the trigger
* b1 switches low (strong nfet, weak pfet), below the trig and pulse_b pair's midpoint,
* so trig_b is low wherever that pair could balance and the rest state is the only DC state.
* Slow devices (L 1.0) in b2 and trig_b set the pulse width W on the rising trigger, wide
* enough that the pulse outlives the line's narrowing of high pulses at every corner.
* The opposite devices are fast, so the chain recovers within one lap.
xb1p b1 trig vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1n b1 trig vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb3p trig_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb3n trig_b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Form the pulse
xcp1 pulse_b trig vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcp2 pulse_b trig_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn1 pulse_b trig cx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn2 cx trig_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Delay and invert ring_en for the start pulse, as the trigger's chain
xe1p e1 ring_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xe1n e1 ring_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe2n e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe3p en_d e2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xe3n en_d e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Form the start pulse on ring_en's rising edge
xsp1 start_b ring_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 start_b en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn1 start_b ring_en sx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn2 sx en_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Merge the start pulse and the lap pulse
xfp1 fire pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfp2 fire start_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn1 fire pulse_b fx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn2 fx start_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Gate with ring enable
xgp1 gated_b fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp2 gated_b ring_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn1 gated_b fire gx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn2 gx ring_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Drive the ring input
xop out gated_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xon out gated_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Wire estimate
cw1 a1 vss 0.5f
cw2 trig vss 1f
cw3 b1 vss 0.5f
cw4 b2 vss 0.5f
cw5 trig_b vss 0.5f
cw6 pulse_b vss 1f
cw7 e1 vss 0.5f
cw8 e2 vss 0.5f
cw9 en_d vss 0.5f
cw10 start_b vss 0.5f
cw11 fire vss 0.5f
cw12 gated_b vss 0.5f
cw13 out vss 2f

.ends
