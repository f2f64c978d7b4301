* Emetra quantizer decision bench

* Supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* Drive the strobe through a kit inverter
vstrobe strobe_n 0 pulse({vdd} 0 10n 50p 50p 9.95n 20n)
xdp clk strobe_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn clk strobe_n 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* Step vin across each tap, 5 mV above then 5 mV below
vstep vset 0 pwl(
+ 0 {vdd*8.25/22.5-0.1}
+ 20.5n {vdd*8.25/22.5-0.1}
+ 21.5n {vdd*8.25/22.5+0.005}
+ 40.5n {vdd*8.25/22.5+0.005}
+ 41.5n {vdd*8.25/22.5-0.005}
+ 60.5n {vdd*8.25/22.5-0.005}
+ 61.5n {vdd*9.25/22.5+0.005}
+ 80.5n {vdd*9.25/22.5+0.005}
+ 81.5n {vdd*9.25/22.5-0.005}
+ 100.5n {vdd*9.25/22.5-0.005}
+ 101.5n {vdd*10.25/22.5+0.005}
+ 120.5n {vdd*10.25/22.5+0.005}
+ 121.5n {vdd*10.25/22.5-0.005}
+ 140.5n {vdd*10.25/22.5-0.005}
+ 141.5n {vdd*11.25/22.5+0.005}
+ 160.5n {vdd*11.25/22.5+0.005}
+ 161.5n {vdd*11.25/22.5-0.005}
+ 180.5n {vdd*11.25/22.5-0.005}
+ 181.5n {vdd*12.25/22.5+0.005}
+ 200.5n {vdd*12.25/22.5+0.005}
+ 201.5n {vdd*12.25/22.5-0.005}
+ 220.5n {vdd*12.25/22.5-0.005}
+ 221.5n {vdd*13.25/22.5+0.005}
+ 240.5n {vdd*13.25/22.5+0.005}
+ 241.5n {vdd*13.25/22.5-0.005}
+ 260.5n {vdd*13.25/22.5-0.005}
+ 261.5n {vdd*14.25/22.5+0.005}
+ 280.5n {vdd*14.25/22.5+0.005}
+ 281.5n {vdd*14.25/22.5-0.005} )
* Source resistance of the OTA output
rsrc vset vin 2k

* Quantizer under test
xq vin clk q0 q1 q2 q3 q4 q5 q6 vcm vdd 0 quantizer

* Load each output like a mapping gate input
xl0p nl0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xl0n nl0 q0 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xl1p nl1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xl1n nl1 q1 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xl2p nl2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xl2n nl2 q2 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xl3p nl3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xl3n nl3 q3 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xl4p nl4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xl4n nl4 q4 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xl5p nl5 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xl5n nl5 q5 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xl6p nl6 q6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xl6n nl6 q6 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
cl0 nl0 0 2f
cl1 nl1 0 2f
cl2 nl2 0 2f
cl3 nl3 0 2f
cl4 nl4 0 2f
cl5 nl5 0 2f
cl6 nl6 0 2f

.control
set num_threads=1
save v(clk) v(vdd) v(vcm) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) i(vdd)
tran 10p 300n

* Prepare trapezoid weights
let mid = v(vdd)[0]/2
let npt = length(time)
let t = time
let dt = t[1,npt-1] - t[0,npt-2]
let tm = (t[1,npt-1] + t[0,npt-2])/2
let clkm = (v(clk)[1,npt-1] + v(clk)[0,npt-2])/2
let vcmm = (v(vcm)[1,npt-1] + v(vcm)[0,npt-2])/2
let idd = (i(vdd)[1,npt-1] + i(vdd)[0,npt-2])/2

* Time each strobe to its decision and check the held result
let worst = 0
let wrong = 0
let kick = 0
let n = 1
while n le 14
  let k = floor((n - 1)/2)
  set kk = "$&k"
  let qm = (v(q$kk)[1,npt-1] + v(q$kk)[0,npt-2])/2
  if (n % 2) eq 1
    let qm = 2*mid - qm
  end
  let ta = n*20n + 5n
  let tb = (n + 1)*20n - 0.5n
  let win = (tm ge ta) and (tm lt tb)
  let tclk = mean(dt*win*(clkm lt mid))*(npt - 1)
  let tq = mean(dt*win*(qm lt mid))*(npt - 1)
  let d = tq - tclk
  if d gt worst
    let worst = d
  end
  let tail = (tm ge tb - 1n) and (tm lt tb)
  let low = mean(dt*tail*(qm lt mid))*(npt - 1)
  if low gt 0.5n
    let wrong = wrong + 1
  end
  let pre = (tm ge n*20n + 9n) and (tm lt n*20n + 9.8n)
  let vref = mean(dt*pre*vcmm)*(npt - 1)/0.8n
  let post = (tm ge n*20n + 9.8n) and (tm lt n*20n + 15n)
  let dev = vecmax(post*abs(vcmm - vref))
  if dev gt kick
    let kick = dev
  end
  let n = n + 1
end

* Ladder current with every comparator precharged
let quiet = (tm ge 28n) and (tm lt 29.5n)
let iq = mean(dt*quiet*idd)*(npt - 1)/1.5n

let decide_ns = worst*1e9
let wrong_decisions = wrong
let vcm_kick_mv = kick*1e3
let ladder_ua = -iq*1e6
echo "decide_ns = $&decide_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "vcm_kick_mv = $&vcm_kick_mv"
echo "ladder_ua = $&ladder_ua"
.endc

.end
