* Emetra delay line
* Drawn by layout/delay_line.py; the extraction carries its wire loads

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

* Half-cells, with a dummy at each end so that cells 0 and 13 see the same neighbours as the rest
* Each dummy has its input on VSS and its enable on VDD, and its output is left open
xhdl vss dummy_l vdd vdd vss delay_line_half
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
xhdr vss dummy_r vdd vdd vss delay_line_half

* Drive the output
xob1p c14_b c14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xob1n c14_b c14 vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xob2p out c14_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xob2n out c14_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

.ends
