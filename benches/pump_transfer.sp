* Emetra pump transfer

* Levels above the leaf cells
.include $ROOT/cells/integrator.sp
.include $ROOT/cells/emetra_core.sp

* Supplies: core, and the drivers of the bench's stimuli
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* Stimuli, written by the control block below
va sa 0 pwl(0 0 1n 0)
vb sb 0 pwl(0 0 1n 0)
vt0 st0 0 dc 0
vt1 st1 0 dc 0
vt2 st2 0 dc 0

* Feed both edges through the line's output buffer
* Same devices as the buffer at the end of delay_line
ra sa ain 1k
xa1p a14 ain vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa1n a14 ain 0 0 sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xa2p a_d a14 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xa2n a_d a14 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
rb sb bin 1k
xb1p b14 bin vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xb1n b14 bin 0 0 sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xb2p b_d b14 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xb2n b_d b14 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* Load both line outputs as in the core
xreturn_a a_d ring_a lo vdd 0 ring_return
xdivider_a a_d div_a vdd 0 tspc_div4
xstrobe_a a_d strobe vdd 0 emetra_strobe
xreturn_b b_d ring_b lo vdd 0 ring_return
xdivider_b b_d div_b vdd 0 tspc_div4
xstrobe_b b_d strobe_b vdd 0 emetra_strobe
ca_d a_d 0 8f
cb_d b_d 0 8f
cstrobe strobe 0 10f
cstrobe_b strobe_b 0 10f

* Hold, integrator reset and trim as logic levels
* The integrator starts in reset and is released before the first edges
rlo 0 lo 1k
vrst srst 0 pwl(0 {vdd} 10n {vdd} 10.06n 0)
rrst srst int_reset 1k
rt0 st0 trim0 1k
rt1 st1 trim1 1k
rt2 st2 trim2 1k

* Phase detector, pump and bias
xpfd a_d b_d lo up up_b dn dn_b vdd 0 pfd
xpump up up_b dn dn_b trim0 trim1 trim2 sum bias_p bias_pc bias_n bias_nc ibias_cp vdd 0 charge_pump
xbias ibias_ota ibias_cp bias_p bias_pc bias_n bias_nc vdd 0 bias

* Integrator, loaded by the quantizer
xintegrator sum vint vcm int_reset ibias_ota vdd 0 integrator
xquantizer vint strobe q0 q1 q2 q3 q4 q5 q6 vcm vdd 0 quantizer
csum sum 0 5f
cvint vint 0 10f

.save v(vdd) v(a_d) v(b_d) v(vint)

* Hold the charge of each cycle to a tenth of a femtocoulomb
* At the default reltol the charge of one cycle scattered by about 3 fC, which read as wrong-way steps
.options reltol=1e-4
* Keep the default solver, because KLU moved the slope match by 0.11 points at ff_hot
* Leave bypass off, because it moved the crossings by 9 to 10 ps and gave seven wrong-way steps

.control
set num_threads=1

* Read the supply from its source, without an operating point of its own
let supply = @vdd[dc]
set supply = "$&supply"

* Sweep trims 1, 4 and 7, each in a run under 1 us so that the 6-digit PWL times keep 1 ps
set trims = ( 1 4 7 )
set leads = ( 0 5 -5 10 -10 15 -15 20 -20 25 -25 30 -30 35 -35 40 -40 45 -45 50 -50 )
set leads = ( $leads 100 -100 150 -150 200 -200 250 -250 300 -300 350 -350 400 -400 )
foreach trim $trims
  let supply = $supply
  let period = 20e-9
  let first = 15e-9
  let edge = 60e-12

  * Set the trim bits
  let bit0 = supply*(floor($trim/1) - 2*floor($trim/2))
  let bit1 = supply*(floor($trim/2) - 2*floor($trim/4))
  let bit2 = supply*floor($trim/4)
  alter @vt0[dc] = $&bit0
  alter @vt1[dc] = $&bit1
  alter @vt2[dc] = $&bit2

  * Settle at zero lead for six cycles, take each lead once with alternating sign, and close at zero lead
  * The first pulses after the reset move V_int by up to 150 mV at ff_hot, and the integrator takes five cycles to recover
  let cycle = 0
  set apoints = ( 0 0 )
  set bpoints = ( 0 0 )
  foreach lead 0 0 0 0 0 0 $leads 0
    let rise_b = first + cycle*period
    let rise_a = rise_b - $lead*1e-12
    let top_a = rise_a + edge
    let fall_a = rise_a + period/2
    let low_a = fall_a + edge
    let top_b = rise_b + edge
    let fall_b = rise_b + period/2
    let low_b = fall_b + edge
    set apoints = ( $apoints $&rise_a 0 $&top_a $&supply $&fall_a $&supply $&low_a 0 )
    set bpoints = ( $bpoints $&rise_b 0 $&top_b $&supply $&fall_b $&supply $&low_b 0 )
    echo "sweep trim $trim cycle $&cycle lead_ps $lead"
    let cycle = cycle + 1
  end
  let stop = first + cycle*period

  * Run the sweep
  alter @va[pwl] = [ $apoints ]
  alter @vb[pwl] = [ $bpoints ]
  * Keep the 200 ps ceiling, because 500 ps and 1 ns with KLU moved the slope match by 0.06 and 0.09 points
  tran 10p $&stop 0 200p
  wrdata transfer_{$trim}.dat v(a_d) v(b_d) v(vint)
end
.endc

.end
