# Emetra

Emetra is an on-die clock-skew monitor for a SKY130 SoC. At typical (tt, 1.8 V, 27 C) it measures the skew between two 50 MHz clock-tree leaves over ±700 ps with 1.6 ps quantization over 128 cycles; range and quantization move with the corner, because the line's unit does (Results), and it calibrates itself at each power-up. The converter is a first-order, 3-bit delta-sigma TDC whose feedback DAC is a delay line of 14 half-cells. At power-up the line is closed into a ring, every half-cell is timed alone, and the cells are paired largest with smallest and used in the order largest, smallest, second largest and so on (Research on Calibration Techniques for Analog Circuits, chapter 5.2). The host averages the 3-bit code and scales it by the calibrated full scale FS:

    skew = t_B - t_A = (mean code - 3.5) x FS / 7

FS is the calibration's `full_scale` output, in tenths of a ps, and your die's range is ±FS/2: at ff_hot it read ±531.5 ps, and at ss_cold ±1084.5 ps (Results). A reading holds only at the supply of the last calibration, because the line's unit moves with the supply; assert `recal` after any change of supply.

## Block diagram

    clk_a -> ring mux -> 14 half-cells (en[13:0]) -> A_d --+--> PFD (hold) --UP/DN--> pump (trim) -> integrator --V_int--> 7 StrongARMs
               ^ ring_in                                   |      ^                                 (C_int, reset)        |  (ladder taps)
               +-- ring_return (one-shot) <----------------+      |                                                       v
                          +-> tspc_div4 -> ring_div               |                                 q[6:0] -> count ones
    clk_b -> ring mux -> 14 half-cells (0 to 6 on) -> B_d ---------+                                                      |
                                                                                     en[13:0] <- stored mapping <-----+
    ring_div, clk_a -> emetra_cal -> mapping, FS, pump trim, ready        code[2:0] -> host (clk_a domain)

| Block | File | What it is |
|---|---|---|
| delay_line | cells/delay_line.sp, drawn by layout/delay_line.py | Ring mux, 14 half-cells with a bypass each and a dummy at each end, output buffer |
| delay_line_half | cells/delay_line_half.sp, drawn by layout/delay_line.py | One half-cell: input buffer, delay pair, bypass and delayed gate pairs, enable inverter |
| ring_return | cells/ring_return.sp | One-shot that relaunches one high pulse per lap on the pulse's rising edge and launches the first on ring_en's rising edge, held low while ring_en is low |
| tspc_div4 | cells/tspc_div4.sp | Two self-starting TSPC divide-by-2 stages |
| pfd | cells/pfd.sp | Tri-state PFD of two resettable flip-flops with a hold input |
| charge_pump | cells/charge_pump.sp | Pump with a 3-bit current trim, steered by pairs in saturation between out and a dummy node |
| pump_follower | cells/pump_follower.sp | Two-stage follower that holds the pump's dummy node at V(out) |
| ota | cells/ota.sp | Two-stage Miller OTA |
| integrator | cells/integrator.sp | OTA with C_int and an lvt reset switch (a level) |
| quantizer | cells/quantizer.sp | res_high_po ladder and seven StrongARM comparators with latches |
| bias | cells/bias.sp | Self-biased reference with start-up, and a loop that matches the pfet reference current to the nfet one (bias_match) |
| emetra_core | cells/emetra_core.sp | Both lines, dividers, PFD, pump, integrator, quantizer and bias (a level) |
| emetra_cal | rtl/emetra_cal.sv | Start-up calibration, mapping and code register |
| emetra_handover | rtl/emetra_handover.sv | Hand-over from ring mode to conversion |
| emetra_map | rtl/emetra_map.sv | Count the ones and enable the cells whose slot is below the count |

### Driving the enables

The half-cell's gate pairs take their gate charge from en, so what drives en sets the increments. Drive each en pin of the variable line from one `sky130_fd_sc_hd__buf_1` beside the line, as every bench does; the replica's enables are tied to the rails.

| Pin | Drive | Why |
|---|---|---|
| en0 to en13 (variable line) | one `sky130_fd_sc_hd__buf_1` each | With `sky130_fd_sc_hd__buf_4` the line adds 1423.1 ps in conversion at tt against 1407.6 ps (`line_reach` in the `.ci/run` of commit a6f87a4, and a trial copy of it with `buf_4`), and the loop's reach and the calibrated full scale move with it (design notes, Reach of the lines in conversion) |
| replica en (fixed mid-code) | tied to vdd or vss in `emetra_core` | Cells 0 to 6 enabled |

## Layout

The delay line is drawn by `layout/delay_line.py` (`make layout`): the ring mux and its buffers, a dummy half-cell, the 14 half-cells as one cell placed in one orientation, a second dummy and the output buffer, on one row between a VSS rail and a VDD rail. Each cell has its NMOS below a routing channel and its PMOS above it. In the channel, li1 joins inverter drains to the next gate, met1 straps the gate pairs' outputs, met2 carries a and en, met3 carries en_b, and met4 carries the chain from cell to cell and the line's input and output over the dummies. `make layout` runs `$PYTHON_EXE layout/delay_line.py build/gds/delay_line.gds`, which also writes the half-cell alone to `build/gds/delay_line_half.gds`. Both lines of the core are instances of it, and every bench of `signoff/emetra.toml` simulates its extraction. Each row's implant is drawn after the row's devices and encloses its tallest diffusion by 0.125 um. Area and wiring capacitance come from `signoff run signoff/delay_line.toml` in the `.ci/run` of commit a6f87a4 (Magic's extraction, capacitance only); the line drawn now extracts to the same netlists, byte for byte, and its `signoff run signoff/delay_line.toml` passes DRC in the kit's KLayout deck and in Magic, LVS, and the planted missing via (caught by LVS).

The sign-off's DRC does not check an implant's enclosure of diffusion or tap, the kit's rules nsd.5a and psd.5a (0.125 um): the kit's KLayout deck has no such rule, and Magic's passes an NMOS whose nsdm ends 0.115 um past its diffusion. `make layout` therefore runs `layout/implant_check.py` on both GDS files, which prints each miss with its place and enclosure and fails on any; on the line drawn now it finds none.

| Cell | Area | Wiring capacitance |
|---|---|---|
| delay_line | 875.9 um2 (115.4 by 7.4 um) | 238.5 fF |
| delay_line_half | 57.7 um2 | 14.1 fF |

![Drawn delay line](doc/delay_line_layout.png)

![Drawn half-cell](doc/delay_line_half_layout.png)

The plots are made by `doc/plot_layout.py` from `build/gds`.

## Results

Every row of the line, the ring and the loop below comes from the `.ci/run` of commit a6f87a4 on a clean clone with an empty HOME, run on seven cores (`taskset -c 0,1,3-7`, six runs at a time, with a short CPU comparison on the eighth core), through `signoff run -j 6` on `signoff/delay_line.toml` and `signoff/emetra.toml`. That run took 72.2 minutes and 356.2 CPU minutes in all (the wall time and `times` lines at the end of `.ci/run`). The two-core run of commit c80df83, whose tree differs from a6f87a4 only in the ring return's input gate, was stopped at 102 minutes with the two mismatch loop runs left, so this tree's two-core wall time is not known (design notes, Return awake while converting). The rows of the OTA and integrator, the pump, its follower, the bias, the PFD and the quantizer come from the two-core `.ci/run` of commit 3e202e2 (95.2 minutes, 188.7 CPU minutes); none of those blocks or their benches has changed since. The delay line and its half-cell are drawn, and every bench simulates their extraction: rows marked "extracted" or "line extracted" below simulate the drawn line with every other block as its schematic, and the other rows are schematic alone. In the run of a6f87a4 `signoff/delay_line.toml` ended SIGNOFF PASS and `signoff/emetra.toml` SIGNOFF OPEN with 33 of 53 spec items passed. The pump transfer sweeps trims 1, 4 and 7; the calibration chose trim 4 at tt, trim 1 at ss_cold and trim 7 at ff_hot. Range and quantization bind at tt; the ss_cold and ff_hot columns give what the calibration read there, which is what your die's `full_scale` tells you. The loop bench writes each run's per-cycle table, `cycles.txt`, into its run folder. The model, the calibration bench and the flow are not built yet, so their rows stand on the pending list with the rows below that are not met.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Skew error at +300 ps, loop on transistors (line extracted) | 30 ps | 1.49 ps | 9.51 ps | 1.34 ps | met |
| Skew error at -300 ps, loop on transistors (line extracted) | 30 ps | 4.79 ps | 17.12 ps | 4.59 ps | met |
| Skew error at +300 ps, two mismatch seeds at tt (line extracted) | 30 ps | 35.07 and 15.59 ps | | | not met, pending |
| Range, FS/2 from the transistor ring (line extracted); the limit binds at tt | at least 700 ps | 703.85 ps | 1084.50 ps | 531.50 ps | met at tt |
| Quantization, FS/7/128 (line extracted); the limit binds at tt | at most 1.6 ps | 1.571 ps | 2.421 ps | 1.186 ps | met at tt |
| Reach of the lines in conversion at zero skew, negative and positive (`line_reach`, line extracted) | at least 700 ps | 703.73 and 703.86 ps | | | met |
| Power while converting (line extracted) | at most 3 mW | 2.19 mW | | | met |
| CPU time of one loop run, +300 and -300 ps (line extracted) | 12 min (budget) | 35.2 and 31.6 min (seeds 38.7 and 39.4 min) | 42.9 and 43.6 min | 34.3 and 30.3 min | not met, pending |
| Wall time of `.ci/run` on two cores | at most 100 min | not measured on commit a6f87a4; that of commit c80df83 was stopped at 102 min with two loop runs left | | | not met, pending |
| Same, room for the model, the calibration bench and the flow (Design review of the Emetra plan, R22) | at most 85 min | over 102 min | | | not met, pending |
| OTA DC gain in the integrator loop | at least 55 dB | 60.8 dB | 60.6 dB | 58.4 dB | met |
| Integrator loop phase margin, quantizer in track as the load | at least 55 deg | 105.7 deg | 115.9 deg | 96.3 deg | met |
| Phase margin in reset, OTA as a follower | at least 55 deg | 56.4 deg | 87.3 deg | 55.8 deg | met |
| Pump transfer zero crossing, worst of trims 1, 4 and 7 | within 3 ps | 2.47 ps | 3.98 ps (trim 1) | 2.76 ps | not met at ss_cold, pending |
| Same at -40 C and 125 C (tt) | within 3 ps | 2.94 ps and 5.17 ps (trim 1) | | | not met at 125 C, pending |
| Pump transfer zero crossing, five mismatch seeds, from the short deck `pump_zero_trims` | within 8 ps | 0.3 to 5.5 ps, and 9.3 ps on seed 5 | | | not met on seed 5, pending |
| Sigma of the zero crossing over eight seeds, calibration trim (`pump_zero`) | at most 2.5 ps | 4.21 ps | | | not met, pending |
| Pump transfer slope match, worst trim | at most 2 % | 0.55 % | 1.62 % | 0.85 % | met |
| Same at -40 and 125 C (tt) | at most 2 % | 1.58 and 0.62 % | | | met |
| Pump transfer wrong-way steps, all three trims | 0 | 0 | 0 | 0 | met |
| Same at -40 and 125 C (tt) | 0 | 0 and 0 | | | met |
| Pump I_up against I_dn at V(out) = VCM, trims 0, 4 and 7 | at most 0.5 % | 0.88 % | 1.14 % | 0.62 % | not met, pending |
| Pump headroom, out at VCM +/- 150 mV | at least 100 mV | 67.8 mV | 116.0 mV | 53.4 mV | not met at tt and ff_hot, pending |
| Bias matching loop phase margin, pump at trim 0 and 7 | at least 55 deg | 70.8 deg | 69.3 deg | 75.8 deg | met |
| Dummy-node follower phase margin | at least 55 deg | 75.2 deg | 80.1 deg | 70.0 deg | met |
| Dummy-node follower offset | at most 0.5 mV | 0.17 mV | 0.06 mV | 0.25 mV | met |
| PFD reset pulse | 150 to 250 ps | 178 to 194 ps | 224 to 247 ps | 150 to 162 ps | met |
| Bias start-up after the supply ramp | at most 10 us | 0 us | 0 us | 0 us | met |
| Divided ring, half-cell 0 alone, -40 and 125 C (line extracted) | at most 200 MHz | 107.8, 104.5 MHz | 67.6, 72.5 MHz | 150.9, 138.9 MHz | met |
| Half-cell increment sigma over mean, 28 half-cells, two seeds (`halfcell_sigma`, extracted) | 0.7 to 1.2 % | 2.15 and 2.42 % | | | not met, pending |
| Bypassed half-cell delay sigma, same run (extracted) | at most 0.6 ps | 2.58 and 3.04 ps | | | not met, pending |
| One-cell ring period, -40 and 125 C (`ring_div`, extracted) | at most 3.3 ns | 2.32, 2.39 ns | 3.70, 3.45 ns | 1.66, 1.80 ns | not met at ss_cold, pending |
| Line increments alone against with all others enabled, and the code-5 sum (`line_add`, extracted) | 0.5 and 1 ps | 0.191 and 0.096 ps | | | met |
| Ring increment of cell 6 against its single-pass increment (`line_add`, extracted) | 0.5 ps | 0.103 ps | | | met |
| Mapping window at 55 % duty, code 6, 7, 6: extra edges, increment step, margin (`map_window`, extracted) | 0, 1 ps, at least 0.3 ns | | 0, 0.20 ps, -0.0925 ns | | margin not met, pending |
| Drawn line full scale, single pass (`line_fs`, `signoff/delay_line.toml`, extracted) | 1400 to 1433.6 ps | 1421.8 ps | | | met |
| Model against transistors at +300 ps | 10 ps | | | | model not built, pending |

### Step error of the loop figures

On the drawn line the loop's reading scatters over a few codes of 128 as the step control changes, instead of carrying one bias as on the first cut's schematic, so the step error of a loop figure is the spread of its readings at tight settings. CI runs the loop transient with trapezoidal integration at reltol 1e-3. `make loop-converged` runs the same eight loop runs with gear integration at reltol 5e-4, and gear at reltol 1e-3 is the second tight setting. The table gives each run's signed skew error: CI's from the `.ci/run` of commit f920187 on 8 cores, the tight settings' from trial copies of the tree at commit 9b06b25 with each setting in `benches/loop.py`, 21 runs side by side on 8 cores (-300 ps at ss_cold from the runs of the Design review of the Emetra plan, R31), all with the line extracted. Trapezoidal integration at reltol 2e-3, which took 27 to 30 % less CPU in the loop transient in the review's side-by-side runs, read two to six codes outside the tight spread on six of the eight runs, so CI keeps reltol 1e-3 (design notes, Loop step control on the drawn line).

| Run | CI (trapezoidal, reltol 1e-3) | Gear, reltol 1e-3 | `make loop-converged` (gear, reltol 5e-4) | CI from the middle of the tight spread |
|---|---|---|---|---|
| +300 ps, tt | +6.50 ps | +4.91 ps | +6.50 ps | +0.80 ps |
| -300 ps, tt | -9.67 ps | -12.85 ps | -9.67 ps | +1.59 ps |
| +300 ps, ss_cold | -4.06 ps | -4.06 ps | -1.62 ps | -1.22 ps |
| -300 ps, ss_cold | -22.84 ps | -17.95 ps | -20.39 ps | -3.67 ps |
| +300 ps, ff_hot | +6.03 ps | +6.03 ps | +8.43 ps | -1.20 ps |
| -300 ps, ff_hot | -0.03 ps | +1.17 ps | +1.17 ps | -1.20 ps |
| +300 ps, tt, mismatch seed 1 | +35.24 ps | +33.64 ps | +32.03 ps | +2.40 ps |
| +300 ps, tt, mismatch seed 2 | -23.69 ps | -23.69 ps | -23.69 ps | 0 |

CI's readings lie inside the tight settings' spread on five runs and one code outside it on three. The step error of the loop figures is therefore about +/-2.4 ps at tt and ff_hot and +/-3.7 ps at ss_cold, where one code is 2.45 ps; the tight settings themselves differ by up to two codes (3.18 ps at tt and -300 ps). Each run's split into line term and mean lead is in the design notes (Offset split of the loop, and Loop step control on the drawn line). These runs predate the leading-edge ring return, which changed the calibrated full scale and so every reading; the step error has not been measured again since.

## Running it

You need the `signoff` command, the project's sign-off tool, on your PATH, with ngspice 45 (with d_cosim and Icarus support), Icarus Verilog, Yosys, Magic, Netgen, KLayout and Python 3 with NumPy, pytest and KLayout's `klayout` module (`$PYTHON_EXE`). The SKY130 PDK must be under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list, `signoff/pending`.

Run the loop on transistors at typical and print the skew it reads:

    make loop

It runs `signoff sim signoff/emetra.toml loop_p300 --corner tt --samples 0` into `build/loop` and prints what that printed, which it also keeps in `build/loop.txt`: the figure line `loop_p300 tt: skew_ps=..., skew_error_ps=..., signed_error_ps=..., line_offset_ps=..., mean_lead_ps=..., ...` with the reading of +300 ps, its error and its split, and then one line for each row that `signoff sim` judged at tt, met, missed or not measured. model_agreement reads "not measured" until the model is built, so `signoff sim` exits 1, and the target's last line gives that exit status. The target itself ends with exit 0 whenever the bench gave its reading, and with exit 1 only when it gave none; the verdict, with the pending list, is `signoff run`'s. It took 35.2 CPU minutes in the seven-core `.ci/run` of commit a6f87a4 and 15.9 in the two-core one of commit 3e202e2, whose machine load and tree differ.

Besides the figures, the loop bench writes `cycles.txt` into its run folder, with a row for each clk_a cycle after ring mode: t(B_d) - t(A_d) at the PFD, V_int just before the strobe and the code. Its progress lines give the CPU seconds of the ring, calibration and loop steps.

Run CI's eight loop runs (+300 ps and -300 ps at each corner, and the two mismatch seeds at +300 ps) with gear integration at reltol 5e-4, the tight step control, outside CI:

    make loop-converged

It writes the runs into `build/converged` and what `signoff sim` printed into `build/converged.txt`. As `make loop`, it ends with exit 0 when every run gave its reading, whatever rows missed, and with exit 1 when one gave none. Seven of its eight runs took 314 CPU minutes side by side with 14 other loop runs on 8 cores (design notes, Loop step control on the drawn line), so expect about 360 CPU minutes.

Draw the delay line and its half-cell into `build/gds` (`make build` does this too), and redraw the layout plots in `doc/` from them:

    make layout
    $PYTHON_EXE doc/plot_layout.py

`make layout` fails, and removes `build/gds/delay_line.gds`, when the implant check finds a miss. `signoff run signoff/delay_line.toml` then checks the drawn line alone: DRC in the kit's KLayout deck and in Magic, LVS against `cells/delay_line.sp`, extraction, and the line's full scale at tt on the extracted netlist (`benches/line_fs.sp`). `signoff/emetra.toml` simulates the extracted line and half-cell in every bench.

Run the tests (the own tests of the measurement code and of the implant check, then `signoff run` on every configuration in `signoff/`):

    make test

`.ci/run` installs what the project uses, builds the logic and runs `make test`, then prints the pending list.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | One SPICE file a block |
| layout | The delay line's layout script (klayout.db on the kit's layers) and its implant check |
| benches | ngspice decks of the block benches, and `loop.py`, the command bench of the whole loop |
| rtl | Synthesisable SystemVerilog of the calibration logic |
| tb | Icarus testbench of the calibration on ring periods, and the logic wrapper that the loop runs in d_cosim |
| emetra | Python measurements on simulated waveforms |
| tests | Tests of the measurements and of the implant check (`tests/cases` holds their inputs) and planted faults (`tests/faults`) |
| signoff | The sign-off configurations (`emetra.toml` for the whole circuit, `delay_line.toml` for the drawn line), the locked limits and the pending list |
| doc | Design review, design notes, and the layout plots with their script |
