* Emetra delay line

.subckt delay_line_half in out en vdd vss

* Invert enable
xenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Buffer the input
* The input sees this gate alone in both states, so the previous cell's load never depends on en
xap a in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xan a in vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82

* Delay pair
* L 0.2 on both: matched length above minimum, sets the increment
* P/N 0.94/0.54: balances the rising and falling increments
xbp b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.94 l=0.2 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xbn b a vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=0.2 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
* W 1.89/1.26: matches the edge at out to the bypass edge, so neighbouring increments add
xcp c b vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.2 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xcn c b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Select delayed edge or bypass
xtdp c en_b out vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtdn c en out vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtbp a en out vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtbn a en_b out vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Wire estimate
cw1 a vss 1f
cw2 b vss 0.5f
cw3 c vss 0.5f
cw4 en_b vss 1f
cw5 out vss 1f

.ends

.subckt delay_line clk_in ring_in ring_en en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 out vdd vss

* Invert ring enable
xrep ring_en_b ring_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xren ring_en_b ring_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate clock and ring input
xcp1 clk_n clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcp2 clk_n ring_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn1 clk_n clk_in cx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn2 cx ring_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp1 ring_n ring_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp2 ring_n ring_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn1 ring_n ring_in gx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn2 gx ring_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp1 mux clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp2 mux ring_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1 mux clk_n mx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 mx ring_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Drive the first cell through a closed gate pair, like a cell output
xib1p mux_b mux vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xib1n mux_b mux vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xib2p c0_drive mux_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xib2n c0_drive mux_b vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xitp c0_drive vss c0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xitn c0_drive vdd c0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Half-cells
xh0 c0 c1 en0 vdd vss delay_line_half
xh1 c1 c2 en1 vdd vss delay_line_half
xh2 c2 c3 en2 vdd vss delay_line_half
xh3 c3 c4 en3 vdd vss delay_line_half
xh4 c4 c5 en4 vdd vss delay_line_half
xh5 c5 c6 en5 vdd vss delay_line_half
xh6 c6 c7 en6 vdd vss delay_line_half
xh7 c7 c8 en7 vdd vss delay_line_half
xh8 c8 c9 en8 vdd vss delay_line_half
xh9 c9 c10 en9 vdd vss delay_line_half
xh10 c10 c11 en10 vdd vss delay_line_half
xh11 c11 c12 en11 vdd vss delay_line_half
xh12 c12 c13 en12 vdd vss delay_line_half
xh13 c13 c14 en13 vdd vss delay_line_half

* Drive the output
xob1p c14_b c14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xob1n c14_b c14 vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xob2p out c14_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xob2n out c14_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* Wire estimate
cwc0 c0 vss 1f
cwc1 c1 vss 1f
cwc2 c2 vss 1f
cwc3 c3 vss 1f
cwc4 c4 vss 1f
cwc5 c5 vss 1f
cwc6 c6 vss 1f
cwc7 c7 vss 1f
cwc8 c8 vss 1f
cwc9 c9 vss 1f
cwc10 c10 vss 1f
cwc11 c11 vss 1f
cwc12 c12 vss 1f
cwc13 c13 vss 1f
cwc14 c14 vss 1f
cwm1 clk_n vss 0.5f
cwm2 ring_n vss 0.5f
cwm3 mux vss 0.5f
cwm4 mux_b vss 0.5f
cwm6 c0_drive vss 1f
cwm5 ring_en_b vss 1f
cwo1 c14_b vss 1f
cwo2 out vss 2f

.ends
