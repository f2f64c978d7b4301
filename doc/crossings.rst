Crossings
=========

The CI corners pair slow transistors with cold, high passives and low supply, and fast transistors with hot, low passives and high supply. ``make crossings`` runs each block's shortest bench at four crossings of these, outside CI, with nominal devices and no mismatch. It reads ``benches/crossings.toml``, which includes the project's configuration and adds three corners, and it holds each crossing at its own temperature with ``--at temp``. Each crossing's output goes to ``build/crossings/NAME.txt`` with its run folders under ``build/crossings/NAME/``, and ``build/crossings/table.txt`` lists every bench's figures and the rows that signoff judged. The target fails when a run gives no figures or lacks one, but not when a row is missed. ``CROSSINGS_JOBS`` sets the runs at a time.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - 1
     - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - 2
     - ff_hot_low_supply
     - ff
     - 1.62 V
     - 125 C
     - low
   * - 3
     - ss_cold_low_passives
     - ss
     - 1.62 V
     - -40 C
     - low
   * - 4
     - ff_hot_high_passives
     - ff
     - 1.98 V
     - 125 C
     - high

Results
-------

Every figure below is from the schematic, run by ``make crossings CROSSINGS_JOBS=2`` under ``taskset -c 6,7`` on the tree of commit 74bc16b, in 8.6 minutes. The same command on the tree of commit f905304, whose line bench withholds an overrun ring figure, gave every figure again in 9.9 minutes. The last column is signoff's verdict on each row of the bench at that crossing, except for ``pump_zero_trims``, whose figure is set against the 3 ps of pump_zero_crossing by hand because that row reads ``pump_transfer``.

.. list-table::
   :header-rows: 1
   :widths: 16 6 44 22 12

   * - Block and bench
     - Crossing
     - Figures
     - Limits of the block's rows
     - Verdict
   * - delay_line, ``line_add``
     - 1
     - inc_rise_ps 156.45, inc_fall_ps 235.19, d_none_ns 2.6349, r1_dev_ps 1.067, r1_code5_dev_ps 2.646, r2_ring_dev_ps 1.9285
     - none away from tt (r1 and r2 rows are held at tt)
     - works
   * - delay_line, ``line_add``
     - 2
     - inc_rise_ps 102.77, inc_fall_ps 101.95, d_none_ns 1.7125, r1_dev_ps 0.697, r1_code5_dev_ps 2.075, r2_ring_dev_ps 0.19325
     - none away from tt (r1 and r2 rows are held at tt)
     - works
   * - delay_line, ``line_add``
     - 3
     - inc_rise_ps 156.45, inc_fall_ps 235.19, d_none_ns 2.6349, r1_dev_ps 1.067, r1_code5_dev_ps 2.646, r2_ring_dev_ps 1.9285
     - none away from tt (r1 and r2 rows are held at tt)
     - works
   * - delay_line, ``line_add``
     - 4
     - inc_rise_ps 75.926, inc_fall_ps 75.184, d_none_ns 1.2491, r1_dev_ps 0.685, r1_code5_dev_ps 0.91, r2_ring_dev_ps 0.25125
     - none away from tt (r1 and r2 rows are held at tt)
     - works
   * - ring_return, tspc_div4, ``ring_div``
     - 1
     - freq_mhz 65.698, ring_period_ratio 0.99725
     - freq_mhz at most 200, ring_period_ratio 0.97 to 1.03
     - met
   * - ring_return, tspc_div4, ``ring_div``
     - 2
     - freq_mhz 98.282, ring_period_ratio 0.99827
     - freq_mhz at most 200, ring_period_ratio 0.97 to 1.03
     - met
   * - ring_return, tspc_div4, ``ring_div``
     - 3
     - freq_mhz 65.698, ring_period_ratio 0.99725
     - freq_mhz at most 200, ring_period_ratio 0.97 to 1.03
     - met
   * - ring_return, tspc_div4, ``ring_div``
     - 4
     - freq_mhz 133.68, ring_period_ratio 0.99679
     - freq_mhz at most 200, ring_period_ratio 0.97 to 1.03
     - met
   * - pfd, ``pfd_reset``
     - 1
     - reset_pulse_min_ps 224, reset_pulse_max_ps 247, hold_pulses 0
     - reset pulse 150 to 250 ps, hold_pulses 0
     - met
   * - pfd, ``pfd_reset``
     - 2
     - reset_pulse_min_ps 194, reset_pulse_max_ps 213, hold_pulses 0
     - reset pulse 150 to 250 ps, hold_pulses 0
     - met
   * - pfd, ``pfd_reset``
     - 3
     - reset_pulse_min_ps 218, reset_pulse_max_ps 239, hold_pulses 0
     - reset pulse 150 to 250 ps, hold_pulses 0
     - met
   * - pfd, ``pfd_reset``
     - 4
     - reset_pulse_min_ps 154, reset_pulse_max_ps 169, hold_pulses 0
     - reset pulse 150 to 250 ps, hold_pulses 0
     - met
   * - charge_pump, ``pump_match``
     - 1
     - mismatch_pct 1.1408, margin_mv 115.96
     - mismatch_pct at most 0.5, margin_mv at least 100
     - missed (mismatch)
   * - charge_pump, ``pump_match``
     - 2
     - mismatch_pct 1.1218, margin_mv -46.877
     - mismatch_pct at most 0.5, margin_mv at least 100
     - missed (mismatch and margin)
   * - charge_pump, ``pump_match``
     - 3
     - mismatch_pct 0.92745, margin_mv 59.031
     - mismatch_pct at most 0.5, margin_mv at least 100
     - missed (mismatch and margin)
   * - charge_pump, ``pump_match``
     - 4
     - mismatch_pct 0.88929, margin_mv 89.369
     - mismatch_pct at most 0.5, margin_mv at least 100
     - missed (mismatch and margin)
   * - charge_pump, ``pump_zero_trims``
     - 1
     - zero_crossing_trim1_ps 3.978, zero_crossing_trim4_ps 0.803, zero_crossing_trim7_ps -1.237, zero_offset_worst_ps 3.978
     - zero_offset_worst_ps at most 3 (pump_zero_crossing, read here from the short deck)
     - missed
   * - charge_pump, ``pump_zero_trims``
     - 2
     - zero_crossing_trim1_ps 4.435, zero_crossing_trim4_ps 3.463, zero_crossing_trim7_ps 2.622, zero_offset_worst_ps 4.435
     - zero_offset_worst_ps at most 3 (pump_zero_crossing, read here from the short deck)
     - missed
   * - charge_pump, ``pump_zero_trims``
     - 3
     - zero_crossing_trim1_ps 2.997, zero_crossing_trim4_ps -0.698, zero_crossing_trim7_ps -2.013, zero_offset_worst_ps 2.997
     - zero_offset_worst_ps at most 3 (pump_zero_crossing, read here from the short deck)
     - met
   * - charge_pump, ``pump_zero_trims``
     - 4
     - zero_crossing_trim1_ps 7.497, zero_crossing_trim4_ps 6.704, zero_crossing_trim7_ps 5.959, zero_offset_worst_ps 7.497
     - zero_offset_worst_ps at most 3 (pump_zero_crossing, read here from the short deck)
     - missed
   * - pump_follower, ``pump_follower``
     - 1
     - follower_phase_margin_deg 80.116, follower_offset_mv 0.055604
     - phase margin at least 55 deg, offset at most 0.5 mV
     - met
   * - pump_follower, ``pump_follower``
     - 2
     - follower_phase_margin_deg 76.395, follower_offset_mv 0.070099
     - phase margin at least 55 deg, offset at most 0.5 mV
     - met
   * - pump_follower, ``pump_follower``
     - 3
     - follower_phase_margin_deg 79.343, follower_offset_mv 0.017355
     - phase margin at least 55 deg, offset at most 0.5 mV
     - met
   * - pump_follower, ``pump_follower``
     - 4
     - follower_phase_margin_deg 69.932, follower_offset_mv 0.2482
     - phase margin at least 55 deg, offset at most 0.5 mV
     - met
   * - ota, ``ota_loop``
     - 1
     - dc_gain_db 60.6, phase_margin_deg 115.92, reset_phase_margin_deg 87.349
     - each figure at least 55
     - met
   * - ota, ``ota_loop``
     - 2
     - dc_gain_db 57.114, phase_margin_deg 94.499, reset_phase_margin_deg 57.668
     - each figure at least 55
     - met
   * - ota, ``ota_loop``
     - 3
     - dc_gain_db 60.118, phase_margin_deg 106.05, reset_phase_margin_deg 76.934
     - each figure at least 55
     - met
   * - ota, ``ota_loop``
     - 4
     - dc_gain_db 58.369, phase_margin_deg 102.79, reset_phase_margin_deg 61.447
     - each figure at least 55
     - met
   * - bias, ``bias_startup``
     - 1
     - settle_us 0
     - settle_us at most 10
     - met
   * - bias, ``bias_startup``
     - 2
     - settle_us 0
     - settle_us at most 10
     - met
   * - bias, ``bias_startup``
     - 3
     - settle_us 0
     - settle_us at most 10
     - met
   * - bias, ``bias_startup``
     - 4
     - settle_us 0
     - settle_us at most 10
     - met
   * - bias, ``bias_loop``
     - 1
     - match_phase_margin_deg 69.319
     - match_phase_margin_deg at least 55
     - met
   * - bias, ``bias_loop``
     - 2
     - match_phase_margin_deg 76.672
     - match_phase_margin_deg at least 55
     - met
   * - bias, ``bias_loop``
     - 3
     - match_phase_margin_deg 70.144
     - match_phase_margin_deg at least 55
     - met
   * - bias, ``bias_loop``
     - 4
     - match_phase_margin_deg 76.863
     - match_phase_margin_deg at least 55
     - met
   * - quantizer, ``quant_decide``
     - 1
     - decide_ns 0.97, wrong_decisions 0
     - decide_ns at most 1, wrong_decisions 0
     - met
   * - quantizer, ``quant_decide``
     - 2
     - decide_ns 0.69, wrong_decisions 0
     - decide_ns at most 1, wrong_decisions 0
     - met
   * - quantizer, ``quant_decide``
     - 3
     - decide_ns 0.97, wrong_decisions 0
     - decide_ns at most 1, wrong_decisions 0
     - met
   * - quantizer, ``quant_decide``
     - 4
     - decide_ns 0.53, wrong_decisions 0
     - decide_ns at most 1, wrong_decisions 0
     - met

The line and its ring
---------------------

``line_add``'s rows hold at tt alone, so its figures at the crossings have no limit. They show a working line at all four. Every measure gave a value, the rising increment is 75.9 to 156.5 ps a cell and the ring increment of cell 6 lies within 1.93 ps of its single-pass increment. At ss_cold the falling increment is 235.2 ps against 156.5 ps rising, which the resizing of the line has to take up. The line, the ring return and the divider have no kit resistors or capacitors, so crossings 1 and 3 give the same figures, and crossing 4 gives those of ff_hot.

Before the crossings ``line_add`` read r2_ring_dev_ps as 1075.8 ps at ss_cold, because its ring windows were too short for the slow ring (design notes, Ring windows of the line bench at ss_cold). The windows are now 80 ns long with 7 ns between them, which holds 16 laps of a one-cell ring of up to about 3.9 ns, and a run whose laps overrun a window prints no r2_ring_dev_ps. ``ring_div`` times 16 laps between 34 and 100 ns, so its ring_period_ratio fails to measure above about 3.9 ns a lap, against 3.81 ns at ss_cold now (freq_mhz 65.698, a quarter of the ring frequency).

The drawn line at the crossings
-------------------------------

With the line drawn and extracted, ``line_add`` and ``ring_div`` ran again at the four crossings (``signoff sim benches/crossings.toml line_add ring_div`` at each crossing and its temperature, ``--samples 0``, on a copy of the tree of the drawn line, extracted line). Every measure gave a value, including ring_div's at ss_cold now that its transient runs to 120 ns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - line_add
     - ring_div
   * - ss_cold, -40 C (and crossing 3, which is the same)
     - inc_rise_ps 153.57, inc_fall_ps 258.07, d_none_ns 3.0714, r1_dev_ps 2.231, r1_code5_dev_ps 5.995, r2_ring_dev_ps 4.4665
     - freq_mhz 59.788, ring_period_ratio 0.98841, one_cell_period_ns 4.1816
   * - ff, 1.62 V, 125 C, low passives
     - inc_rise_ps 104.19, inc_fall_ps 114.15, d_none_ns 1.9861, r1_dev_ps 1.159, r1_code5_dev_ps 3.237, r2_ring_dev_ps 0.5705
     - freq_mhz 89.413, ring_period_ratio 0.9932, one_cell_period_ns 2.796
   * - ff, 1.98 V, 125 C, high passives
     - inc_rise_ps 76.18, inc_fall_ps 75.379, d_none_ns 1.4476, r1_dev_ps 0.651, r1_code5_dev_ps 1.877, r2_ring_dev_ps 0.6115
     - freq_mhz 122.05, ring_period_ratio 0.99, one_cell_period_ns 2.0485

The divided ring stays under 200 MHz and one pulse travels the ring at every crossing. The rising and falling increments at ss_cold lie 104.5 ps apart, against 78.7 ps on the first cut's schematic, and the one-cell ring takes 4.18 ns there against the 3.3 ns of r16_one_cell_period, which stands on the pending list with its cause. These rows hold at tt alone, so nothing here is a new pending row.

The leading-edge ring return at the crossings
---------------------------------------------

With the ring return that times each lap on the pulse's rising edge, the first delay pair at 1.27/0.75 um and xcn at 1.27 um, and ``line_add`` measuring every difference within one divider phase (design notes, Reach of the lines in conversion), the two benches ran again at the four crossings (same command, on the working tree before commit, extracted line). Every measure gave a value.

.. list-table::
   :header-rows: 1

   * - Crossing
     - line_add
     - ring_div
   * - ss_cold, -40 C (and crossing 3, which is the same)
     - inc_rise_ps 154.14, inc_fall_ps 252.54, d_none_ns 3.0693, r1_dev_ps 1.373, r1_code5_dev_ps 3.151, r2_ring_dev_ps 0.10525
     - freq_mhz 67.825, ring_period_ratio 1.0042, one_cell_period_ns 3.686
   * - ff, 1.62 V, 125 C, low passives
     - inc_rise_ps 104.37, inc_fall_ps 104.93, d_none_ns 1.9845, r1_dev_ps 0.524, r1_code5_dev_ps 1.244, r2_ring_dev_ps 0.00775
     - freq_mhz 103.19, ring_period_ratio 1.0037, one_cell_period_ns 2.4226
   * - ff, 1.98 V, 125 C, high passives
     - inc_rise_ps 76.257, inc_fall_ps 76.085, d_none_ns 1.4463, r1_dev_ps 0.187, r1_code5_dev_ps 0.213, r2_ring_dev_ps 0.025
     - freq_mhz 139.81, ring_period_ratio 1.0039, one_cell_period_ns 1.788

One pulse travels the ring and the divided ring stays under 200 MHz at every crossing. The one-cell ring at ss_cold takes 3.686 ns, still above the 3.3 ns of r16_one_cell_period on the pending list. line_add's rows hold at tt alone, so its figures at ss_cold (r1 1.373 ps, the code-5 sum 3.151 ps) have no limit.

The pump
--------

Every other block meets its rows at every crossing. The pump misses the rows that it already misses at the CI corners, and they stand on the pending list, one row for each bench and crossing. The current match misses at all four crossings (0.89 to 1.14 %), as at tt, ss_cold and ff_hot. The saturation margin falls to -46.9 mV at crossing 2, where the pfet steering device is out of saturation with out at VCM + 150 mV, and to 59.0 mV and 89.4 mV at crossings 3 and 4. The zero crossing of the short deck reads 4.44 ps at crossing 2 and 7.50 ps at crossing 4 against 2.80 ps at ff_hot (``signoff sim benches/crossings.toml pump_zero_trims --corner ff_hot --samples 0`` on the same tree, schematic). Its causes are split in the design notes (Pump at the crossings).
