# Emetra

Emetra is an on-die clock-skew monitor for a SKY130 SoC. It measures the skew between two 50 MHz clock-tree leaves over ±700 ps with 1.6 ps quantization over 128 cycles, and calibrates itself at each power-up. The converter is a first-order, 3-bit delta-sigma TDC whose feedback DAC is a delay line of 14 half-cells. At power-up the line is closed into a ring, every half-cell is timed alone, and the cells are paired largest with smallest and used in the order largest, smallest, second largest and so on (Research on Calibration Techniques for Analog Circuits, chapter 5.2). The host averages the 3-bit code and scales it by the calibrated full scale FS:

    skew = t_B - t_A = (mean code - 3.5) x FS / 7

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
| delay_line | cells/delay_line.sp | Ring mux, 14 half-cells with a bypass each, output buffer |
| ring_return | cells/ring_return.sp | Inverting one-shot that relaunches one low pulse per lap, held low while ring_en is low |
| tspc_div4 | cells/tspc_div4.sp | Two self-starting TSPC divide-by-2 stages |
| pfd | cells/pfd.sp | Tri-state PFD of two resettable flip-flops with a hold input |
| charge_pump | cells/charge_pump.sp | Cascoded, steered pump with a 3-bit current trim |
| ota | cells/ota.sp | Two-stage Miller OTA |
| integrator | cells/integrator.sp | OTA with C_int and an lvt reset switch (a level) |
| quantizer | cells/quantizer.sp | res_high_po ladder and seven StrongARM comparators with latches |
| bias | cells/bias.sp | Self-biased reference with start-up |
| emetra_core | cells/emetra_core.sp | Both lines, dividers, PFD, pump, integrator, quantizer and bias (a level) |
| emetra_cal | rtl/emetra_cal.sv | Start-up calibration, mapping and code register |
| emetra_handover | rtl/emetra_handover.sv | Hand-over from ring mode to conversion |
| emetra_map | rtl/emetra_map.sv | Count the ones and enable the cells whose slot is below the count |

## Results

RESULTS_TABLE

## Running it

You need the `signoff` command, the project's sign-off tool, on your PATH, with ngspice 45 (with d_cosim and Icarus support), Icarus Verilog, Yosys and Python 3 with NumPy and pytest. The SKY130 PDK must be under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list, `signoff/pending`.

Run the loop on transistors at typical and print the skew it reads:

    make loop

Run the tests (the measurement code's own tests, then `signoff run` on every configuration in `signoff/`):

    make test

`.ci/run` installs what the project uses, builds the logic and runs `make test`, then prints the pending list.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | One SPICE file a block |
| benches | ngspice decks of the block benches, and `loop.py`, the command bench of the whole loop |
| rtl | Synthesisable SystemVerilog of the calibration logic |
| tb | Icarus testbench of the calibration on ring periods, and the logic wrapper that the loop runs in d_cosim |
| emetra | Python measurements on simulated waveforms |
| tests | Tests of the measurements (`tests/cases` holds their inputs) and planted faults (`tests/faults`) |
| signoff | The sign-off configuration, the locked limits and the pending list |
| doc | Design review and design notes |
