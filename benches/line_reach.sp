* Emetra line reach in conversion

* The loop balances where B_d meets A_d, so at zero skew the skews it can follow run from
* -(t(B_d) - t(A_d), every half-cell bypassed) to +(t(A_d) - t(B_d), every half-cell enabled).
* Both lines run in the whole core, converting, with the enables driven by kit cells.
.include $ROOT/cells/integrator.sp
.include $ROOT/cells/emetra_core.sp

* Tighten the step control: at ngspice's defaults the reaches read 109 and 158 ps long, and at reltol 1e-4
* with the default trtol 3.6 and 3.5 ps long, against reltol 1e-5 with a 20 ps ceiling
.options klu reltol=1e-4 trtol=1

* Supplies: core, logic buffers, clock tree leaves
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vck vck 0 {vdd}

* Drive both leaves with the same 50 MHz edge through a source resistance and a kit clock buffer
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk_a clk_src clk_a_in 100
xclk_abuf clk_a_in 0 0 vck vck clk_a sky130_fd_sc_hd__clkbuf_4
rclk_b clk_src clk_b_in 100
xclk_bbuf clk_b_in 0 0 vck vck clk_b sky130_fd_sc_hd__clkbuf_4

* Bypass every half-cell for the first cycle and enable every one from 18 ns for the second
* The enables change in the low phase, while both lines are static
ven en_src 0 pwl(0 0 18n 0 18.05n {vdd})
xen0buf en_src 0 0 vdl vdl en0 sky130_fd_sc_hd__buf_1
xen1buf en_src 0 0 vdl vdl en1 sky130_fd_sc_hd__buf_1
xen2buf en_src 0 0 vdl vdl en2 sky130_fd_sc_hd__buf_1
xen3buf en_src 0 0 vdl vdl en3 sky130_fd_sc_hd__buf_1
xen4buf en_src 0 0 vdl vdl en4 sky130_fd_sc_hd__buf_1
xen5buf en_src 0 0 vdl vdl en5 sky130_fd_sc_hd__buf_1
xen6buf en_src 0 0 vdl vdl en6 sky130_fd_sc_hd__buf_1
xen7buf en_src 0 0 vdl vdl en7 sky130_fd_sc_hd__buf_1
xen8buf en_src 0 0 vdl vdl en8 sky130_fd_sc_hd__buf_1
xen9buf en_src 0 0 vdl vdl en9 sky130_fd_sc_hd__buf_1
xen10buf en_src 0 0 vdl vdl en10 sky130_fd_sc_hd__buf_1
xen11buf en_src 0 0 vdl vdl en11 sky130_fd_sc_hd__buf_1
xen12buf en_src 0 0 vdl vdl en12 sky130_fd_sc_hd__buf_1
xen13buf en_src 0 0 vdl vdl en13 sky130_fd_sc_hd__buf_1

* Hold the core in conversion with the pump parked: ring mode off, PFD held, integrator reset, trim 4
vlow low_src 0 0
vhigh high_src 0 {vdd}
xringbuf low_src 0 0 vdl vdl ring_en sky130_fd_sc_hd__buf_1
xholdbuf high_src 0 0 vdl vdl hold sky130_fd_sc_hd__buf_1
xresetbuf high_src 0 0 vdl vdl int_reset sky130_fd_sc_hd__buf_1
xtrim0buf low_src 0 0 vdl vdl trim0 sky130_fd_sc_hd__buf_1
xtrim1buf low_src 0 0 vdl vdl trim1 sky130_fd_sc_hd__buf_1
xtrim2buf high_src 0 0 vdl vdl trim2 sky130_fd_sc_hd__buf_1

xcore clk_a clk_b ring_en hold int_reset en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13
+ trim0 trim1 trim2 q0 q1 q2 q3 q4 q5 q6 ring_div vdd 0 emetra_core

* Load the comparator outputs and the divided ring as the logic does
cq0 q0 0 3f
cq1 q1 0 3f
cq2 q2 0 3f
cq3 q3 0 3f
cq4 q4 0 3f
cq5 q5 0 3f
cq6 q6 0 3f
cring_div ring_div 0 5f

.save v(vdd) v(clk_a) v(clk_b) v(xcore.a_d) v(xcore.b_d) v(en0)
.tran 10p 31n 0 100p

.control
set num_threads=1
run
rusage all

* Take the threshold from the supply
let half = v(vdd)[0] / 2

* Time B_d against A_d in each state
meas tran lag trig v(xcore.a_d) val=$&half rise=1 td=4n targ v(xcore.b_d) val=$&half rise=1 td=4n
meas tran lead trig v(xcore.b_d) val=$&half rise=1 td=24n targ v(xcore.a_d) val=$&half rise=1 td=24n

* Check that the leaves are one edge at zero skew
meas tran leaf_skew trig v(clk_a) val=$&half rise=1 targ v(clk_b) val=$&half rise=1

* Report both reaches and the line's full scale in conversion
let reach_negative_ps = lag * 1e12
let reach_positive_ps = lead * 1e12
let full_scale_conversion_ps = reach_negative_ps + reach_positive_ps
let leaf_skew_ps = leaf_skew * 1e12
print reach_negative_ps reach_positive_ps full_scale_conversion_ps leaf_skew_ps
.endc

.end
