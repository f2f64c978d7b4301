* Emetra line increments and additivity

* Cap the step at 4p, because a 6p cap moved the code-5 sum by 0.26 ps
* KLU and bypass with this cap keep every figure within 0.05 ps of a 2p run at 37 % of its CPU time
* Note that the code-5 sum also moved 0.22 ps with bypass at 2p and with KLU alone at 4p, so check it against a 2p run before changing the options
* At 2p, reltol 1e-4 moved no figure by more than 0.01 ps
.options reltol=1e-3 klu bypass=1

vdd vdd 0 {vdd}

* Drive the clock through a kit inverter
* The divider on out toggles on each rising edge and loads out differently in its two states,
* so the line's delay alternates by 0.7 ps from edge to edge at tt: every difference below is
* taken between edges of the same divider phase. Edges 1 and 2 are both all bypassed, one a phase,
* and each all-but-one setting runs two edges, of which the second is measured.
vclk clk_src 0 pwl(0.000n {vdd} 0.300n {vdd} 0.350n 0 2.450n 0 2.500n {vdd} 4.800n {vdd} 4.850n 0 6.950n 0 7.000n {vdd} 9.300n {vdd} 9.350n 0 11.450n 0 11.500n {vdd} 13.800n {vdd} 13.850n 0 15.950n 0 16.000n {vdd} 18.300n {vdd} 18.350n 0 20.450n 0 20.500n {vdd} 22.800n {vdd} 22.850n 0 24.950n 0 25.000n {vdd} 27.300n {vdd} 27.350n 0 29.450n 0 29.500n {vdd} 31.800n {vdd} 31.850n 0 33.950n 0 34.000n {vdd} 36.300n {vdd} 36.350n 0 38.450n 0 38.500n {vdd} 40.800n {vdd} 40.850n 0 42.950n 0 43.000n {vdd} 45.300n {vdd} 45.350n 0 47.450n 0 47.500n {vdd} 49.800n {vdd} 49.850n 0 51.950n 0 52.000n {vdd} 54.300n {vdd} 54.350n 0 56.450n 0 56.500n {vdd} 58.800n {vdd} 58.850n 0 60.950n 0 61.000n {vdd} 63.300n {vdd} 63.350n 0 65.450n 0 65.500n {vdd} 67.800n {vdd} 67.850n 0 69.950n 0 70.000n {vdd} 72.300n {vdd} 72.350n 0 75.800n 0 75.850n {vdd} 79.300n {vdd} 79.350n 0 82.800n 0 82.850n {vdd} 86.300n {vdd} 86.350n 0 89.800n 0 89.850n {vdd} 93.300n {vdd} 93.350n 0 96.800n 0 96.850n {vdd} 100.300n {vdd} 100.350n 0 103.800n 0 103.850n {vdd} 107.300n {vdd} 107.350n 0 110.800n 0 110.850n {vdd} 114.300n {vdd} 114.350n 0 117.800n 0 117.850n {vdd} 121.300n {vdd} 121.350n 0 124.800n 0 124.850n {vdd})
xclkp clk clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xclkn clk clk_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Step the enables while the line is static: none, none, each cell alone, all, all but 0, 6 and 13 (two edges each), code 5
ven0 en0_src 0 pwl(0.000n {vdd} 4.400n {vdd} 4.450n {vdd} 8.900n {vdd} 8.950n 0 13.400n 0 13.450n {vdd} 17.900n {vdd} 17.950n {vdd} 22.400n {vdd} 22.450n {vdd} 26.900n {vdd} 26.950n {vdd} 31.400n {vdd} 31.450n {vdd} 35.900n {vdd} 35.950n {vdd} 40.400n {vdd} 40.450n {vdd} 44.900n {vdd} 44.950n {vdd} 49.400n {vdd} 49.450n {vdd} 53.900n {vdd} 53.950n {vdd} 58.400n {vdd} 58.450n {vdd} 62.900n {vdd} 62.950n {vdd} 67.400n {vdd} 67.450n {vdd} 71.900n {vdd} 71.950n 0 78.900n 0 78.950n {vdd} 85.900n {vdd} 85.950n {vdd} 92.900n {vdd} 92.950n 0 99.900n 0 99.950n 0 106.900n 0 106.950n 0 113.900n 0 113.950n 0 120.900n 0 120.950n 0 127.550n 0 127.600n {vdd} 211.450n {vdd} 211.500n {vdd})
ven1 en1_src 0 pwl(0.000n {vdd} 4.400n {vdd} 4.450n {vdd} 8.900n {vdd} 8.950n {vdd} 13.400n {vdd} 13.450n 0 17.900n 0 17.950n {vdd} 22.400n {vdd} 22.450n {vdd} 26.900n {vdd} 26.950n {vdd} 31.400n {vdd} 31.450n {vdd} 35.900n {vdd} 35.950n {vdd} 40.400n {vdd} 40.450n {vdd} 44.900n {vdd} 44.950n {vdd} 49.400n {vdd} 49.450n {vdd} 53.900n {vdd} 53.950n {vdd} 58.400n {vdd} 58.450n {vdd} 62.900n {vdd} 62.950n {vdd} 67.400n {vdd} 67.450n {vdd} 71.900n {vdd} 71.950n 0 78.900n 0 78.950n 0 85.900n 0 85.950n 0 92.900n 0 92.950n 0 99.900n 0 99.950n 0 106.900n 0 106.950n 0 113.900n 0 113.950n 0 120.900n 0 120.950n 0 127.550n 0 127.600n {vdd} 211.450n {vdd} 211.500n {vdd})
ven2 en2_src 0 pwl(0.000n {vdd} 4.400n {vdd} 4.450n {vdd} 8.900n {vdd} 8.950n {vdd} 13.400n {vdd} 13.450n {vdd} 17.900n {vdd} 17.950n 0 22.400n 0 22.450n {vdd} 26.900n {vdd} 26.950n {vdd} 31.400n {vdd} 31.450n {vdd} 35.900n {vdd} 35.950n {vdd} 40.400n {vdd} 40.450n {vdd} 44.900n {vdd} 44.950n {vdd} 49.400n {vdd} 49.450n {vdd} 53.900n {vdd} 53.950n {vdd} 58.400n {vdd} 58.450n {vdd} 62.900n {vdd} 62.950n {vdd} 67.400n {vdd} 67.450n {vdd} 71.900n {vdd} 71.950n 0 78.900n 0 78.950n 0 85.900n 0 85.950n 0 92.900n 0 92.950n 0 99.900n 0 99.950n 0 106.900n 0 106.950n 0 113.900n 0 113.950n 0 120.900n 0 120.950n 0 127.550n 0 127.600n {vdd} 211.450n {vdd} 211.500n {vdd})
ven3 en3_src 0 pwl(0.000n {vdd} 4.400n {vdd} 4.450n {vdd} 8.900n {vdd} 8.950n {vdd} 13.400n {vdd} 13.450n {vdd} 17.900n {vdd} 17.950n {vdd} 22.400n {vdd} 22.450n 0 26.900n 0 26.950n {vdd} 31.400n {vdd} 31.450n {vdd} 35.900n {vdd} 35.950n {vdd} 40.400n {vdd} 40.450n {vdd} 44.900n {vdd} 44.950n {vdd} 49.400n {vdd} 49.450n {vdd} 53.900n {vdd} 53.950n {vdd} 58.400n {vdd} 58.450n {vdd} 62.900n {vdd} 62.950n {vdd} 67.400n {vdd} 67.450n {vdd} 71.900n {vdd} 71.950n 0 78.900n 0 78.950n 0 85.900n 0 85.950n 0 92.900n 0 92.950n 0 99.900n 0 99.950n 0 106.900n 0 106.950n 0 113.900n 0 113.950n 0 120.900n 0 120.950n {vdd} 127.550n {vdd} 127.600n {vdd} 211.450n {vdd} 211.500n {vdd})
ven4 en4_src 0 pwl(0.000n {vdd} 4.400n {vdd} 4.450n {vdd} 8.900n {vdd} 8.950n {vdd} 13.400n {vdd} 13.450n {vdd} 17.900n {vdd} 17.950n {vdd} 22.400n {vdd} 22.450n {vdd} 26.900n {vdd} 26.950n 0 31.400n 0 31.450n {vdd} 35.900n {vdd} 35.950n {vdd} 40.400n {vdd} 40.450n {vdd} 44.900n {vdd} 44.950n {vdd} 49.400n {vdd} 49.450n {vdd} 53.900n {vdd} 53.950n {vdd} 58.400n {vdd} 58.450n {vdd} 62.900n {vdd} 62.950n {vdd} 67.400n {vdd} 67.450n {vdd} 71.900n {vdd} 71.950n 0 78.900n 0 78.950n 0 85.900n 0 85.950n 0 92.900n 0 92.950n 0 99.900n 0 99.950n 0 106.900n 0 106.950n 0 113.900n 0 113.950n 0 120.900n 0 120.950n 0 127.550n 0 127.600n {vdd} 211.450n {vdd} 211.500n {vdd})
ven5 en5_src 0 pwl(0.000n {vdd} 4.400n {vdd} 4.450n {vdd} 8.900n {vdd} 8.950n {vdd} 13.400n {vdd} 13.450n {vdd} 17.900n {vdd} 17.950n {vdd} 22.400n {vdd} 22.450n {vdd} 26.900n {vdd} 26.950n {vdd} 31.400n {vdd} 31.450n 0 35.900n 0 35.950n {vdd} 40.400n {vdd} 40.450n {vdd} 44.900n {vdd} 44.950n {vdd} 49.400n {vdd} 49.450n {vdd} 53.900n {vdd} 53.950n {vdd} 58.400n {vdd} 58.450n {vdd} 62.900n {vdd} 62.950n {vdd} 67.400n {vdd} 67.450n {vdd} 71.900n {vdd} 71.950n 0 78.900n 0 78.950n 0 85.900n 0 85.950n 0 92.900n 0 92.950n 0 99.900n 0 99.950n 0 106.900n 0 106.950n 0 113.900n 0 113.950n 0 120.900n 0 120.950n 0 127.550n 0 127.600n {vdd} 211.450n {vdd} 211.500n {vdd})
ven6 en6_src 0 pwl(0.000n {vdd} 4.400n {vdd} 4.450n {vdd} 8.900n {vdd} 8.950n {vdd} 13.400n {vdd} 13.450n {vdd} 17.900n {vdd} 17.950n {vdd} 22.400n {vdd} 22.450n {vdd} 26.900n {vdd} 26.950n {vdd} 31.400n {vdd} 31.450n {vdd} 35.900n {vdd} 35.950n 0 40.400n 0 40.450n {vdd} 44.900n {vdd} 44.950n {vdd} 49.400n {vdd} 49.450n {vdd} 53.900n {vdd} 53.950n {vdd} 58.400n {vdd} 58.450n {vdd} 62.900n {vdd} 62.950n {vdd} 67.400n {vdd} 67.450n {vdd} 71.900n {vdd} 71.950n 0 78.900n 0 78.950n 0 85.900n 0 85.950n 0 92.900n 0 92.950n {vdd} 99.900n {vdd} 99.950n {vdd} 106.900n {vdd} 106.950n 0 113.900n 0 113.950n 0 120.900n 0 120.950n {vdd} 127.550n {vdd} 127.600n 0 211.450n 0 211.500n {vdd})
ven7 en7_src 0 pwl(0.000n {vdd} 4.400n {vdd} 4.450n {vdd} 8.900n {vdd} 8.950n {vdd} 13.400n {vdd} 13.450n {vdd} 17.900n {vdd} 17.950n {vdd} 22.400n {vdd} 22.450n {vdd} 26.900n {vdd} 26.950n {vdd} 31.400n {vdd} 31.450n {vdd} 35.900n {vdd} 35.950n {vdd} 40.400n {vdd} 40.450n 0 44.900n 0 44.950n {vdd} 49.400n {vdd} 49.450n {vdd} 53.900n {vdd} 53.950n {vdd} 58.400n {vdd} 58.450n {vdd} 62.900n {vdd} 62.950n {vdd} 67.400n {vdd} 67.450n {vdd} 71.900n {vdd} 71.950n 0 78.900n 0 78.950n 0 85.900n 0 85.950n 0 92.900n 0 92.950n 0 99.900n 0 99.950n 0 106.900n 0 106.950n 0 113.900n 0 113.950n 0 120.900n 0 120.950n 0 127.550n 0 127.600n {vdd} 211.450n {vdd} 211.500n {vdd})
ven8 en8_src 0 pwl(0.000n {vdd} 4.400n {vdd} 4.450n {vdd} 8.900n {vdd} 8.950n {vdd} 13.400n {vdd} 13.450n {vdd} 17.900n {vdd} 17.950n {vdd} 22.400n {vdd} 22.450n {vdd} 26.900n {vdd} 26.950n {vdd} 31.400n {vdd} 31.450n {vdd} 35.900n {vdd} 35.950n {vdd} 40.400n {vdd} 40.450n {vdd} 44.900n {vdd} 44.950n 0 49.400n 0 49.450n {vdd} 53.900n {vdd} 53.950n {vdd} 58.400n {vdd} 58.450n {vdd} 62.900n {vdd} 62.950n {vdd} 67.400n {vdd} 67.450n {vdd} 71.900n {vdd} 71.950n 0 78.900n 0 78.950n 0 85.900n 0 85.950n 0 92.900n 0 92.950n 0 99.900n 0 99.950n 0 106.900n 0 106.950n 0 113.900n 0 113.950n 0 120.900n 0 120.950n {vdd} 127.550n {vdd} 127.600n {vdd} 211.450n {vdd} 211.500n {vdd})
ven9 en9_src 0 pwl(0.000n {vdd} 4.400n {vdd} 4.450n {vdd} 8.900n {vdd} 8.950n {vdd} 13.400n {vdd} 13.450n {vdd} 17.900n {vdd} 17.950n {vdd} 22.400n {vdd} 22.450n {vdd} 26.900n {vdd} 26.950n {vdd} 31.400n {vdd} 31.450n {vdd} 35.900n {vdd} 35.950n {vdd} 40.400n {vdd} 40.450n {vdd} 44.900n {vdd} 44.950n {vdd} 49.400n {vdd} 49.450n 0 53.900n 0 53.950n {vdd} 58.400n {vdd} 58.450n {vdd} 62.900n {vdd} 62.950n {vdd} 67.400n {vdd} 67.450n {vdd} 71.900n {vdd} 71.950n 0 78.900n 0 78.950n 0 85.900n 0 85.950n 0 92.900n 0 92.950n 0 99.900n 0 99.950n 0 106.900n 0 106.950n 0 113.900n 0 113.950n 0 120.900n 0 120.950n 0 127.550n 0 127.600n {vdd} 211.450n {vdd} 211.500n {vdd})
ven10 en10_src 0 pwl(0.000n {vdd} 4.400n {vdd} 4.450n {vdd} 8.900n {vdd} 8.950n {vdd} 13.400n {vdd} 13.450n {vdd} 17.900n {vdd} 17.950n {vdd} 22.400n {vdd} 22.450n {vdd} 26.900n {vdd} 26.950n {vdd} 31.400n {vdd} 31.450n {vdd} 35.900n {vdd} 35.950n {vdd} 40.400n {vdd} 40.450n {vdd} 44.900n {vdd} 44.950n {vdd} 49.400n {vdd} 49.450n {vdd} 53.900n {vdd} 53.950n 0 58.400n 0 58.450n {vdd} 62.900n {vdd} 62.950n {vdd} 67.400n {vdd} 67.450n {vdd} 71.900n {vdd} 71.950n 0 78.900n 0 78.950n 0 85.900n 0 85.950n 0 92.900n 0 92.950n 0 99.900n 0 99.950n 0 106.900n 0 106.950n 0 113.900n 0 113.950n 0 120.900n 0 120.950n {vdd} 127.550n {vdd} 127.600n {vdd} 211.450n {vdd} 211.500n {vdd})
ven11 en11_src 0 pwl(0.000n {vdd} 4.400n {vdd} 4.450n {vdd} 8.900n {vdd} 8.950n {vdd} 13.400n {vdd} 13.450n {vdd} 17.900n {vdd} 17.950n {vdd} 22.400n {vdd} 22.450n {vdd} 26.900n {vdd} 26.950n {vdd} 31.400n {vdd} 31.450n {vdd} 35.900n {vdd} 35.950n {vdd} 40.400n {vdd} 40.450n {vdd} 44.900n {vdd} 44.950n {vdd} 49.400n {vdd} 49.450n {vdd} 53.900n {vdd} 53.950n {vdd} 58.400n {vdd} 58.450n 0 62.900n 0 62.950n {vdd} 67.400n {vdd} 67.450n {vdd} 71.900n {vdd} 71.950n 0 78.900n 0 78.950n 0 85.900n 0 85.950n 0 92.900n 0 92.950n 0 99.900n 0 99.950n 0 106.900n 0 106.950n 0 113.900n 0 113.950n 0 120.900n 0 120.950n 0 127.550n 0 127.600n {vdd} 211.450n {vdd} 211.500n {vdd})
ven12 en12_src 0 pwl(0.000n {vdd} 4.400n {vdd} 4.450n {vdd} 8.900n {vdd} 8.950n {vdd} 13.400n {vdd} 13.450n {vdd} 17.900n {vdd} 17.950n {vdd} 22.400n {vdd} 22.450n {vdd} 26.900n {vdd} 26.950n {vdd} 31.400n {vdd} 31.450n {vdd} 35.900n {vdd} 35.950n {vdd} 40.400n {vdd} 40.450n {vdd} 44.900n {vdd} 44.950n {vdd} 49.400n {vdd} 49.450n {vdd} 53.900n {vdd} 53.950n {vdd} 58.400n {vdd} 58.450n {vdd} 62.900n {vdd} 62.950n 0 67.400n 0 67.450n {vdd} 71.900n {vdd} 71.950n 0 78.900n 0 78.950n 0 85.900n 0 85.950n 0 92.900n 0 92.950n 0 99.900n 0 99.950n 0 106.900n 0 106.950n 0 113.900n 0 113.950n 0 120.900n 0 120.950n 0 127.550n 0 127.600n {vdd} 211.450n {vdd} 211.500n {vdd})
ven13 en13_src 0 pwl(0.000n {vdd} 4.400n {vdd} 4.450n {vdd} 8.900n {vdd} 8.950n {vdd} 13.400n {vdd} 13.450n {vdd} 17.900n {vdd} 17.950n {vdd} 22.400n {vdd} 22.450n {vdd} 26.900n {vdd} 26.950n {vdd} 31.400n {vdd} 31.450n {vdd} 35.900n {vdd} 35.950n {vdd} 40.400n {vdd} 40.450n {vdd} 44.900n {vdd} 44.950n {vdd} 49.400n {vdd} 49.450n {vdd} 53.900n {vdd} 53.950n {vdd} 58.400n {vdd} 58.450n {vdd} 62.900n {vdd} 62.950n {vdd} 67.400n {vdd} 67.450n 0 71.900n 0 71.950n 0 78.900n 0 78.950n 0 85.900n 0 85.950n 0 92.900n 0 92.950n 0 99.900n 0 99.950n 0 106.900n 0 106.950n {vdd} 113.900n {vdd} 113.950n {vdd} 120.900n {vdd} 120.950n 0 127.550n 0 127.600n {vdd} 211.450n {vdd} 211.500n {vdd})
xen0p en0 en0_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen0n en0 en0_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1p en1 en1_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen1n en1 en1_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2p en2 en2_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen2n en2 en2_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3p en3 en3_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen3n en3 en3_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen4p en4 en4_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen4n en4 en4_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen5p en5 en5_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen5n en5 en5_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen6p en6 en6_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen6n en6 en6_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen7p en7 en7_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen7n en7 en7_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen8p en8 en8_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen8n en8 en8_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen9p en9 en9_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen9n en9 en9_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen10p en10 en10_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen10n en10 en10_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen11p en11 en11_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen11n en11 en11_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen12p en12 en12_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen12n en12 en12_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen13p en13 en13_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen13n en13 en13_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Start and stop the ring twice, cell 6 alone and then all bypassed
* Keep each window 80 ns long, because 19 laps of the one-cell ring take about 70 ns at ss_cold
* Keep 7 ns between the windows, so the slow line drains before the restart and the bypass ring carries one pulse
vring ring_src 0 pwl(0.000n {vdd} 128.150n {vdd} 128.200n 0 208.150n 0 208.200n {vdd} 215.150n {vdd} 215.200n 0 295.150n 0 295.200n {vdd})
xringp ring_en ring_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xringn ring_en ring_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Line under test, closed through its ring return
xline clk ring_in ring_en en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 out vdd 0 delay_line
xret out ring_in ring_en vdd 0 ring_return

* Load the output like the core
xdiv out div vdd 0 tspc_div4
xpfdp pfd out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpfdn pfd out 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xstbp stb out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstbn stb out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimate
cwire out 0 8f

.tran 4p 295.35n

.control
set num_threads=1
run

* Take the threshold from the supply
let half = v(vdd)[0] / 2

* Measure each configuration: dr0 and dr0b are the all-bypassed edges of the two divider phases
meas tran dr0 trig v(clk) val=$&half rise=1 targ v(out) val=$&half rise=1 > /dev/null
meas tran df0 trig v(clk) val=$&half fall=1 targ v(out) val=$&half fall=1 > /dev/null
meas tran dr0b trig v(clk) val=$&half rise=2 targ v(out) val=$&half rise=2 > /dev/null
meas tran df0b trig v(clk) val=$&half fall=2 targ v(out) val=$&half fall=2 > /dev/null
meas tran dr1 trig v(clk) val=$&half rise=3 targ v(out) val=$&half rise=3 > /dev/null
meas tran df1 trig v(clk) val=$&half fall=3 targ v(out) val=$&half fall=3 > /dev/null
meas tran dr2 trig v(clk) val=$&half rise=4 targ v(out) val=$&half rise=4 > /dev/null
meas tran df2 trig v(clk) val=$&half fall=4 targ v(out) val=$&half fall=4 > /dev/null
meas tran dr3 trig v(clk) val=$&half rise=5 targ v(out) val=$&half rise=5 > /dev/null
meas tran df3 trig v(clk) val=$&half fall=5 targ v(out) val=$&half fall=5 > /dev/null
meas tran dr4 trig v(clk) val=$&half rise=6 targ v(out) val=$&half rise=6 > /dev/null
meas tran df4 trig v(clk) val=$&half fall=6 targ v(out) val=$&half fall=6 > /dev/null
meas tran dr5 trig v(clk) val=$&half rise=7 targ v(out) val=$&half rise=7 > /dev/null
meas tran df5 trig v(clk) val=$&half fall=7 targ v(out) val=$&half fall=7 > /dev/null
meas tran dr6 trig v(clk) val=$&half rise=8 targ v(out) val=$&half rise=8 > /dev/null
meas tran df6 trig v(clk) val=$&half fall=8 targ v(out) val=$&half fall=8 > /dev/null
meas tran dr7 trig v(clk) val=$&half rise=9 targ v(out) val=$&half rise=9 > /dev/null
meas tran df7 trig v(clk) val=$&half fall=9 targ v(out) val=$&half fall=9 > /dev/null
meas tran dr8 trig v(clk) val=$&half rise=10 targ v(out) val=$&half rise=10 > /dev/null
meas tran df8 trig v(clk) val=$&half fall=10 targ v(out) val=$&half fall=10 > /dev/null
meas tran dr9 trig v(clk) val=$&half rise=11 targ v(out) val=$&half rise=11 > /dev/null
meas tran df9 trig v(clk) val=$&half fall=11 targ v(out) val=$&half fall=11 > /dev/null
meas tran dr10 trig v(clk) val=$&half rise=12 targ v(out) val=$&half rise=12 > /dev/null
meas tran df10 trig v(clk) val=$&half fall=12 targ v(out) val=$&half fall=12 > /dev/null
meas tran dr11 trig v(clk) val=$&half rise=13 targ v(out) val=$&half rise=13 > /dev/null
meas tran df11 trig v(clk) val=$&half fall=13 targ v(out) val=$&half fall=13 > /dev/null
meas tran dr12 trig v(clk) val=$&half rise=14 targ v(out) val=$&half rise=14 > /dev/null
meas tran df12 trig v(clk) val=$&half fall=14 targ v(out) val=$&half fall=14 > /dev/null
meas tran dr13 trig v(clk) val=$&half rise=15 targ v(out) val=$&half rise=15 > /dev/null
meas tran df13 trig v(clk) val=$&half fall=15 targ v(out) val=$&half fall=15 > /dev/null
meas tran dr14 trig v(clk) val=$&half rise=16 targ v(out) val=$&half rise=16 > /dev/null
meas tran df14 trig v(clk) val=$&half fall=16 targ v(out) val=$&half fall=16 > /dev/null
meas tran dr15 trig v(clk) val=$&half rise=17 targ v(out) val=$&half rise=17 > /dev/null
meas tran df15 trig v(clk) val=$&half fall=17 targ v(out) val=$&half fall=17 > /dev/null
meas tran dr16 trig v(clk) val=$&half rise=19 targ v(out) val=$&half rise=19 > /dev/null
meas tran df16 trig v(clk) val=$&half fall=19 targ v(out) val=$&half fall=19 > /dev/null
meas tran dr17 trig v(clk) val=$&half rise=21 targ v(out) val=$&half rise=21 > /dev/null
meas tran df17 trig v(clk) val=$&half fall=21 targ v(out) val=$&half fall=21 > /dev/null
meas tran dr18 trig v(clk) val=$&half rise=23 targ v(out) val=$&half rise=23 > /dev/null
meas tran df18 trig v(clk) val=$&half fall=23 targ v(out) val=$&half fall=23 > /dev/null
meas tran dr19 trig v(clk) val=$&half rise=24 targ v(out) val=$&half rise=24 > /dev/null
meas tran df19 trig v(clk) val=$&half fall=24 targ v(out) val=$&half fall=24 > /dev/null

* Average 16 ring periods
meas tran ring6_a when v(out)=$&half rise=3 td=128.150n > /dev/null
meas tran ring6_b when v(out)=$&half rise=19 td=128.150n > /dev/null
meas tran ring0_a when v(out)=$&half rise=3 td=215.150n > /dev/null
meas tran ring0_b when v(out)=$&half rise=19 td=215.150n > /dev/null

* Sum the single increments
let inc_r = 0
let inc_f = 0
let inc_r = inc_r + dr1 - dr0
let inc_f = inc_f + df1 - df0
let inc_r = inc_r + dr2 - dr0b
let inc_f = inc_f + df2 - df0b
let inc_r = inc_r + dr3 - dr0
let inc_f = inc_f + df3 - df0
let inc_r = inc_r + dr4 - dr0b
let inc_f = inc_f + df4 - df0b
let inc_r = inc_r + dr5 - dr0
let inc_f = inc_f + df5 - df0
let inc_r = inc_r + dr6 - dr0b
let inc_f = inc_f + df6 - df0b
let inc_r = inc_r + dr7 - dr0
let inc_f = inc_f + df7 - df0
let inc_r = inc_r + dr8 - dr0b
let inc_f = inc_f + df8 - df0b
let inc_r = inc_r + dr9 - dr0
let inc_f = inc_f + df9 - df0
let inc_r = inc_r + dr10 - dr0b
let inc_f = inc_f + df10 - df0b
let inc_r = inc_r + dr11 - dr0
let inc_f = inc_f + df11 - df0
let inc_r = inc_r + dr12 - dr0b
let inc_f = inc_f + df12 - df0b
let inc_r = inc_r + dr13 - dr0
let inc_f = inc_f + df13 - df0
let inc_r = inc_r + dr14 - dr0b
let inc_f = inc_f + df14 - df0b
let inc_rise_ps = inc_r / 14 * 1e12
let inc_fall_ps = inc_f / 14 * 1e12
let d_none_ns = dr0 * 1e9

* Compare alone with all others enabled
let dev0 = abs((dr1 - dr0) - (dr15 - dr16))
let dev6 = abs((dr7 - dr0) - (dr15 - dr17))
let dev13 = abs((dr14 - dr0b) - (dr15 - dr18))
let r1_dev_ps = dev0
if dev6 > r1_dev_ps
  let r1_dev_ps = dev6
end
if dev13 > r1_dev_ps
  let r1_dev_ps = dev13
end
let r1_dev_ps = r1_dev_ps * 1e12

* Check a scattered code 5 set
let code5_sum = dr14 + dr1 + dr8 + dr6 + dr12 + dr3 + dr10 + dr5 + dr13 + dr2 - 4 * dr0 - 6 * dr0b
let r1_code5_dev_ps = abs(dr19 - dr0b - code5_sum) * 1e12

* Compare the ring increment of cell 6
let ring_inc = ((ring6_b - ring6_a) - (ring0_b - ring0_a)) / 16
let r2_ring_dev_ps = abs(ring_inc - (dr7 - dr0)) * 1e12

* Report
print inc_rise_ps inc_fall_ps d_none_ns r1_dev_ps r1_code5_dev_ps

* Withhold the ring figure when its 16 laps overran a window, so a slower ring fails the run rather than misreads
let overrun = 0
if ring6_b > 208.15e-9
  let overrun = 1
end
if ring0_b > 295.15e-9
  let overrun = 1
end
if overrun > 0
  echo "line_add: the ring's 16 laps overran their window, no r2_ring_dev_ps"
else
  print r2_ring_dev_ps
end
.endc

.end
