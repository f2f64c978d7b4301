* Emetra phase detector reset bench

* Supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* Edges per cycle: together, a leads, b leads, hold, together
va sa 0 pwl(
+ 0 {vdd} 2n {vdd} 2.05n 0 12n 0
+ 12.05n {vdd} 22n {vdd} 22.05n 0 32n 0
+ 32.05n {vdd} 42.2n {vdd} 42.25n 0 52.2n 0
+ 52.25n {vdd} 62n {vdd} 62.05n 0 72n 0
+ 72.05n {vdd} 82n {vdd} 82.05n 0 92n 0
+ 92.05n {vdd} )
vb sb 0 pwl(
+ 0 {vdd} 2n {vdd} 2.05n 0 12n 0
+ 12.05n {vdd} 22.2n {vdd} 22.25n 0 32.2n 0
+ 32.25n {vdd} 42n {vdd} 42.05n 0 52n 0
+ 52.05n {vdd} 62.2n {vdd} 62.25n 0 72.2n 0
+ 72.25n {vdd} 82n {vdd} 82.05n 0 92n 0
+ 92.05n {vdd} )
vh sh 0 pwl(0 {vdd} 55n {vdd} 55.05n 0 75n 0 75.05n {vdd})

* Drive a, b and hold through kit inverters
xap a sa vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan a sa 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbp b sb vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn b sb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhp hold sh vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn hold sh 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Phase detector under test
xpfd a b hold up up_b dn dn_b vdd 0 pfd

* Load each output like a steering switch of the pump
xl1p nl1 up vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl1n nl1 up 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xl2p nl2 up_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl2n nl2 up_b 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xl3p nl3 dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl3n nl3 dn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xl4p nl4 dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl4n nl4 dn_b 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
cl1 nl1 0 2f
cl2 nl2 0 2f
cl3 nl3 0 2f
cl4 nl4 0 2f

.control
set num_threads=1
save v(vdd) v(up) v(dn) v(up_b) v(dn_b)
tran 2p 100n

* Prepare trapezoid weights and logic levels
let mid = v(vdd)[0]/2
let npt = length(time)
let t = time
let dt = t[1,npt-1] - t[0,npt-2]
let tm = (t[1,npt-1] + t[0,npt-2])/2
let uph = v(up) gt mid
let dnh = v(dn) gt mid
let upm = (uph[1,npt-1] + uph[0,npt-2])/2
let dnm = (dnh[1,npt-1] + dnh[0,npt-2])/2
let uprise = (uph[1,npt-1] - uph[0,npt-2]) gt 0
let dnrise = (dnh[1,npt-1] - dnh[0,npt-2]) gt 0

* Measure widths and overlap in each cycle
let upw = vector(5)
let dnw = vector(5)
let both = vector(5)
let c = 0
while c lt 5
  let win = (tm ge c*20n) and (tm lt c*20n + 10n)
  let upw[c] = mean(dt*win*upm)*(npt - 1)
  let dnw[c] = mean(dt*win*dnm)*(npt - 1)
  let both[c] = mean(dt*win*upm*dnm)*(npt - 1)
  let c = c + 1
end

* Count pulses while hold is high
let hwin = (tm ge 56n) and (tm lt 75n)
let pulses = mean(hwin*(uprise + dnrise))*(npt - 1)

let reset_pulse_ps = both[0]*1e12
let reset_pulse_min_ps = min(min(both[0], both[1]), min(both[2], both[4]))*1e12
let reset_pulse_max_ps = max(max(both[0], both[1]), max(both[2], both[4]))*1e12
let up_excess_ps = abs(upw[1] - dnw[1] - 200p)*1e12
let dn_excess_ps = abs(dnw[2] - upw[2] - 200p)*1e12
let hold_pulses = pulses
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "reset_pulse_min_ps = $&reset_pulse_min_ps"
echo "reset_pulse_max_ps = $&reset_pulse_max_ps"
echo "up_excess_ps = $&up_excess_ps"
echo "dn_excess_ps = $&dn_excess_ps"
echo "hold_pulses = $&hold_pulses"
.endc

.end
