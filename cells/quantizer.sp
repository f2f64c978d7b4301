* Emetra quantizer

* StrongARM with n input pair, for taps at or above vcm
.subckt quantizer_cmp_n vin tap fire track track_b q vdd vss
* Sample vin and the tap onto matched holding nodes
* Low-threshold pass gates, since regular ones stop conducting near mid-supply at 1.62 V and -40 C
xs1 g1 track vin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 g2 track tap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 g1 track_b vin vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 g2 track_b tap vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 50 fF each: the kickback of the pair lands equally on both holding nodes
xh1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xh2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Tail and input pair
xtail tail fire vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W 3, L 0.35: input pair area sets the offset
xin1 p1 g1 tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin2 p2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Cross-coupled latch
xn1 o1 o2 p1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 o2 o1 p2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Precharge outputs and pair drains
xr1 o1 fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2 o2 fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3 p1 fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr4 p2 fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold the decision in a NAND latch
* Inputs at the grounded end of the stack, so the load on o1 and o2 does not follow the held state
xa1 q o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa3 a o2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa4 q qb a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1 qb o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3 b o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb4 qb q b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Wire estimates
c1 tail vss 1f
c2 p1 vss 0.5f
c3 p2 vss 0.5f
c4 o1 vss 1f
c5 o2 vss 1f
c6 a vss 0.5f
c7 b vss 0.5f
c8 qb vss 0.5f
c9 g1 vss 0.5f
c10 g2 vss 0.5f
.ends quantizer_cmp_n

* StrongARM with p input pair, for taps below vcm
.subckt quantizer_cmp_p vin tap fire_b track track_b q vdd vss
* Sample vin and the tap onto matched holding nodes
* Low-threshold pass gates, since regular ones stop conducting near mid-supply at 1.62 V and -40 C
xs1 g1 track vin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 g2 track tap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 g1 track_b vin vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 g2 track_b tap vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 50 fF each: the kickback of the pair lands equally on both holding nodes
xh1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xh2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Tail and input pair
xtail tail fire_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* L 0.35: shortest allowed, width sets the offset
xin1 p1 g1 tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin2 p2 g2 tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Cross-coupled latch
xp1 o1 o2 p1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 o2 o1 p2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 o1 o2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2 o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Discharge outputs and pair drains
xr1 o1 fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2 o2 fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3 p1 fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr4 p2 fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold the decision in a NOR latch, since the outputs rest low here
xa1 a o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2 q qb a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3 q o2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1 b o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 qb q b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 qb o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Wire estimates
c1 tail vss 1f
c2 p1 vss 0.5f
c3 p2 vss 0.5f
c4 o1 vss 1f
c5 o2 vss 1f
c6 a vss 0.5f
c7 b vss 0.5f
c8 qb vss 0.5f
c9 g1 vss 0.5f
c10 g2 vss 0.5f
.ends quantizer_cmp_p

.subckt quantizer vin clk q0 q1 q2 q3 q4 q5 q6 vcm vdd vss
* Divide the supply, 8.25 r at each end and r between taps
* W 1, L 2.2: about 1.1 kOhm per unit, ladder near 73 uA
xrt1 vdd t1 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrt2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrt3 t2 t3 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrt4 t3 t4 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrt5 t4 t5 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrt6 t5 t6 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrt7 t6 t7 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrt8 t7 t8 vss sky130_fd_pr__res_high_po w=1 l=2.2
* Four units in parallel make the quarter unit
xrt9 t8 tap6 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrt10 t8 tap6 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrt11 t8 tap6 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrt12 t8 tap6 vss sky130_fd_pr__res_high_po w=1 l=2.2
xr65 tap6 tap5 vss sky130_fd_pr__res_high_po w=1 l=2.2
xr54 tap5 tap4 vss sky130_fd_pr__res_high_po w=1 l=2.2
xr43 tap4 vcm vss sky130_fd_pr__res_high_po w=1 l=2.2
xr32 vcm tap2 vss sky130_fd_pr__res_high_po w=1 l=2.2
xr21 tap2 tap1 vss sky130_fd_pr__res_high_po w=1 l=2.2
xr10 tap1 tap0 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrb1 tap0 b8 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrb2 tap0 b8 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrb3 tap0 b8 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrb4 tap0 b8 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrb5 b8 b7 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrb6 b7 b6 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrb7 b6 b5 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrb8 b5 b4 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrb9 b4 b3 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrb10 b3 b2 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrb11 b2 b1 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrb12 b1 vss vss sky130_fd_pr__res_high_po w=1 l=2.2

* Decouple the taps, 1.25 pF on vcm and 0.45 pF on the others
xcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc0 tap0 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc2 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc4 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc5 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc6 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Track while the strobe is low and the comparators are idle
xt1 t clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 sample fire t vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3 sample clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
xt4 sample fire vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* Drive both pass-gate phases with equal delay, so the n and p switches open together
xu1 track_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2 track_b sample vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
xu3 track vss sample vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4 track vdd sample vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* Fire only after the samples are open
xc1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1 fire_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe2 fire_b track_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe3 fire_b clk e vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xe4 e track_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xf1 f clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2 fire track f vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3 fire clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf4 fire track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Compare vin with each tap
xk0 vin tap0 fire_b track track_b q0 vdd vss quantizer_cmp_p
xk1 vin tap1 fire_b track track_b q1 vdd vss quantizer_cmp_p
xk2 vin tap2 fire_b track track_b q2 vdd vss quantizer_cmp_p
xk3 vin vcm fire track track_b q3 vdd vss quantizer_cmp_n
xk4 vin tap4 fire track track_b q4 vdd vss quantizer_cmp_n
xk5 vin tap5 fire track track_b q5 vdd vss quantizer_cmp_n
xk6 vin tap6 fire track track_b q6 vdd vss quantizer_cmp_n

* Wire estimates
cw1 clk vss 5f
cw2 clk_b vss 1f
cw3 sample vss 1f
cw4 t vss 0.5f
cw5 track vss 2f
cw6 track_b vss 2f
cw7 fire vss 3f
cw8 fire_b vss 3f
cw9 e vss 0.5f
cw10 f vss 0.5f
cw11 vin vss 5f
cw12 vcm vss 5f
cw13 tap0 vss 2f
cw14 tap1 vss 2f
cw15 tap2 vss 2f
cw16 tap4 vss 2f
cw17 tap5 vss 2f
cw18 tap6 vss 2f
.ends quantizer
