* Emetra delay line

.subckt delay_line_half in out en vdd vss

* Buffer enable both ways
* The TG gates are held from inside the cell, so an edge through the TGs can't kick the enable net of the logic
xe1p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xe1n en_b en vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xe2p en_t en_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xe2n en_t en_b vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66

* Buffer the input
* The input sees this gate alone in both states, so the previous cell's load never depends on en
* W 11.76/7.84: area for the 0.6 ps sigma of a bypass stage, which this inverter dominates
xap a in vdd vdd sky130_fd_pr__pfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xan a in vss vss sky130_fd_pr__nfet_01v8 w=7.84 l=0.15 ad=2.274 as=2.274 pd=16.26 ps=16.26

* Delay pair
* b is half of c and both stages carry about the same load, so the rising and falling increments track over corners
* c has the W/L of the input buffer, so the edge at out is the same whether the cell is enabled or bypassed
* L 0.21 on b trims the increment to 101.6 ps, W sets the half-cell sigma
xbp b a vdd vdd sky130_fd_pr__pfet_01v8 w=7.84 l=0.21 ad=2.274 as=2.274 pd=16.26 ps=16.26
xbn b a vss vss sky130_fd_pr__nfet_01v8 w=5.23 l=0.21 ad=1.517 as=1.517 pd=11.04 ps=11.04
xcp c b vdd vdd sky130_fd_pr__pfet_01v8 w=15.68 l=0.205 ad=4.547 as=4.547 pd=31.94 ps=31.94
xcn c b vss vss sky130_fd_pr__nfet_01v8 w=10.45 l=0.205 ad=3.03 as=3.03 pd=21.48 ps=21.48
* Load c as b loads the input buffer
xdp dummy c vdd vdd sky130_fd_pr__pfet_01v8 w=7.84 l=0.21 ad=2.274 as=2.274 pd=16.26 ps=16.26
xdn dummy c vss vss sky130_fd_pr__nfet_01v8 w=5.23 l=0.21 ad=1.517 as=1.517 pd=11.04 ps=11.04

* Select delayed edge or bypass
xtdp c en_b out vdd sky130_fd_pr__pfet_01v8 w=8.82 l=0.15 ad=2.558 as=2.558 pd=18.22 ps=18.22
xtdn c en_t out vss sky130_fd_pr__nfet_01v8 w=8.82 l=0.15 ad=2.558 as=2.558 pd=18.22 ps=18.22
xtbp a en_t out vdd sky130_fd_pr__pfet_01v8 w=8.82 l=0.15 ad=2.558 as=2.558 pd=18.22 ps=18.22
xtbn a en_b out vss sky130_fd_pr__nfet_01v8 w=8.82 l=0.15 ad=2.558 as=2.558 pd=18.22 ps=18.22

* Wire estimate
cw1 a vss 2f
cw2 b vss 1f
cw3 c vss 2f
cw4 en_b vss 1f
cw5 en_t vss 1f
cw6 out vss 2f

.ends

.subckt delay_line clk_in ring_in ring_en en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 out vdd vss

* Invert ring enable
xrep ring_en_b ring_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xren ring_en_b ring_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Gate clock and ring input
* Sized with the half-cells, since these stages sit in the bypass path of both lines
xcp1 clk_n clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xcp2 clk_n ring_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xcn1 clk_n clk_in cx vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xcn2 cx ring_en_b vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xgp1 ring_n ring_in vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xgp2 ring_n ring_en vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xgn1 ring_n ring_in gx vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xgn2 gx ring_en vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xmp1 mux clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xmp2 mux ring_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xmn1 mux clk_n mx vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xmn2 mx ring_n vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34

* Drive the first cell through a closed gate pair, like a cell output
xib1p mux_b mux vdd vdd sky130_fd_pr__pfet_01v8 w=8.82 l=0.15 ad=2.558 as=2.558 pd=18.22 ps=18.22
xib1n mux_b mux vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xib2p c0_drive mux_b vdd vdd sky130_fd_pr__pfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xib2n c0_drive mux_b vss vss sky130_fd_pr__nfet_01v8 w=7.84 l=0.15 ad=2.274 as=2.274 pd=16.26 ps=16.26
xitp c0_drive vss c0 vdd sky130_fd_pr__pfet_01v8 w=8.82 l=0.15 ad=2.558 as=2.558 pd=18.22 ps=18.22
xitn c0_drive vdd c0 vss sky130_fd_pr__nfet_01v8 w=8.82 l=0.15 ad=2.558 as=2.558 pd=18.22 ps=18.22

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
xob1p c14_b c14 vdd vdd sky130_fd_pr__pfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xob1n c14_b c14 vss vss sky130_fd_pr__nfet_01v8 w=7.84 l=0.15 ad=2.274 as=2.274 pd=16.26 ps=16.26
xob2p out c14_b vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
xob2n out c14_b vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66

* Wire estimate
cwc0 c0 vss 2f
cwc1 c1 vss 2f
cwc2 c2 vss 2f
cwc3 c3 vss 2f
cwc4 c4 vss 2f
cwc5 c5 vss 2f
cwc6 c6 vss 2f
cwc7 c7 vss 2f
cwc8 c8 vss 2f
cwc9 c9 vss 2f
cwc10 c10 vss 2f
cwc11 c11 vss 2f
cwc12 c12 vss 2f
cwc13 c13 vss 2f
cwc14 c14 vss 2f
cwm1 clk_n vss 1f
cwm2 ring_n vss 1f
cwm3 mux vss 1f
cwm4 mux_b vss 1f
cwm5 ring_en_b vss 1f
cwm6 c0_drive vss 2f
cwo1 c14_b vss 2f
cwo2 out vss 2f

.ends
