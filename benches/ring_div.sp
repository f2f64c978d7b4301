* Emetra ring start, stop and divide

vdd vdd 0 {vdd}

* Drive clk_a through a kit inverter
vclk clk_src 0 pulse({vdd} 0 1n 50p 50p 10n 20n)
xclkp clk_a clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xclkn clk_a clk_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Start 0.5 ns after a falling edge, stop 0.5 ns after a rising edge, start again
vring ring_src 0 pwl(0 {vdd} 11.5n {vdd} 11.55n 0 21.5n 0 21.55n {vdd} 31.5n {vdd} 31.55n 0)
xringp ring_en ring_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xringn ring_en ring_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Ring with half-cell 0 alone
xline clk_a ring_in ring_en vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 a_d vdd 0 delay_line
xret a_d ring_in ring_en vdd 0 ring_return
xdiv_a a_d div_a vdd 0 tspc_div4
xpfd_ap pfd_a a_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpfd_an pfd_a a_d 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xstb_ap stb_a a_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstb_an stb_a a_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Open copy for the single-pulse period
vedge edge_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xedgep open_in edge_src vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xedgen open_in edge_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xopen 0 open_in vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 open_d vdd 0 delay_line
xret_open open_d open_ret vdd vdd 0 ring_return
xdiv_open open_d div_open vdd 0 tspc_div4
xpfd_openp pfd_open open_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpfd_openn pfd_open open_d 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xstb_openp stb_open open_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstb_openn stb_open open_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load the open return like the ring input
xring_in_loadp open_ret_b open_ret vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xring_in_loadn open_ret_b open_ret 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Solve with KLU, which left both figures unchanged at every corner and took 4 to 26 % less CPU time
* Note that bypass=1 garbled the single-pulse ratio at ff_hot and -40 C, so it stays off
.options klu

* Run to 120 ns, which holds 16 laps after the restart at 34 ns for a one-cell ring of up to about 5.2 ns
.tran 20p 120n

.control
set num_threads=1
run

* Take the threshold from the supply
let half = v(vdd)[0] / 2

* Time the open copy
meas tran open_line trig v(open_in) val=$&half rise=1 targ v(open_d) val=$&half rise=1 > /dev/null
meas tran open_return trig v(open_d) val=$&half rise=1 targ v(open_ret) val=$&half rise=1 > /dev/null

* Time the ring after the second start
meas tran ring_a when v(a_d)=$&half rise=1 td=34n > /dev/null
meas tran ring_b when v(a_d)=$&half rise=17 td=34n > /dev/null
meas tran div_first when v(div_a)=$&half rise=1 td=34n > /dev/null
meas tran div_last when v(div_a)=$&half rise=4 td=34n > /dev/null

* Report
let freq_mhz = 3 / (div_last - div_first) / 1e6
let ring_period_ratio = (ring_b - ring_a) / 16 / (open_line + open_return)
let one_cell_period_ns = (ring_b - ring_a) / 16 * 1e9
print freq_mhz ring_period_ratio one_cell_period_ns
.endc

.end
