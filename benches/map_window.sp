* Emetra mapping window

.include $ROOT/cells/emetra_core.sp

* Tighten reltol to 1e-4, because at the default one code's delay scattered by 26 ps from cycle to cycle
* The looser abstol and vntol saved about a sixth of the CPU time and moved no delay by more than 0.5 ps
.options klu reltol=1e-4 abstol=1e-9 vntol=1e-4

* Supplies: core, logic buffers, clock tree leaf
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vck vck 0 {vdd}

* Drive clk_a from a clock-tree leaf, 50 MHz, high for 11 ns
* Start high so that the comparators track in the operating point, and fall at 1 ns for a first decision before cycle 0 at 15 ns
vclk_a clk_a_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0
+ 15n 0 15.1n {vdd} 26n {vdd} 26.1n 0
+ 35n 0 35.1n {vdd} 46n {vdd} 46.1n 0
+ 55n 0 55.1n {vdd} 66n {vdd} 66.1n 0
+ 75n 0 75.1n {vdd} 86n {vdd} 86.1n 0
+ 95n 0 95.1n {vdd} 106n {vdd} 106.1n 0
+ 115n 0 115.1n {vdd} 126n {vdd} 126.1n 0
+ 135n 0 135.1n {vdd} 146n {vdd} 146.1n 0
+ 155n 0 155.1n {vdd} 166n {vdd} 166.1n 0
+ 175n 0 175.1n {vdd} 186n {vdd} 186.1n 0)
rclk_a clk_a_src clk_a_in 100
xclk_abuf clk_a_in 0 0 vck vck clk_a sky130_fd_sc_hd__clkbuf_4

* Variable line with its core loads, ring mode off
xline clk_a ring_a 0 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 a_d vdd 0 delay_line
xreturn a_d ring_a 0 vdd 0 ring_return
xdivider a_d ring_div vdd 0 tspc_div4
xpfd a_d 0 vdd up up_b dn dn_b vdd 0 pfd
ca_d a_d 0 8f

* Strobe the quantizer on the falling edge of A_d, as in the core
xstrobe a_d strobe vdd 0 emetra_strobe
cstrobe strobe 0 10f
xquantizer vin strobe q0 q1 q2 q3 q4 q5 q6 vcm vdd 0 quantizer

* Set vin from the tap between codes 6 and 7, read in the same run
* The count of ones goes from 6 to 7 when vin falls below tap0, the lowest tap
* Decide 0 before cycle 0, 6 in cycles 0 to 2, 7 in cycles 3 to 6 and 6 in cycles 7 and 8, 1 mV from tap0
vstep step 0 pwl(0 0.6 18n 0.6 19n 1m 78n 1m 79n -1m 158n -1m 159n 1m)
eset vset step xquantizer.tap0 0 1

* Feed vin through the integrator's output impedance and capacitance
rvin vset vin 1k
xcvin vin 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
cvin vin 0 10f

* Load each comparator output with a mapping gate
xload0 q0 0 0 vdl vdl q0_b sky130_fd_sc_hd__inv_1
xload1 q1 0 0 vdl vdl q1_b sky130_fd_sc_hd__inv_1
xload2 q2 0 0 vdl vdl q2_b sky130_fd_sc_hd__inv_1
xload3 q3 0 0 vdl vdl q3_b sky130_fd_sc_hd__inv_1
xload4 q4 0 0 vdl vdl q4_b sky130_fd_sc_hd__inv_1
xload5 q5 0 0 vdl vdl q5_b sky130_fd_sc_hd__inv_1
xload6 q6 0 0 vdl vdl q6_b sky130_fd_sc_hd__inv_1

* Map the comparators to enables in Icarus, delayed by the ss_cold budget of 3 ns
* The vvp comes from make build, and a missing file stops the run
* Delay the outputs in d_cosim rather than in the logic, because an output that Icarus schedules makes ngspice cut its step back behind the logic's time, and the shim's time reversal error voids the run
* Icarus takes a vector's nodes most significant bit first, so en13 comes first
alogic_in [q6 q5 q4 q3 q2 q1 q0] [dq6 dq5 dq4 dq3 dq2 dq1 dq0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [dq6 dq5 dq4 dq3 dq2 dq1 dq0] [den13 den12 den11 den10 den9 den8 den7 den6 den5 den4 den3 den2 den1 den0] mapping
.model mapping d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/emetra_map_window_cosim.vvp"] delay=3n
alogic_out [den13 den12 den11 den10 den9 den8 den7 den6 den5 den4 den3 den2 den1 den0] [en13_src en12_src en11_src en10_src en9_src en8_src en7_src en6_src en5_src en4_src en3_src en2_src en1_src en0_src] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p input_load=1f

* Buffer each enable into the line
xen0buf en0_src 0 0 vdl vdl en0 sky130_fd_sc_hd__buf_1
xen1buf en1_src 0 0 vdl vdl en1 sky130_fd_sc_hd__buf_1
xen2buf en2_src 0 0 vdl vdl en2 sky130_fd_sc_hd__buf_1
xen3buf en3_src 0 0 vdl vdl en3 sky130_fd_sc_hd__buf_1
xen4buf en4_src 0 0 vdl vdl en4 sky130_fd_sc_hd__buf_1
xen5buf en5_src 0 0 vdl vdl en5 sky130_fd_sc_hd__buf_1
xen6buf en6_src 0 0 vdl vdl en6 sky130_fd_sc_hd__buf_1
xen7buf en7_src 0 0 vdl vdl en7 sky130_fd_sc_hd__buf_1
xen8buf en8_src 0 0 vdl vdl en8 sky130_fd_sc_hd__buf_1
xen9buf en9_src 0 0 vdl vdl en9 sky130_fd_sc_hd__buf_1
xen10buf en10_src 0 0 vdl vdl en10 sky130_fd_sc_hd__buf_1
xen11buf en11_src 0 0 vdl vdl en11 sky130_fd_sc_hd__buf_1
xen12buf en12_src 0 0 vdl vdl en12 sky130_fd_sc_hd__buf_1
xen13buf en13_src 0 0 vdl vdl en13 sky130_fd_sc_hd__buf_1

* Keep only what is measured
.save v(vdd) v(clk_a) v(a_d) v(strobe) v(xline.c0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10) v(en11) v(en12) v(en13)

.control
set num_threads=1
tran 10p 195n 0 100p
rusage all

* Take the threshold from the supply
let half = v(vdd)[0] / 2
let npt = length(time)
let ta = time[0,npt-2]
let tb = time[1,npt-1]
let tm = (ta + tb) / 2

* Time each cycle from its clock edge
* Unlet each measure after use, so that a failed one stops the run instead of reusing the last cycle's value
let delay = vector(9) * 0
let code = vector(9) * 0
let above = v(a_d) gt half
let toggles = abs(above[1,npt-1] - above[0,npt-2])

* Count A_d crossings before cycle 0 beyond the one fall from the operating point
let crossings = mean(toggles * (tm lt 15n)) * (npt - 1)
let extra = abs(floor(crossings + 0.5) - 1)
let k = 0
while k lt 9
  let edge = 15n + k * 20n
  let edge_next = edge + 20n

  * Take the delay from one trig and targ measure, since ngspice keeps a measured time to about seven digits
  meas tran line_delay trig v(clk_a) val=$&half rise=1 td=$&edge targ v(a_d) val=$&half rise=1 td=$&edge > /dev/null
  let delay[k] = line_delay

  * Count A_d crossings in the cycle beyond one rise and one fall
  let crossings = mean(toggles * (tm ge edge) * (tm lt edge_next)) * (npt - 1)
  let extra = extra + abs(floor(crossings + 0.5) - 2)

  * Read the decision just before the next edge
  let sample = edge_next - 0.5n
  let ones = 0
  let bit = 0
  while bit lt 7
    set b = "$&bit"
    meas tran level find v(q$b) at=$&sample > /dev/null
    let ones = ones + (level gt half)
    unlet level
    let bit = bit + 1
  end
  let code[k] = ones
  unlet line_delay
  let k = k + 1
end

* Check the decisions against the schedule of vin
let planned = vector(9) * 0 + 6
let planned[3] = 7
let planned[4] = 7
let planned[5] = 7
let planned[6] = 7
let wrong_codes = mean(code ne planned) * 9

* Compare the first cycle after each step with the settled increment
* Cycle 0 runs with no cell enabled, cycles 1 to 3 and 8 at code 6, cycles 4 to 7 at code 7
* Pair cycles of the same parity, because the divider on A_d alternates its load and moves the delay by about 1 ps every other cycle
let up_seen = delay[4] - delay[3]
let up_static = delay[6] - delay[3]
let down_seen = delay[8] - delay[7]
let down_static = delay[2] - delay[7]
let step_dev_ps = abs(up_seen - up_static) * 1e12
if abs(down_seen - down_static) * 1e12 gt step_dev_ps
  let step_dev_ps = abs(down_seen - down_static) * 1e12
end
let increment_6_to_7_ps = up_static * 1e12
let d_none_ns = delay[0] * 1e9

* Time the window of each step: the decision in cycle 3 (to 7) and in cycle 7 (to 6)
let margins = vector(2) * 0
let pass = 0
while pass lt 2
  let cycle = 3 + 4 * pass
  let edge = 15n + cycle * 20n
  let window_from = edge + 10n
  let window_to = edge + 30n
  let edge_next = edge + 20n

  * Find the last enable crossing between the strobe and the next strobe
  let last = 0
  let changed = 0
  let cell = 0
  while cell lt 14
    set c = "$&cell"
    let ea = v(en$c)[0,npt-2]
    let eb = v(en$c)[1,npt-1]
    let flips = ((ea gt half) ne (eb gt half)) * (tm ge window_from) * (tm lt window_to)
    let crossing = ta + (half - ea) * (tb - ta) / (eb - ea + (eb eq ea))
    let changed = changed + mean(flips) * (npt - 1)
    if vecmax(flips * crossing) gt last
      let last = vecmax(flips * crossing)
    end
    let cell = cell + 1
  end

  * Time the events of the cycle from its clock edge
  meas tran clock_rise when v(clk_a)=$&half rise=1 td=$&edge > /dev/null
  meas tran line_fall when v(a_d)=$&half fall=1 td=$&edge > /dev/null
  meas tran strobe_rise when v(strobe)=$&half rise=1 td=$&line_fall > /dev/null
  meas tran decided when v(q0)=$&half cross=1 td=$&line_fall > /dev/null
  meas tran next_edge when v(xline.c0)=$&half rise=1 td=$&edge_next > /dev/null
  let margin = (next_edge - last) * 1e9

  * Refuse a step in which no enable moved
  if changed lt 1
    echo "map_window: no enable moved after the decision of cycle $&cycle"
    let margin = -1
  end
  let margins[pass] = margin
  let a_d_fall_ns = (line_fall - clock_rise) * 1e9
  let strobe_ns = (strobe_rise - clock_rise) * 1e9
  let q_settle_ns = (decided - clock_rise) * 1e9
  let en_settle_ns = (last - clock_rise) * 1e9
  let next_edge_ns = (next_edge - clock_rise) * 1e9
  let code_before = code[cycle - 1]
  let code_after = code[cycle]
  echo "map_window: cycle $&cycle at code $&code_before, deciding $&code_after: A_d falls $&a_d_fall_ns, strobe $&strobe_ns, q0 $&q_settle_ns, last of $&changed enables $&en_settle_ns, next edge at half-cell 0 $&next_edge_ns ns after the clock edge"
  unlet clock_rise line_fall strobe_rise decided next_edge
  let pass = pass + 1
end

* Void the step figures if vin did not give the planned codes
let extra_edges = extra
let window_margin_ns = vecmin(margins)
if wrong_codes gt 0
  echo "map_window: $&wrong_codes decisions differ from the schedule of vin"
  let step_dev_ps = 1000
  let window_margin_ns = -1
end

* Report
echo "map_window: codes $&code"
echo "map_window: delays $&delay"
print extra_edges step_dev_ps window_margin_ns d_none_ns increment_6_to_7_ps wrong_codes
.endc

.end
