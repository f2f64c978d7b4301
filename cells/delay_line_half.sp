* Emetra delay line half-cell
* Drawn as cell delay_line_half by layout/delay_line.py; the extraction carries its wire loads

.subckt delay_line_half in out en vdd vss

* Invert enable
xenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Buffer the input
* The input sees this gate alone in both states, so the previous cell's load never depends on en
xap a in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xan a in vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82

* Delay pair
* L 0.2 on both: matched length above minimum, sets the increment
* W 1.27/0.75: with xcn at 1.27 the line adds 1407.6 ps in conversion at tt, so both reaches clear 700 ps
xbp b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.27 l=0.2 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xbn b a vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* W 1.89/1.27: matches the edge at out to the bypass edge, so neighbouring increments add
xcp c b vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.2 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xcn c b vss vss sky130_fd_pr__nfet_01v8 w=1.27 l=0.2 ad=0.3683 as=0.3683 pd=3.12 ps=3.12

* Select delayed edge or bypass
xtdp c en_b out vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtdn c en out vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtbp a en out vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtbn a en_b out vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

.ends
