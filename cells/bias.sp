* Emetra bias

* Match the pfet reference to the nfet one
* The amplifier's output (drive) and the replica's gate are separate ports, so a bench can open the loop between them
.subckt bias_match drive gate bias_pc bias_n bias_nc tail vdd vss

* A replica of the pump's source over a replica of its sink meets at x, and the amplifier moves its gate
* until x sits at 0.4 vdd, so the two carry the same current. Their units' drains sit where the pump's do,
* because the cascodes copy the pump's steering devices and rails.
* A diode-connected pfet reference sat at 0.26 V at ss_cold and left the nfet stack under it in triode.
xmr1 x bias_nc nmid2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 nmid2 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W 2.5 L 0.15: the pump's pfet steering device at the same density
xmr3 x bias_pc pmid2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmr4 pmid2 gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Sense the difference of the two currents
* 50 kohm from x to the reference: 20 nA, 0.08 % of a unit, for each mV of amplifier offset
xrx x mid vss sky130_fd_pr__res_high_po w=0.35 l=47
* 0.4 vdd, so the amplifier's pfet inputs keep their tail in saturation at ss_cold
xrm1 vdd mid vss sky130_fd_pr__res_high_po w=0.35 l=70.5
xrm2 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=47

* Drive bias_p from x
* pfet inputs, so the output can go down to 0.3 V at ss_cold
xma1 ma1 x mt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma2 drive mid mt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma3 ma1 ma1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma4 drive ma1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma5 mt tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Set the loop's dominant pole at bias_p, well below the pole at x
xcbp drive vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Wire estimates
cw1 x vss 2f
cw2 mid vss 1f
cw3 ma1 vss 0.5f
cw4 mt vss 0.5f
cw5 nmid2 vss 0.5f
cw6 pmid2 vss 0.5f
.ends bias_match

.subckt bias ibias_ota ibias_cp bias_p bias_pc bias_n bias_nc vdd vss

* Set core current from an nfet Vgs across a resistor
xmc1 g2 vr vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc2 pd g2 vr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W 0.35 L 47: about 50 kohm, 12.5 uA from the Vgs of xmc1
xrc vr vss vss sky130_fd_pr__res_high_po w=0.35 l=47
xmp1 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 g2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Damp the core loop
xcg2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Kick the core out of its zero-current state
xms1 st pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Two of L 8: weak pull-down, lost once the core conducts. A single L 20 device stops ngspice at ss and -40 C.
xms2 st vdd sm vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms4 sm vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3 g2 st vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Units: nfet W 4 L 1 and pfet W 10 L 1, copies of the pump's sink and source units, 25 uA each
* Each reference unit's drain is set where its pump twin's drain sits: the cascode gates come from
* copies of the pump's rails, and the cascodes are the pump's steering devices at about its density,
* so channel-length modulation cancels between reference and pump (pump_match)

* Feed the nfet reference stack (two core units, 25 uA)
xmn1 bias_n pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 bias_n pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W 4 L 0.15: the pump's nfet steering device, widened from 1.5 so that nmid meets sn over the corners
xmn3 bias_n bias_nc nmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4 nmid bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Set the nfet cascode gate from a copy of the pump's nfet rail
* The pump's rail resistor carries eleven eighths of a unit: 25 uA through the diode and 9.4 uA beside it
xmc3 bias_nc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc4 bias_nc bias_nc rnc vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmc7 rnc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* W 0.35 L 7.7: the pump's nfet rail resistor, 0.3 V at 34 uA
xrnc rnc vss vss sky130_fd_pr__res_high_po w=0.35 l=7.7

* Match the pfet reference to the nfet one
xmatch bias_p bias_p bias_pc bias_n bias_nc pd vdd vss bias_match

* Set the pfet cascode gate from a copy of the pump's pfet rail, the same way
xmc6 bias_pc bias_pc rpc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W 0.35 L 18: the pump's pfet rail resistor, 0.66 V at 34 uA
xrpc vdd rpc vss sky130_fd_pr__res_high_po w=0.35 l=18
xmc5 bias_pc bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc8 rpc bias_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Sink the OTA reference
xmo1 ibias_ota bias_nc nmid3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2 nmid3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Wire estimates
cw1 g2 vss 1f
cw2 vr vss 1f
cw3 pd vss 1f
cw4 st vss 0.5f
cw13 sm vss 0.5f
cw14 rnc vss 0.5f
cw15 rpc vss 0.5f
cw5 nmid vss 0.5f
cw8 nmid3 vss 0.5f
cw9 bias_n vss 5f
cw10 bias_nc vss 5f
cw11 bias_p vss 5f
cw12 bias_pc vss 5f
.ends bias
