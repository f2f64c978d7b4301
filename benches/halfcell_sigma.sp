* Emetra half-cell matching

vdd vdd 0 {vdd}

* Chain of one half-cell under test, driven and loaded by bypassed half-cells as in the line
.subckt sigma_chain clk en_in vdd vss
* Drive the enable through its own kit-sized buffer, as the logic does in the core
xebp en_n en_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.79 l=0.15 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
xebn en_n en_in vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
xeop en en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.79 l=0.15 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
xeon en en_n vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
xdp in_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdn in_b clk vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xpre in_b in vss vdd vss delay_line_half
xdut in out en vdd vss delay_line_half
xpost out next vss vdd vss delay_line_half
xlp last next vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xln last next vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
* Wire estimate between cells, as in the line
cwin in vss 1f
cwout out vss 1f
cwnext next vss 1f
.ends

* Drive the clock through a kit inverter
vclk clk_src 0 pulse({vdd} 0 1n 50p 50p 5n 10n)
xclkp clk clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=13.4 ps=13.4
xclkn clk clk_src 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.1 ps=7.1

* Bypass every half-cell for the first cycle and enable all for the second
ven en_src 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)
xenp en en_src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xenn en en_src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Twenty-eight half-cells under test, each device with its own mismatch draw
xc0 clk en vdd 0 sigma_chain
xc1 clk en vdd 0 sigma_chain
xc2 clk en vdd 0 sigma_chain
xc3 clk en vdd 0 sigma_chain
xc4 clk en vdd 0 sigma_chain
xc5 clk en vdd 0 sigma_chain
xc6 clk en vdd 0 sigma_chain
xc7 clk en vdd 0 sigma_chain
xc8 clk en vdd 0 sigma_chain
xc9 clk en vdd 0 sigma_chain
xc10 clk en vdd 0 sigma_chain
xc11 clk en vdd 0 sigma_chain
xc12 clk en vdd 0 sigma_chain
xc13 clk en vdd 0 sigma_chain
xc14 clk en vdd 0 sigma_chain
xc15 clk en vdd 0 sigma_chain
xc16 clk en vdd 0 sigma_chain
xc17 clk en vdd 0 sigma_chain
xc18 clk en vdd 0 sigma_chain
xc19 clk en vdd 0 sigma_chain
xc20 clk en vdd 0 sigma_chain
xc21 clk en vdd 0 sigma_chain
xc22 clk en vdd 0 sigma_chain
xc23 clk en vdd 0 sigma_chain
xc24 clk en vdd 0 sigma_chain
xc25 clk en vdd 0 sigma_chain
xc26 clk en vdd 0 sigma_chain
xc27 clk en vdd 0 sigma_chain

* Whole line for D(none) and full scale, loaded as in the core
xline clk ring_in 0 en en en en en en en en en en en en en en out vdd 0 delay_line
xret out ring_in 0 vdd 0 ring_return
xdiv out div vdd 0 tspc_div4
xpfdp pfd out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpfdn pfd out 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwire out 0 8f

.options klu
* Stop after the last measured edge (second falling edge, about 16.5 ns at tt); keep the 5 ps
* ceiling, since a 20 ps ceiling moved the mean increment by 0.9 ps and full scale by 12 ps
.tran 5p 18n 0 5p

.control
set num_threads=1
run

* Take the threshold from the supply
let half = v(vdd)[0] / 2
let cells = 28
let bypass_rise = vector(28)
let bypass_fall = vector(28)
let pair_rise = vector(28)
let pair_fall = vector(28)
let enabled_rise = vector(28)
let enabled_fall = vector(28)

* Time each half-cell under test bypassed, and with the next one, bypassed and enabled
let k = 0
while k < cells
  meas tran d1 trig v(xc{$&k}.in) val=$&half rise=1 targ v(xc{$&k}.out) val=$&half fall=1 > /dev/null
  meas tran d2 trig v(xc{$&k}.in) val=$&half fall=1 targ v(xc{$&k}.out) val=$&half rise=1 > /dev/null
  meas tran d3 trig v(xc{$&k}.in) val=$&half rise=1 targ v(xc{$&k}.next) val=$&half rise=1 > /dev/null
  meas tran d4 trig v(xc{$&k}.in) val=$&half fall=1 targ v(xc{$&k}.next) val=$&half fall=1 > /dev/null
  meas tran d5 trig v(xc{$&k}.in) val=$&half rise=2 targ v(xc{$&k}.next) val=$&half rise=2 > /dev/null
  meas tran d6 trig v(xc{$&k}.in) val=$&half fall=2 targ v(xc{$&k}.next) val=$&half fall=2 > /dev/null
  let bypass_rise[k] = d1
  let bypass_fall[k] = d2
  let pair_rise[k] = d3
  let pair_fall[k] = d4
  let enabled_rise[k] = d5
  let enabled_fall[k] = d6
  let k = k + 1
end

* Form the increments, which include the next cell's answer to the enabled edge
let inc_rise = enabled_rise - pair_rise
let inc_fall = enabled_fall - pair_fall
let inc_rise_mean = mean(inc_rise)
let inc_fall_mean = mean(inc_fall)
let dev_rise = inc_rise - inc_rise_mean
let dev_fall = inc_fall - inc_fall_mean
let sigma_rise_pct = 100 * sqrt(mean(dev_rise * dev_rise) * cells / (cells - 1)) / inc_rise_mean
let sigma_fall_pct = 100 * sqrt(mean(dev_fall * dev_fall) * cells / (cells - 1)) / inc_fall_mean
* Keep the correlation defined without mismatch, where every deviation is zero
let inc_correlation = mean(dev_rise * dev_fall) / (sqrt(mean(dev_rise * dev_rise) * mean(dev_fall * dev_fall)) + 1e-40)

* Pool both input edges, since the line's rising edge enters even half-cells rising and odd ones falling
let inc_mean = (inc_rise_mean + inc_fall_mean) / 2
let inc_var = (mean(dev_rise * dev_rise) + mean(dev_fall * dev_fall)) / 2
let sigma_h_pct = 100 * sqrt(inc_var * cells / (cells - 1)) / inc_mean

* Pool the bypass stages over both edges
let bypass_rise_mean = mean(bypass_rise)
let bypass_fall_mean = mean(bypass_fall)
let dev_bypass_rise = bypass_rise - bypass_rise_mean
let dev_bypass_fall = bypass_fall - bypass_fall_mean
let bypass_var = (mean(dev_bypass_rise * dev_bypass_rise) + mean(dev_bypass_fall * dev_bypass_fall)) / 2
let bypass_sigma_ps = 1e12 * sqrt(bypass_var * cells / (cells - 1))

* Time the whole line, bypassed and enabled
meas tran line_none trig v(clk) val=$&half rise=1 targ v(out) val=$&half rise=1 > /dev/null
meas tran line_all trig v(clk) val=$&half rise=2 targ v(out) val=$&half rise=2 > /dev/null

* Report
let inc_ps = 1e12 * inc_mean
let inc_rise_ps = 1e12 * inc_rise_mean
let inc_fall_ps = 1e12 * inc_fall_mean
let bypass_ps = 1e12 * (bypass_rise_mean + bypass_fall_mean) / 2
let d_none_ns = 1e9 * line_none
let full_scale_ps = 1e12 * (line_all - line_none)
print inc_ps inc_rise_ps inc_fall_ps sigma_h_pct sigma_rise_pct sigma_fall_pct inc_correlation bypass_ps bypass_sigma_ps d_none_ns full_scale_ps
.endc

.end
