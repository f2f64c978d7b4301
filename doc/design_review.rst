Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. Each finding below comes with the case that failed, the fix that went into the plan, and the test or run that covers it. Status says whether that test is built in the current tree or which later part brings it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - R1
     - With a TG bypass and no driver between half-cells, a run of bypassed cells is an RC ladder, so single-cell increments depend on position (45 to 100 ps) and a scattered code-5 mapping is 31 to 148 ps longer than the sum of its increments.
     - fatal
     - A restoring buffer after each half-cell's selection, so no two TGs are in series. D(S) - D(none) equals the sum of single increments within 1 ps.
     - Bench ``line_add`` at tt: rows ``r1_increment_agreement`` (cells 0, 6 and 13 alone and with all others enabled, within 0.5 ps) and ``r1_code5_sum`` (within 1 ps). Met on the drawn and extracted first cut: 0.191 and 0.096 ps in the ``.ci/run`` of commit a6f87a4, with every difference taken within one divider phase (design notes, Divider phase in the line bench); the bench had read 0.97 and 3.07 ps before. ``make crossings`` runs the bench at the crossings (doc/crossings.rst).
   * - R2
     - The ring times both edges while the loop uses only the rising one. Rise and fall increments are nearly independent under mismatch, so sorting on their mean gives an inl_ratio of 0.73 against the limit of 0.6.
     - serious
     - ring_return is a one-shot that relaunches one high pulse per lap and starts each lap on the pulse's rising edge, so the ring period holds only the line's rising-edge delay. The model draws rising and falling increments separately.
     - Row ``r2_ring_matches_pass`` (bench ``line_add``, tt): the ring-measured increment of cell 6 equals its single-pass rising increment within 0.5 ps. Met: 0.103 ps on the extracted line in the ``.ci/run`` of commit a6f87a4 (design notes, Divider phase in the line bench). Cell 6 is even, so the row could not see the odd cells that the first return read 2.3 ps long (design notes, Ring timed on the pulse's trailing edge). The array mismatch run, the 0.95 correlation on a transistor seed and inl_ratio with separate edges come with the model.
   * - R3
     - g = I_cp U / (C_int dV_tap) is 1 at tt, but U is 1.6 to 2.1 times longer at ss_cold, so g reaches 2.1 and the codes limit-cycle between 1 and 7 (27.6 ps error at +300 ps).
     - serious
     - A 3-bit pump trim chosen from FS keeps g within 0.7 to 1.4 at every corner. dV_tap at most 100 mV.
     - The calibration chooses the trim and the loop benches run with it at every corner. The model checks at ss_cold and ff_hot with the pump current off by 25 %, and a transistor loop at the extreme trim, come with the model.
   * - R4
     - In ring mode A_d runs at 220 to 800 MHz against B_d at 50 MHz, so the pump drives the integrator to a rail, and at the handover UP is already set, which costs the first reading 11 to 35 ps.
     - serious
     - A hold input keeps both PFD flip-flops reset while ring_en or int_reset is high. Handover order: en takes the mapping with hold high, ring_en falls, two cycles pass, hold and int_reset fall on a falling clk edge, ready rises four cycles later. The reset switch uses lvt devices.
     - The loop benches start in ring mode and run the handover of ``emetra_handover`` in d_cosim before the 128 judged cycles, which start at the first rising edge after ready. Own rows ``r4_ring_mode_ran`` (divided-ring edges in ring mode) and ``r4_pump_held`` (UP or DN time while the ring runs) on the +300 ps loop bench at every corner. Built. The check of hold against ring_en over a whole calibration comes with cal_bench.
   * - R5
     - At 1.62 V the low taps lie at 0.45 to 0.65 V, below what an nfet_01v8 pair needs at ss and -40 C, so those comparators decide tens of ns late.
     - serious
     - pfet_01v8_lvt input pairs below VCM and nfet_01v8_lvt pairs at and above it, dV_tap 60 to 100 mV.
     - Bench ``quant_decide`` drives each comparator at its own tap with 5 mV overdrive of either sign: own rows ``r5_decision_time`` (1 ns) and ``r5_decisions`` at every corner. Built.
   * - R6
     - At code 7 on ss_cold a ripple count of ones settles at 18.4 to 20.8 ns, while the next edge reaches half-cell 0 at about 20.3 ns, so a cell can switch with an edge inside it.
     - serious
     - A shallow mapping, the q to en path held to 3 ns at the slow corner by set_max_delay, a clk_a duty cycle of 45 to 55 %, and the mapping's corner delay on the d_cosim outputs.
     - The loop benches put 1.5, 3 and 1 ns on the mapping outputs at tt, ss_cold and ff_hot. Built. Deck ``map_window`` steps the code 6, 7, 6 at ss_cold through the line, the quantizer and the mapping in d_cosim with 3 ns on its outputs, at 55 % duty and 1 mV from tap0: rows r6_extra_edges and r6_step_increment. Built and met on commit d299f6f (no extra edge, 0.007 ps, ``signoff sim`` at ss_cold, schematic), and with the first cut's line restored on that tree (no extra edge, 0.034 ps). The SDC's set_max_delay comes with cal_flow.
   * - R7
     - With FS at 1400 ps and a 5 ps replica offset +700 ps reads 695 ps, at ff_hot +600 ps reads +550 ps, and a stopped clk_b reads +FS/2, all without a warning.
     - serious
     - FS of 1415 to 1433 ps at tt, a sticky overrange flag after 8 cycles at code 0 or 7, and each die's range given as full_scale/2 in the datasheet.
     - ``emetra_cal`` has the overrange flag. Its set and clear checks in cal_bench, the model runs at +700 ps and at ff_hot, and the stopped-clk_b run are not built yet and stand on the pending list.
   * - R8
     - The replica is not calibrated and its offset is 3.24 sigma_h, so a 2.5 % sigma fails 30 ps often, while below the count step the sort can't work.
     - serious
     - Both edges of ring_div are counted, halving the step. Rising-edge sigma_h 0.7 to 1.5 % at tt. A zero-offset step as a later mode.
     - ``emetra_cal`` counts both edges with a window synchronised on each edge, so the two counts split a period. Bench ``halfcell_sigma`` times 28 independent half-cells on two seeds at tt: row halfcell_sigma_h (0.7 to 1.2 %) read 0.73 and 0.88 % with the resized line of commit d299f6f, where the count step is 0.40 ps at tt and 1.01 ps at ss_cold (T squared over 10.24 us for the one-cell rings of 2.01 and 3.21 ns in ``ring_div``), 0.39 and 0.66 % of the increment. The tree keeps the first cut (2.89 and 3.46 %, pending), because the resized line missed power and two-core CI (design notes, Resized line in the loop). Row ``skew_p300_mismatch`` runs two seeds. The model's array run at every corner comes with the model.
   * - R9
     - range_tt and quantization_tt leave FS a window of 1400 to 1433.6 ps, and one count of the all-bypassed window moved FS by 8.2 ps.
     - serious
     - FS aimed at 1415 to 1433 ps, both edges counted, the budget kept per corner.
     - Rows ``range_tt`` and ``quantization_tt`` from the loop benches. Built. Re-centred after extraction with the first delay inverter's width: line_fs reads 1413.6 ps at tt on the extracted line, and the loop's ring 1422.9 ps (design notes, Full scale of the ring against a single pass). The sweep of the ring_div start phase comes with cal_bench, and the ss_cold error terms go in the design notes once ss_cold closes.
   * - R10
     - One loop run of about 650 MOSFETs over 2.72 us took 15 CPU minutes with 15 separate ring runs, so nine runs needed two waves on 8 cores.
     - serious
     - One ring transient stepping through the 15 settings, two mismatch samples, at most 12 minutes for one loop run, 1,024 cycles per INL point in the model.
     - Each loop bench prints ``cpu_minutes``, and ``.ci/run`` prints the CPU time of the whole run. Built. In the CI run of commit d6f5f8c a loop run took 16.0 to 22.4 CPU minutes, so the 12-minute budget is missed and stands on the pending list; the whole run took 190 CPU minutes (budget 200) and 33.5 minutes (budget 45). Looser tolerances were measured and not taken (design notes, CPU time).
   * - R11
     - FS at ff_hot is about 1000 ps, so a +/-500 ps INL sweep reaches the range end and measures overload.
     - serious
     - The INL rows hold at tt and ss_cold. The datasheet gives ff_hot's range and INL over its own range.
     - The model's ff_hot sweep as a make target comes with the model.
   * - R12
     - A die calibrated at -40 C and run at 100 C reads +300 ps as 320 to 335 ps.
     - minor
     - A recal input that re-enters ring mode through the held-PFD sequence, and datasheet guidance on when to use it.
     - ``emetra_cal`` returns to calibration on recal. The recalibration checks in cal_bench and the model are not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - S1
     - The plan gave neither the idle level of ring_return nor the phase of ring_en. Raised 0.5 ns after the rising edge that is still inside the line, ring_en lets a second edge in when the return releases a low output (two pulses, N doubles), and lets none circulate when it idles high and the edge leaves first.
     - serious
     - ring_en is registered on the falling edge of clk_a, and ring_return holds its output low while ring_en is low. The release to high is then the one rising edge that enters, because no rising edge of clk_a is in the line from 3.5 ns after the rising edge to the next one.
     - Bench ``ring_div`` stops and restarts the ring with clk_a running at both temperature ends of every corner, and own row ``s1_one_pulse`` compares the ring period with the single-pulse expectation from an open copy. The loop benches start the ring the same way.
   * - S2
     - The start-up row measured settling to the final value of the same ramp, so a reference stuck at zero current settles onto its leakage at once and passes.
     - serious
     - The band is taken around the intended operating current, found by a separate operating point with the self-biased loop forced into its conducting state, and the measure fails when the ramp never reaches it.
     - Bench ``bias_startup`` at every corner. Built.

Review of the first landing
---------------------------

After the first landing the loop was simulated as it stood, and a reviewer read the changed plan with the measured figures. Findings R13 and R19 come from those simulations, R14 to R18 from the reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - R13
     - The pump's dummy node hung on a divider, so it carried I_up - I_dn and the history of the pulses, and the transfer had an offset and the wrong sign for short pulses (+46.6 fC at zero lead at ff_hot, not monotonic at tt).
     - fatal
     - The pump steers with pairs held in saturation, so no switch connects out to another node's voltage, and a follower of the pump's own holds the dummy node at V(out). Both pairs take their timing from the same phase detector edges, and a 1 pF capacitor holds the summing node during the pulses. Narrow units keep the drain capacitance on sp and sn small, the off-going pair device turns off within the reset pulse, and a loop in the bias block (``bias_match``) matches the pfet reference current to the nfet one at every corner.
     - Bench ``pump_transfer`` with rows pump_zero_crossing, pump_slope_match and pump_monotonic at every corner and at -40 and 125 C, and pump_zero_crossing_mismatch on five seeds. Bench ``pump_follower`` with rows pump_follower_margin and pump_follower_offset, and bench ``bias_loop`` with row bias_match_margin. Built. In the CI run of commit d6f5f8c the zero crossing misses at ss_cold (3.98 ps, trim 1), at 125 C (5.17 ps) and on one of the five mismatch seeds (9.91 ps), and pump_matching misses (see signoff/pending). The slopes, the wrong-way steps, the -40 C crossing and the two-stage follower's offset (0.06 to 0.25 mV) and phase margin (70.0 to 80.1 deg) are met.
   * - R14
     - The mismatch budget left out the bypass paths and the follower.
     - serious
     - Three random terms held to a root sum of 6 ps at tt.
     - Bench ``halfcell_sigma`` with rows halfcell_sigma_h (0.7 to 1.2 %) and halfcell_bypass_sigma (0.6 ps) on two seeds at tt. Built. Met by the resized line of commit d299f6f (0.73 and 0.88 %, 0.48 and 0.46 ps, ``signoff sim`` at tt, schematic), with the input buffer, the TGs and the ring mux seven times the first cut's width and each half-cell buffering its enable (design notes, Half-cell sigma of the first cut), which read the mismatch seeds of the loop 1.69 and 10.61 ps off. That line took 3.16 mW against 3 mW and four times the first cut's CPU a loop run, so the tree keeps the first cut (2.89 and 3.46 %, 2.33 and 2.62 ps), and both rows stand on the pending list (design notes, Resized line in the loop). The follower's sigma row is not built yet (signoff/pending, follower_sigma).
   * - R15
     - The ss_cold mapping window does not close at 55 % duty.
     - serious
     - 0.88 D(none) + t_map at most 5.3 ns.
     - Deck ``map_window``, row r15_window_margin (0.3 ns) at ss_cold. Built. Met by the resized line of commit d299f6f with 0.85 ns, D(none) at ss_cold 2.08 ns (``signoff sim`` at ss_cold, schematic). The first cut's line, which the tree keeps (design notes, Resized line in the loop), leaves 0.259 ns with D(none) 2.63 ns, and the row stands on the pending list.
   * - R16
     - The ss_cold count step is two to three times the budgeted one.
     - serious
     - One-cell ring period at ss_cold held to 3.3 ns.
     - ``ring_div`` prints the one-cell period at -40 and 125 C at every corner, row r16_one_cell_period (3.3 ns). Built. Met by the resized line of commit d299f6f, 3.21 ns at ss_cold and -40 C, with D(none) 2.09 ns there and the fastest ring dividing to 182.3 MHz at ff_hot and -40 C (design notes, One-cell ring at ss_cold). The first cut, which the tree keeps, takes 3.81 ns, and the row stands on the pending list (design notes, Resized line in the loop).
   * - R17
     - Overrange is set inside the range.
     - serious
     - Overrange after 32 cycles in a row at code 0 or 7.
     - Waits for the model and cal_bench.
   * - R18
     - Looser ring-transient tolerances reach FS 14 times.
     - moderate
     - The ring transient keeps reltol 1e-4 and trtol 1 unless its 15 periods stay within 0.1 ps.
     - The ring transient still runs at reltol 1e-4 and trtol 1. A comparison at reltol 2e-4 and 5e-4 on the tree of commit 66db1b5 moved the 15 periods by 1.1 to 1.7 ps and by 3.7 to 7.2 ps at the three corners, so the tolerance stays (design notes, CPU time). The loop bench added KLU to both transients. With the resized line of commit d299f6f, chgtol 5e-14 and 1e-13 moved the 15 periods by 0.36 to 1.15 ps at tt, so they are not used (design notes, Resized line in the loop).
   * - R19
     - ota_loop loaded the OTA with about 50 fF of gates, while the quantizer tracks V_int onto seven 50 fF capacitors.
     - serious
     - ota_loop loads the OTA with the quantizer subcircuit in track, and the compensation restores 55 deg.
     - Bench ``ota_loop`` with rows ota_gain, ota_phase_margin and ota_reset_phase_margin at every corner. Built; the figures are in the CI run.

Review of the two-core CI run
-----------------------------

Once the loop read within 10 ps at every corner, main at commit 58fd9e5 was run on a clean clone on 8 cores and on two cores, and the loop at tt and ss_cold at several step controls. Findings R20 to R24 come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - R20
     - The loop holds the mean lead of B_d over A_d at the phase detector and pump's own zero, so a run's signed error splits into a line term (the replica against the mapped line at the operating codes) and the mean lead. On mismatch seed 1 the lines moved by +25.5 ps and the phase detector and pump by +14.7 ps, and the transfer's zero crossing has a sigma of 4.1 to 5.4 ps over sixteen seeds against its 2.5 ps share.
     - serious
     - Print the split in every loop run. Find the devices that move the zero crossing and grow them until its sigma over eight seeds is at most 2.5 ps. The line term waits for the half-cell matching of R14.
     - ``loop.py`` prints ``line_offset_ps`` and ``mean_lead_ps`` (built, with tests; each run's split is in the design notes, Offset split of the loop). Bench ``pump_zero`` with row pump_zero_sigma over eight seeds at the calibration trim (built). The sigma reads 4.21 ps, and the best of three recorded attempts 3.48 ps, so the row is pending (design notes, Zero-crossing sigma by device group). skew_p300_mismatch stays pending.
   * - R21
     - The line term at ss_cold is -14.2 ps at +300 ps against its 7 ps share, and about half of it is step error (-7.1 ps with gear integration).
     - moderate
     - R23's step control, then the ss_cold parts of the line's matching and timing work (D(none) within 2.6 ns, the mapping window deck).
     - Open. No converged step control fits two-core CI (R23), so CI's line term at ss_cold keeps its step error, and ``make loop-converged`` gives the converged figures. The ss_cold parts of the line are not built yet (signoff/pending, review_r6_deck and the line's rows).
   * - R22
     - CI took 103.2 minutes on two cores, against the 120 minutes at which it stops, before the model, the drawn line, the calibration bench and the flow.
     - fatal
     - Take every lever that moves no figure by more than 1 ps (0.1 ps for ring periods), measured side by side, and budget each bench still to come (Emetra architecture, Budgets).
     - Open. The ``.ci/run`` of commit a10b9f8 took 71.1 minutes and 141.8 CPU minutes under ``taskset -c 0,1``; with the drawn line in every bench that of commit f46cedb took 98.3 minutes and 195.0 CPU minutes, and that of commit 3e202e2 95.2 minutes and 188.7 CPU minutes with the same figures (39.4 minutes on 8 cores for commit f920187), against the 85 minutes of the fix. Trapezoidal integration at reltol 2e-3, the lever that would have brought it to about 85 minutes, read outside the tight step controls' spread on six of eight loop runs (R31), and halfcell_sigma now stops after its last measured edge with the same figures; each bench's CPU minutes on the drawn line are in the design notes (CPU time). A loop run still takes more than the 12 CPU minutes of the budget; both are listed in signoff/pending (review_r10_cpu).
   * - R23
     - CI's loop transient (trapezoidal, reltol 1e-3) reads +300 ps 7.9 ps below the converged 302.06 ps at tt, and 7.3 ps below at ss_cold, against the budget's 2 ps.
     - serious
     - The cheapest step control within 2 ps of the converged reading, as far as two-core CI allows, a make target with the converged figures, and the step error of CI's figures in the README.
     - On the first cut's schematic no setting within 2 ps fitted two-core CI (design notes, Loop step control). On the drawn line the readings scatter over a few codes instead (R31), and CI's trapezoidal integration at reltol 1e-3 reads within one code of the spread of gear at reltol 1e-3 and 5e-4 on all eight loop runs. ``make loop-converged`` runs gear at reltol 5e-4, and the README gives its readings beside CI's with the spread as the step error, -3.67 to +2.40 ps from the middle of the tight spread. Open, listed in signoff/pending (review_r23_step): the 2 ps of the budget holds only as a spread of about +/-2.4 ps at tt, and one code of 2.45 ps at ss_cold exceeds it.
   * - R24
     - pump_headroom ran at ss_cold only (116.0 mV), while pump_match gives 67.8 mV at tt and 53.4 mV at ff_hot against 100 mV.
     - serious
     - Hold the row at every corner, with units and rails set for all three.
     - pump_headroom now runs at every corner. Three recorded attempts met the margin at every corner but broke the transfer's slope match at ss_cold or its -40 C crossing, so the row is pending with the figures of the CI run (design notes, Headroom at every corner).

Review of the drawn line's loop runs
------------------------------------

Once every bench simulated the drawn line, main at commit 9b06b25 was run at several step controls in the loop transient. Finding R31 comes from those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - R31
     - On the drawn line the loop's reading scatters over successive codes with the step control and does not close in as the tolerance tightens: at tt and +300 ps trapezoidal integration at reltol 1e-3 and gear at reltol 5e-4 read +6.50 ps, gear at reltol 1e-3 +4.91 ps and trapezoidal at reltol 2e-3 +1.73 ps.
     - serious
     - CI takes the cheapest setting whose readings lie inside the tight settings' spread, or within one code of it, on all eight loop runs; ``make loop-converged`` runs gear at reltol 5e-4, and the README states the spread as the step error of the loop figures.
     - The eight runs at trapezoidal reltol 2e-3, gear reltol 1e-3 and gear reltol 5e-4 are in the design notes (Loop step control on the drawn line). Reltol 2e-3 read two to six codes outside the spread on six runs, so CI keeps trapezoidal integration at reltol 1e-3, which reads within one code of it on all eight. ``make loop-converged`` runs gear at reltol 5e-4, and the README gives both readings and the spread. The CPU that reltol 2e-3 would have saved stays open under R22.

Review of the reach at typical
------------------------------

A run of the whole core at zero skew, ``line_reach``, found R32.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - R32
     - At tt the lines reached 699.34 ps; the ring overstated the line by 23 ps.
     - serious
     - Leading-edge ring timing, longer increments, named en drive.
     - ``line_reach``: 703.73 and 703.86 ps (``.ci/run`` of commit a6f87a4), met.
