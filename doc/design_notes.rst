Design notes
============

Each design failure met while building Emetra is kept here with its cause and fix. Figures come from schematic simulations (``signoff sim`` or the bench's own ngspice deck) unless a note says otherwise.

Delay line
----------

Additivity of the first half-cell
   The first half-cell put the next cell's bypass gate pair on the previous cell's output, so that output's load depended on the next cell's enable, and r1 read 2.41 ps and a code-5 mapping 6.30 ps. The input of each half-cell now drives only one buffer inverter, which feeds both the delay pair and the bypass. r1 is 0.75 ps and code 5 is 1.74 ps at tt. What is left comes from the delayed and the bypass drivers giving different edges, with opposite signs for cells 6 and 13, so sizing the delayed driver alone can't null it (a sweep moved r1 from -0.95 to +0.9 ps).

Inline size comments changed devices
   A size comment written after a device on the same line (``$ ...``) silently changed the device, and the increment read 118 ps with it and 96 ps without. Size comments now stand on their own line above the device.

Bypass too slow with a two-inverter restore
   With an inverter pair after each selection the bypass took about 125 ps a cell, so D(none) was 2.0 ns. A single inverting restore brought it to about 86 ps a cell (D(none) 1.39 ns). The cells now invert in turn, and the line stays non-inverting.

Rising and falling increments apart
   The first sizing had rising and falling increments about 20 ps apart, which alternate down the line because every cell inverts. A stronger second inverter and a first-inverter nfet of 1.05 um brought them to 102.0 and 102.7 ps in the half-cell bench.

Ring pulse lost after a few laps
   The one-shot's symmetric delay chain had not recovered within the ring's own low pulse, so the pulse shrank each lap and died. The chain was made asymmetric: slow devices set the pulse on the rising trigger and fast opposite devices recover, as they still do.

Coarse time step misread delays
   On a 60-inverter chain at typical, ngspice read 2.624 ns with a 2 ps step ceiling, 2.633 ns at 10 ps and 2.968 ns at 50 ps with its default trtol. With ``reltol=1e-4 trtol=1`` and a 500 ps ceiling it read 2.628 ns. The loop bench uses those options for its ring transient. Its loop transient runs at ngspice's default tolerances with KLU (see CPU time below).

Ring windows of the line bench at ss_cold
   ``line_add`` read r2_ring_dev_ps as 1075.8 ps at ss_cold (``signoff sim`` of line_add at ss_cold on the tree of commit e37d922, schematic). The one-cell ring's period there is 3.83 ns, so only 12 rising edges fell in the 47 ns window, and the 19th edge that closes the 16 laps was read in the next window. The 1.05 ns between the windows was also shorter than the line's 2.63 ns, so an edge was still in the line at the restart and the all-bypassed ring carried two pulses, with periods of 2.07 and 1.59 ns in turn (ngspice on a copy of that run, writing v(out)). Each window is now 80 ns long and the windows are 7 ns apart, and a run whose 16 laps overrun a window prints no r2_ring_dev_ps, so a slower ring fails the run rather than misreads. With the bench of commit 74bc16b, r2_ring_dev_ps reads 1.93 ps at ss_cold, 0.306 ps at tt against 0.319 ps before and 0.251 ps at ff_hot against 0.245 ps, and no other figure of the bench moved at tt or ff_hot (``signoff sim benches/crossings.toml line_add`` at each corner, schematic, with the deck of commit e37d922 as the case before). The transient grows from 197 to 269 ns, and a run at ff_hot took 109.7 CPU s against 77.6 s (``/usr/bin/time`` of ``signoff sim``, two runs on the machine).

Half-cell bench with systematic spread
   The first ``halfcell_sigma`` timed the 28 half-cells of two whole lines. Without mismatch it read a sigma of 1.5 % and a bypass stage of 2.9 ps at tt, because cell 0 takes its edge from the ring mux and every cell's edge depends on its neighbour's state. Each half-cell under test now sits in its own chain between two bypassed half-cells, with its own enable buffer, and reads zero spread without mismatch. The increment is taken through the next cell, so it holds the next cell's answer to the enabled edge, as a single-cell increment in the line does.

Half-cell sigma of the first cut
   ``signoff sim signoff/emetra.toml halfcell_sigma --corner tt --samples 2`` on the first cut (tree of commit e37d922, schematic) read sigma_h 3.19 and 3.65 % and a bypass stage of 2.00 and 2.64 ps, against 1.2 % and 0.6 ps. The kit multiplies an nfet's threshold mismatch by factors that grow at short and narrow devices (2.2 times at W 1.12, L 0.15), and the first cut was built of such devices. A trial with a 10 mV gate offset on one device at a time (a trial copy, not kept) put the bypass stage on the input buffer (0.8 to 1.1 ps per 10 mV) and the bypass TG's nfet (0.2 to 0.4 ps), and the increment on b and c (0.4 to 0.7 ps) and both TGs (0.2 to 0.3 ps). In the resized line of commit d299f6f the input buffer, the TGs and the ring mux's stages are seven times the first cut's width, and b and c have L 0.21 and 0.205 (the tree keeps the first cut, see Resized line in the loop).

Enable kicked by the gate pair
   With the TGs eight times wider the increment grew by 10 ps and its sigma stopped falling (1.33 % against 1.05 % at four times), and at ss_cold one edge's increment read 395 ps. The edge through the wide TG gates kicked en_b, which a minimum inverter held, and in the bench all 28 cells kicked one shared enable net at once. Each half-cell of the resized line buffers its enable both ways (en_b and en_t) with inverters sized to hold the TG gates, and the bench drives each cell's enable through its own buffer of the kit's buf_1 size.

Rising and falling increments over corners
   A slow b (small and long) driving a fast c balanced the two increments at tt but not at the corners. Trial sizings read the rising-input increment 10 ps above the falling one at tt and 43 ps above at ss_cold. The replica has four even and three odd cells enabled, so its offset against the variable line at mid-scale is half that difference, 21 ps at ss_cold. The difference stays put over corners only when b and c carry about equal delays, so in the resized line b is half of c and c carries a dummy load equal to b. The chain reads +3.4, +9.1 and +4.5 ps at tt, ss_cold and ff_hot (``halfcell_sigma`` at each corner without mismatch), which puts 1.7 to 4.6 ps on the replica.

Drive of c and additivity
   With c narrower than the input buffer in W/L, r1 read 1.8 to 3.8 ps and the code-5 sum 4.8 to 9.2 ps at tt, because the next cell then saw a slower edge when this cell was enabled. In the resized line c has the input buffer's W/L at L 0.205, and line_add read 0.23 and 0.91 ps (``signoff sim`` at tt on the tree of commit d299f6f). The increment is trimmed with b's length, which leaves c's edge alone.

One-cell ring at ss_cold
   With the resized line the one-cell ring at ss_cold and -40 C took 3.31 ns, against 3.3 ns, with the ring return padded by L 0.3 inverters. L 0.2 brought it to 3.21 ns, and the fastest one-cell ring, at ff_hot and -40 C, divides to 182.3 MHz against 200 MHz. D(none) at ss_cold is 2.09 ns against the first cut's 2.63 ns, with regular TG devices, because the wider cells carry less wire load for their size.

Resized line in the loop
   The resized line of commit d299f6f (the notes from Half-cell sigma of the first cut to One-cell ring at ss_cold) met its block rows (sigma_h 0.73 and 0.88 % and a bypass stage of 0.48 and 0.46 ps on the two seeds of ``halfcell_sigma``, r1 0.23 ps and the code-5 sum 0.91 ps in ``line_add``, ``signoff sim`` at tt on the tree of commit d299f6f, schematic), and in the loop at tt it read +300 ps 2.70 ps off (line term +3.70 ps, mean lead +1.00 ps) and the two mismatch seeds 1.69 and 10.61 ps off, against the first cut's 34.4 and 13.5 ps (``signoff sim signoff/emetra.toml loop_p300 --corner tt`` on the tree of commit d299f6f, schematic, CI's step control, nine to ten runs sharing 8 cores). Two of its figures stop it from landing:

   - Power at tt read 3.16 mW (3.12 and 3.21 mW on the seeds) against the 3 mW limit and the first cut's 2.18 mW. Every half-cell's delay pair switches on both clock edges whether the cell is enabled or bypassed, so the lines' power grew with their device area.
   - A loop run took 50.2 to 51.0 CPU minutes, with 127,818 accepted and 54,070 rejected points in the loop transient against the first cut's 64,383 and 22,883, and 255.7 CPU s in the ring step against 116 s (first cut's figures from CPU time below). Eight such runs do not fit the 200 CPU minutes of a two-core ``.ci/run`` of 100 minutes.

   The cause of the time is ngspice's truncation-error tolerance of a charge, which is reltol times the larger of the charge and chgtol (1e-14 C). The first cut's device charges sat below chgtol, so its edges were timed to a looser relative tolerance; the resized devices' charges lie above it. On a trial deck of two lines (7 of 14 half-cells enabled against all bypassed, a 50 MHz clock through a kit inverter, 200 ns at trtol 1 as in the loop; a trial copy, not kept), the sum of the 7 increments read 1.4 and 0.8 ps (rising and falling) from a run at reltol 1e-4 and chgtol 1e-15 with the resized line, and 12.1 and 7.6 ps with the first cut. With one line, the resized line took 6,136 accepted points against the first cut's 2,800 at trtol 1, and 2,636 against 1,090 at ngspice's default trtol, where the first cut took 2,702 once chgtol was 1e-15. Looser tolerances on the two-line deck: chgtol 3e-14 took 4,689 points against 6,939 and read within 1.8 ps, chgtol 5e-14 3,778 points within 3.4 ps, reltol 2e-3 5,208 points within 2.8 ps. The ring transient can't take them: chgtol 5e-14 moved its 15 periods by 0.36 to 0.45 ps and chgtol 1e-13 by 0.59 to 1.15 ps at tt, against the 0.1 ps allowed. In the loop at tt (``signoff sim`` of loop_p300 on trial copies of the tree of commit d299f6f, three to nine runs sharing 8 cores), ``set xtrtol=7`` read +300 ps as 269.42 ps in 17.9 CPU minutes, its mean lead moving from +1.00 to +24.84 ps, and chgtol 1e-13 with reltol 2e-3 read 275.76 ps in 14.4 minutes, its line term moving from +3.70 to -20.99 ps, against 302.70 ps at CI's step control. Neither is used.

   The line in the tree is therefore the first cut again, with its ring return padded at L 0.3, and the rows of the resized line stand on the pending list with the first cut's figures. The next step is a half-cell whose delay pair is held still while the cell is bypassed, which takes the bypassed cells' switching out of both the power and the loop transient's events.

Drawn line
----------

``layout/delay_line.py`` draws the line from the kit's layers with klayout.db (``make layout``), and its half-cell comes from the sizes in ``cells/delay_line_half.sp``. Each failure below but the implants' was found by ``signoff run signoff/delay_line.toml`` or by the same decks run by hand on a trial GDS: the kit's KLayout deck with its FEOL section switched on, and Magic's ``drc(full)`` style.

KLayout's deck passed a layout that Magic refused
   The kit's KLayout deck runs with ``FEOL = false`` unless told otherwise, so the first half-cell row passed it with transistors that broke diffusion spacing. Trial runs now switch the FEOL section on, and every layout also goes through Magic's full rules.

Contacts and wires on the first row
   ``ct.2``: the rail mcons sat at the licons' 0.34 um pitch, 0.17 um apart against 0.19 um; mcons now have their own 0.36 um pitch. ``m2.1``: a met2 wire that ended at the centre of a crossing wire left a 0.05 um notch; every wire now runs half its width past its end points. ``difftap.3``: the gate columns were placed by the first cut's gate centres, which put two diffusions 0.195 um apart; columns are now placed from the devices' own lengths, 0.27 um apart in diffusion.

Row ends
   The rails' taps and n-well ran to the cell's edge, so the end cells' tap contacts and n+ taps lacked their enclosures (``licon.7``, ``difftap.10``, and in Magic the n-well's 0.18 um around the last p+ diffusion). The top cell now draws 0.5 um of rail, tap and well past each end.

Gate contacts above the PMOS
   Magic wants 0.235 um from a poly contact to p+ diffusion (licon.9 with psdm.5a), where KLayout's deck checked 0.19 um. The contacts above the PMOS moved up by 0.05 um, and the cell grew from 7.38 to 7.42 um to keep the VDD rail 0.14 um from their landings.

Implant over a grown NMOS
   Each row's implant was drawn for an NMOS of at most 1.26 um, so the 1.27 um NMOS of the second delay inverter had nsdm 0.115 um past its diffusion against 0.125 um (nsd.5a), once in each half-cell and dummy, 16 times in the line. The sign-off's DRC passed it: the kit's KLayout deck has no rule on an implant's enclosure, and Magic's did not report it. Each cell now draws its row implants after its devices, from the tallest diffusion of each row, and ``make layout`` runs ``layout/implant_check.py`` (nsd.5a and psd.5a, on diffusion and taps), which finds no miss. The extracted line and half-cell are the same netlists as before, byte for byte (``signoff run signoff/delay_line.toml`` on both trees), so no figure of the extracted line moves.

Small landings on met3 and met4
   A 0.37 um met3 square under a via3 broke met3's minimum area (0.24 um2) and via3's 0.09 um enclosure in one direction. Landings on met3 and met4 are 0.5 um squares.

Gate contacts of the delay pair and the enable inverter
   After the columns were reordered, the first delay inverter's gate contact and the enable inverter's sat 0.2 um apart in npc (``npc.2``, 0.27 um), and the enable inverter's met2 landing came 0.12 um from its drain's via stack (``m2.2``). The enable gate's contact moved down to 3.0 um and the drain's stack 0.2 um below the en_b track.

Full scale after extraction
   The first extraction read a full scale of 1782.4 ps at tt in ``line_fs`` against 1308.2 ps on the schematic without its wire estimates (``signoff sim signoff/delay_line.toml line_fs --corner tt``, extracted and ``--schematic``). The half-cell's wires added 1.3 fF on b and 1.8 fF on c, and 1.24 fF of coupling between a and out that loads a in full only when the cell is enabled. The increment is re-centred with the first delay inverter's width, which leaves its length at 0.2 um: 1.41/0.81 um read 1491.5 ps, 1.6/0.92 um 1418.7 ps and 1.7/0.98 um 1390.0 ps on that first layout.

Coupling between a pair's input and output
   On the first layout, with the columns in the order enable inverter, input buffer, delay pair, gate pairs, ``line_add`` on the extracted line read r1 at 3.11 ps and the code-5 sum at 8.07 ps at tt, against 0.73 and 1.78 ps on the schematic. Each gate pair's two sides were strapped on met1 through the channel, 0.43 um apart, and the bypass pair's input strap a sat between the two output straps, so out coupled 1.24 fF to a and 0.68 fF to c. In a trial on copies of the run, coupling capacitors of that run moved to ground read: all of them, r1 1.24 and code-5 0.35 ps; only those between switching nets of the same cell, 1.37 and 0.83 ps; only those between cells, 2.94 and 7.93 ps; only those to en and en_b, 3.16 and 8.28 ps. The cell now runs input buffer, bypass pair [a | out], delayed pair [out | c], second and first delay inverters (drains on the left) and enable inverter. Each pair takes its input from the inverter beside it through li1 inside the diffusion rows, only the outputs cross the channel, and the line's chain runs on met4. Coupling fell to 0.39 fF (out to a) and 0.21 fF (out to c), and r1 and the code-5 sum read 0.94 and 2.72 ps (``signoff sim`` of line_add at tt on the reordered layout, first delay inverter 1.41/0.81 um). With 1.26/0.73 um the line's full scale is 1426.7 ps at tt (line_fs, extracted).

Full scale of the ring against a single pass
   With the first delay inverter at 1.26/0.73 um the loop's calibration measured a full scale of 1433.0 ps at tt from the ring, 6.3 ps above line_fs's single pass, which left quantization_tt at 1.5993 ps against 1.6 ps (``signoff sim`` of loop_p300 and loop_m300 at every corner on a trial copy of the tree, extracted line, six runs sharing 8 cores). At 1.29/0.75 um the ring reads 1422.9 ps and line_fs 1413.6 ps at tt, inside the 1415 to 1433 ps aimed at (same runs again).

Loop on the extracted line
   On the extracted line with the first delay inverter at 1.29/0.75 um the loop read +300 ps 6.50, 4.06 and 6.03 ps off and -300 ps 9.67, 22.84 and 0.03 ps off at tt, ss_cold and ff_hot (``signoff sim`` of loop_p300 and loop_m300 on a trial copy of the tree, extracted line, six runs sharing 8 cores), and power at tt 2.20 mW. The ss_cold run at -300 ps has a line term of -28.98 ps against -14.19 ps for the first cut's schematic at +300 ps; the extracted line's D(none) at ss_cold is 3.07 ns, so the ss_cold mapping window is -0.089 ns (map_window), and its one-cell ring takes 4.18 ns (ring_div). Each run took 25.0 to 33.8 CPU minutes under that load. On 400 ns of the +300 ps loop deck at tt, run side by side under equal load (copies of one run, ngspice alone), the extracted line took 280.9 CPU s, the first cut's schematic 231.2 s and the extracted line without its two dummies 265.4 s, for 60,116, 61,720 and 60,127 iterations: the drawn line costs 21.5 % more a step, of which the dummies are 6 % and the rest its 855 parasitic capacitors. In the two-core ``.ci/run`` of commit f46cedb the same figures came back to the digit, the two mismatch seeds read 35.24 and 23.69 ps off, and the loop runs took 16.2 to 30.1 CPU minutes, 169.6 in all against 138.1 on the first cut's schematic in that of commit 6232dba; the whole run took 98.3 minutes and 195.0 CPU minutes. ``ring_div``'s transient now runs to 120 ns so that 16 laps of the slower one-cell ring at ss_cold fit after the restart.

Reach of the lines in conversion
   The loop balances where B_d meets A_d, so at zero skew the skews it can follow run from -(t(B_d) - t(A_d)) with every half-cell of A bypassed to +(t(A_d) - t(B_d)) with every one enabled. ``line_reach`` times both in the whole core at tt, converting, with each en pin driven by ``sky130_fd_sc_hd__buf_1``. On the tree of commit f5e06af it read 699.34 and 700.16 ps, and the lines added 1399.5 ps in conversion, while the ring calibration read a full scale of 1422.9 ps (``signoff sim`` of line_reach and of the loop bench's ring and calibration steps at tt, trial copies, extracted line). Three causes: the ring read the odd half-cells long (Ring timed on the pulse's trailing edge, below), the line's full scale in conversion sat under 1400 ps, and the increments move with what drives en, whose gate pairs load it. Attempts, each judged against the listed misses of the time with the same benches:

   - Enable buffered inside each half-cell (en to en_b to en_t, 0.84/0.84 um each), so that en drives one gate: the reaches read 693.14 and 693.75 ps with ``buf_1`` and ``buf_4`` alike, but the line fell to 1386.9 ps in conversion and grew from 114.36 to 130.36 um, and the corrected ``line_add`` read r1 0.722, the code-5 sum 1.629 and r2 2.059 ps against 0.312, 0.896 and 0.042 ps without it. Left out.
   - Ring return timed on the leading edge (below): the calibration now reads what the line adds, but the conversion reach does not move.
   - Narrower first delay pfet, with the second delay nfet, to lengthen the increments. The mapping window at ss_cold (``map_window``, the listed miss r15 at -0.089 ns) shrinks as the line grows, so every trial ran both benches (trial copies with the leading-edge return, extracted line):

     .. list-table::
        :header-rows: 1

        * - xbp / xbn / xcn (um)
          - Reaches at tt
          - Line in conversion
          - Window margin at ss_cold
        * - 1.29 / 0.75 / 1.26 (before)
          - 699.34, 700.16 ps
          - 1399.5 ps
          - -0.0889 ns
        * - 1.27 / 0.75 / 1.26
          - 703.35, 702.90 ps
          - 1406.3 ps
          - -0.0992 ns, worse by more than a tenth
        * - 1.28 / 0.75 / 1.26
          - 701.06, 701.56 ps
          - 1402.6 ps
          - -0.0950 ns
        * - 1.27 / 0.76 / 1.26
          - 702.19, 701.17 ps
          - 1403.4 ps
          - -0.0973 ns
        * - 1.26 / 0.75 / 1.26
          - 703.73, 702.73 ps
          - 1406.5 ps
          - -0.0990 ns, worse by more than a tenth
        * - 1.26 / 0.77 / 1.26
          - 701.49, 699.36 ps
          - 1400.9 ps
          - -0.0958 ns
        * - 1.29 / 0.75 / 1.24
          - 700.58, 700.48 ps
          - 1401.1 ps
          - -0.0897 ns
        * - 1.28 / 0.75 / 1.25
          - 701.82, 701.62 ps
          - 1403.4 ps
          - -0.0937 ns
        * - 1.28 / 0.76 / 1.26
          - 700.16, 699.79 ps
          - 1400.0 ps
          - -0.0886 ns
        * - 1.26 / 0.76 / 1.26
          - 702.62, 701.00 ps
          - 1403.6 ps
          - -0.0967 ns
        * - 1.27 / 0.77 / 1.26
          - 701.12, 699.48 ps
          - 1400.6 ps
          - -0.0955 ns
        * - 1.27 / 0.75 / 1.27 (kept)
          - 703.57, 703.90 ps
          - 1407.5 ps
          - -0.0946 ns

     The figures do not follow the widths smoothly: each width moves the drawn cell's diffusions and wires, and the extraction moves the increments by a few ps. A width of 1.275 um read 702.33 and 702.25 ps but put the contacts off the 5 nm grid (KLayout's licon.3 and x.1b, Magic's licon.1). The line keeps 1.27/0.75 um and xcn at 1.27 um.

   With ``sky130_fd_sc_hd__buf_4`` on every en pin the kept line reads 705.14 and 718.08 ps and adds 1423.2 ps in conversion (trial copy of ``line_reach``). The replica's enables are tied to the rails. The README names the drive of each en pin, one ``sky130_fd_sc_hd__buf_1``, which the benches use.

Ring timed on the pulse's trailing edge
   The first ring return relaunched one low pulse per lap and timed the lap on its rising, trailing edge, about 300 ps behind the falling one. The falling edge's slow tails had not settled in the enabled half-cell when the rising edge came, so the ring read the odd half-cells 2.3 ps long: in the loop bench's ring step at tt the single-cell increments summed to 1421.2 ps, even and odd cells 96.85 and 106.17 ps on average, and the calibration read 1422.9 ps, against 1399.5 ps in conversion (trial copy of the tree of commit f5e06af, extracted line). The return now carries one high pulse, starts each lap on its rising, leading edge and ends the pulse W later, so every timed edge meets settled nodes: the same step read 1402.2 ps, 96.47 and 103.84 ps, and the calibration 1403.7 ps, on the same line. ring_en's rising edge launches the first pulse through a one-shot of its own, and the lap no longer holds W, so the one-cell ring at ss_cold and -40 C fell from 4.18 to 3.71 ns (``ring_div``). ``line_add``'s r2 times cell 6, an even cell, and read 0.042 and 0.063 ps with the two returns, so it could not see the odd cells.

Hold latch at its midpoint
   The high pulse shrinks along the line, so the return holds its trigger for the whole pulse: trig is in OR the pulse. That pair is a latch while in is low and trig_b high, and at ss_cold and -40 C ngspice's operating point left it at its midpoint (trig and pulse_b at 0.74 V), so ``ring_div``'s open copy, whose ring_en is high from the start, fired early and s1_one_pulse read 1.063 against 0.97 to 1.03 (``signoff sim`` of ring_div on the tree with the kept line). A ``.nodeset`` did not move the solution. b1, the first stage of the trigger's delay chain, now switches low (nfet 0.84/0.15, pfet 0.42/0.3 um), below that midpoint, so trig_b is low wherever the pair could balance and the rest state is the only operating point; b2 and trig_b carry the delay at L 1.0.

Return awake while converting
   In the two-core ``.ci/run`` of commit c80df83 the six corner loop runs took 27.6 to 37.7 CPU minutes, against 14.5 to 21.3 in that of commit 3e202e2, and the run was stopped at 102 minutes with the two mismatch runs left. The leading-edge return triggers on every edge of A_d and B_d while converting, so its input now passes a NAND with ring_en (L 0.3, the series nfets at 0.84 um) and the return is still while ring_en is low. That was not the cause: on the first 400 ns of that run's +300 ps loop deck at tt, three copies side by side on one core, the return of commit f5e06af took 345.7 CPU s, the ungated leading-edge return 366.4 s and the gated one 359.7 s. The rest of the rise was not traced. The same 400 ns of an earlier loop deck took 280.9 CPU s on the extracted line, side by side under equal load (Loop on the extracted line).

Divider phase in the line bench
   With the leading-edge return ``line_add`` first read r2 at 0.73 ps against 0.62 ps. A single-pass deck of the extracted line at tt showed the line's delay alternating by 0.707 ps from edge to edge, the third edge within 0.04 ps of the first, and edges within 0.01 ps of each other once the divider on out was removed. The TSPC divider toggles on each rising edge and loads out differently in its two states. ``line_add`` took every increment between edges one or more edges apart, so alternate cells' increments carried 0.7 ps, and r1, the code-5 sum and r2 carried sums of it. The bench now has an all-bypassed edge of each phase and measures each all-but-one setting on its second edge, which adds 26 ns to its transient; on the tree of commit f5e06af it reads r1 0.312, the code-5 sum 0.896 and r2 0.042 ps, where it read 0.974, 3.07 and 0.619 ps before (``signoff sim`` of line_add at tt on trial copies, extracted line). In the core both lines carry a divider and toggle together: a four-cycle copy of ``line_reach`` read each reach within 0.12 ps on successive cycles. ``map_window``'s increment step takes differences of line delays on successive cycles and has not been re-read for this (pending list).

Integrator path
---------------

Pump headroom
   With narrow sources (Vdsat 0.19 to 0.27 V) and a 0.15 um pfet steering switch dropping 0.3 V, the saturation margin was -76 mV at tt. Wider L 1 sources (pfet W 40, nfet W 16), a pfet_01v8_lvt switch of W 32 and L 0.35, and retuned cascode-bias diodes give 103 mV at ss_cold.

Pump mismatch from cascode width
   With L 0.5 sources the up and down currents differed by 1.25 %, growing with trim, because the shared cascodes set slightly different source Vds. L 1 sources brought it to 0.17 to 0.42 % at tt and ss_cold.

Trim pass gate at ff_hot
   bias_p reaches 1.6 V at ff_hot, so an nfet-only pass gate in the trim never turned on (89 % mismatch). It is a full transmission gate now.

Start-up pull-down stalled the solver
   A single nfet of W 0.42 and L 20 stopped ngspice at ss and -40 C with a time step too small at t = 0. Two L 8 devices in series replace it. The start-up bench ramps from zero with ``uic`` because the operating point at a zero supply failed at ss_cold.

OTA phase margin
   Going to L 1 raised the gain from 55.8 to 68 dB but cut the phase margin to 48 degrees with a large second-stage gate. The second stage is at L 0.5 and the nulling resistor is about 4 kohm now, for 78 degrees at tt and 64.5 at ff_hot.

OTA phase margin with the quantizer's load
   The stability bench loaded V_int with seven nfet gates and 20 fF, about 50 fF, but the quantizer tracks V_int while its strobe is low through lvt pass gates onto a 50 fF holding capacitor in each comparator, so the OTA drives about 350 fF more while it integrates. The bench also took the OTA's vcm from its own undecoupled divider of two 41 kohm resistors, where the core uses the quantizer's ladder midpoint with its 1.25 pF. ota_loop now loads both copies, integrating and in reset, with a quantizer in track whose strobe is held low by a kit inverter, and takes vcm from that quantizer's ladder.

   With this load the first OTA had 69.5 degrees of phase margin at tt, 98.8 at ss_cold and 59.4 at ff_hot, and 56.4 in reset at ff_hot (``signoff sim`` of ota_loop, schematic). At ff and -40 C the reset margin was 55.1 degrees. A copy of ota_loop that kept the old divider as vcm read 11 to 14 degrees less (58.9 at tt, 46.3 at ff_hot, 43.9 in reset at ff_hot). That OTA also had a systematic offset of 1.68 mV at ff_hot and 0.91 mV at tt, because o1 sat 30 to 70 mV above d1, so the summing node never came back within 1 mV of VCM at ff_hot.

   The Miller capacitor is now 15 by 15 um (0.46 pF at tt, was 0.30 pF) and the nulling resistor L 2.5 (3.5 kohm at tt, was 4.4 kohm). The second-stage sink xm7 is W 32 (was 24), so the second stage runs at 16 times nb, and xm6 stays at W 24 L 0.5, which puts o1 level with d1. The OTA draws 317 uA at tt, 0.571 mW against its 0.7 mW budget (was 256 uA). ``signoff sim`` of ota_loop gives (schematic):

   ===========  =======  =======  ======================  ==============  ========
   Corner       Gain     UGF      Margin, integrating     Margin, reset   Offset
   ===========  =======  =======  ======================  ==============  ========
   tt           60.8 dB  140 MHz  88.4 deg                86.2 deg        -0.05 mV
   ss_cold      60.6 dB  160 MHz  111.1 deg               110.6 deg       -0.30 mV
   ff_hot       58.4 dB  117 MHz  77.2 deg                74.6 deg        0.06 mV
   ss, 125 C    59.6 dB  75 MHz   88.9 deg                87.2 deg        -0.30 mV
   ff, -40 C    61.4 dB  250 MHz  82.8 deg                79.6 deg        0.12 mV
   ===========  =======  =======  ======================  ==============  ========

   At ss_cold the resistor is high and gm6 is large, so the zero lies below the crossover and the margin reads above 90 degrees. A copy of ota_loop with 100 fF more on each summing node, for a change in the pump's output capacitance, gave 67.6 degrees in reset at ff_hot, the worst case. With the Miller capacitor at a tenth (the planted fault) the margins are 8.9, 38.2 and -1.9 degrees at tt, ss_cold and ff_hot.

   A unit pulse was checked once with a transient deck of the bias block, the integrator, the pump at trim 4 and the quantizer in track (schematic, ngspice at the sign-off corners, not kept as a bench). UP alone was driven through kit inverters for 200 ps and, because 200 ps of UP delivers only 21 to 31 fC from this pump, also for 350 ps, which delivers the 40 fC of a unit. The first dip of the summing node, from the switch gate, is at most 55 mV (ff_hot).

   =======  ========  =======  ========  ====================  ======================
   Corner   UP        Charge   Peak      Offset 15 ns later    Within 1 mV of VCM by
   =======  ========  =======  ========  ====================  ======================
   tt       200 ps    23.7 fC  74.4 mV   -0.02 mV              5.4 ns
   ss_cold  200 ps    21.5 fC  78.7 mV   -0.27 mV              5.8 ns
   ff_hot   200 ps    31.2 fC  102.3 mV  0.12 mV               3.8 ns
   tt       350 ps    41.1 fC  102.6 mV  0.00 mV               6.2 ns
   ss_cold  350 ps    42.4 fC  119.1 mV  -0.22 mV              7.3 ns
   ff_hot   350 ps    44.9 fC  130.0 mV  0.14 mV               4.0 ns
   =======  ========  =======  ========  ====================  ======================

Pump switches both off at each edge
   With the PFD's up and up_b driving the pfet switches directly, both switches were off for an inverter delay at each edge, so the cascode node ps charged toward vdd and dumped into out. A pulse of zero width then delivered 13 fC, and the first 16-cycle loop read +300 ps as 392 ps. The pump now drives each switch through its own two inverters, which turn a pfet switch on fast and off slowly (an nfet switch the same way round), so one switch of each pair is always on. Zero width then gives -0.9 fC.

Pump current droops with the dummy node
   The dummy node is held by a 43 kohm divider and a 1 pF capacitor, so it sags by up to 80 mV during a long pulse, and the cascode nodes share that charge with out when the steering changes. Extra width delivers 164 to 186 uA up and 125 to 142 uA down against 196 uA at DC. A 4.3 kohm divider with 3 pF made both sides 180 to 218 uA but moved the zero-width charge to -5 fC, so it was not taken. A follower that holds the dummy node at V(out) is the fix still to be built.

Pump transfer against the edge offset
   Unless a note names a ``signoff sim`` run, the pump figures below come from trial runs of a copy of the pump_transfer deck at trim 4 (ngspice, schematic), which were not kept. The pump_transfer deck drives phase detector, pump, bias and integrator from two copies of the line's output buffer and reads the change of V_int in each cycle against t(B) - t(A). With the divider-held dummy node and the triode switches it crossed zero at -61.9, -47.6 and -43.1 ps for trims 1, 4 and 7 at tt, with slopes 12.5 % apart and one wrong-way step (``signoff sim`` at tt, schematic). At ss_cold it crossed at about +25 ps with 27 wrong-way steps, and at ff_hot one side rose as A moved ahead. Holding the dummy node with an ideal follower, as a trial, moved the zero to +9.8 ps at tt but left the slopes 21 % apart. During a pulse the summing node moves 100 to 260 mV, the triode switch's source node follows it, and its charge goes to the dummy node when the switch turns back, more of it on the pfet side. A follower can't remove that, so the pump was rebuilt.

Charge of one cycle at default tolerances
   At ngspice's default reltol the charge of one cycle scattered by about 3 fC (15 ps of lead) from cycle to cycle, which the transfer read as wrong-way steps within 50 ps of zero. At reltol 1e-4 the same pump gave a smooth, monotonic transfer. The pump_transfer deck runs at reltol 1e-4.

Steering pairs in saturation
   The pump now steers each current with a pair held in saturation, whose common source does not follow out, between an on level from a replica rail and the far rail. First cuts had the rail-side device too weak: its source on the rail takes most of its overdrive, so the "fast" edge was the slow one, both devices of a pair were off together and the nfet units fell into triode (charge at zero lead 26 fC up against 0.7 fC down). The rail-side devices are now W 32 and W 40 against W 1.5 at the other rail. With W 64 pairs the 200 ps reset pulses hardly reached the gates, so zero lead gave 2 fC.

Phase detector skew entering with opposite signs
   Taking the pfet pair's timing from the falling phase detector edges and the nfet pair's from the rising ones let the 10 to 13 ps skew between q and q_b widen one side and narrow the other. Both pairs now take on and off from the rising edges of q and q_b, through one more inverter on the nfet side.

Summing node excursion
   The OTA can't follow a 200 ps pulse, so C_int alone let the summing node move 200 to 370 mV in a 400 ps lead, and the nfet pair left saturation (slopes 6 to 13 % apart). A 2 pF MIM capacitor from out to ground brought the slopes to 1.6 % with ideal rails. It cost the OTA its reset margin (34.2 deg at ff_hot), so it is 1 pF, with the reset TG four times wider and the OTA's nulling resistor at L 6, which gives 56.1 to 88.1 deg in reset.

Rail levels
   The pfet rail's replica source sat 0.3 V below vdd at first, where the units are barely saturated, and the transfer gave 184 uA up against 196 uA down. A 0.5 V drop (20 kohm) gave +1.6 ps and 0.9 % at tt with the pump at trim 4, -1.7 ps and 0.29 % at trim 1, +2.7 ps and 0.81 % at trim 7 (the deck with those trims, outside CI). At ss_cold the same rail sits at 0.13 V and the pfet pair nears triode (+5.8 ps, 3.3 %), and at ff_hot the transfer gave +9.4 ps, 4.1 % and two wrong-way steps. Wider pfet pairs (W 48) made every corner worse (+15.9, +16.5 and +24.1 ps), and a 0.4 V drop with them worse again. These three runs are the attempts on the rows pump_zero_crossing and pump_slope_match.

Integrator recovery at the start of the sweep
   At ff_hot the first pulses after the integrator's reset moved V_int by 150 mV, and the summing node took five cycles to come back within 1 mV, so with three settle cycles the first points near zero lead read as wrong-way steps (one at ff_hot and two at 125 C in the CI-style ``signoff run`` of the working tree before this change). The deck now settles for six cycles, and no corner or temperature shows a wrong-way step. In steady cycles the summing node is back within 1 mV of its final level before each edge.

Zero crossing against the driver sizes
   The zero crossing of the rebuilt pump lies a few ps positive and moves by several ps with each driver size, in ways that don't track over corners and temperature. With six settle cycles, as trials: a stronger pfet-pair pull-up to vdd (W 3 against W 1.5) gave +3.7, +6.8 and +8.5 ps at tt, ss_cold and ff_hot, -3.7 ps at -40 C and +8.0 ps at 125 C, with the slopes within 0.3 to 3.8 %. Stronger pull-downs to von_p (W 48 and 64) gave +9.2 and +13.9 ps at tt, weaker ones (W 24 and 16) +2.7 and +2.3 ps at tt but +10.4 and +16.1 ps at ff_hot. A slower rise of the UP off-side path (W 4 and 5.5 against W 8) shifted every corner negative, by 15 to 23 ps at W 4, more at cold, while the offset it was to cancel is largest at ss_cold and at 125 C. Rails of three units in place of one held von_p within 50 mV over the sweep, but gave +10.3 ps and 6.1 % at ss_cold. The pull-up of W 2.2 was kept: ``signoff sim signoff/emetra.toml pump_transfer`` on commit 4c493f2 gave +3.47, +2.60 and +3.11 ps at tt, ss_cold and ff_hot, -3.69 ps at -40 C and +5.76 ps at 125 C, with slopes within 0.21 to 1.76 %, no wrong-way step and at most 6.82 ps on the five mismatch seeds. The zero crossing at tt, ff_hot and both temperature ends misses its 3 ps. The DC match of the pump (next notes) and the edge charge of the pairs are entangled here: at tt I_up exceeds I_dn by 2.5 %, which alone would put the zero about 5 ps negative.

Follower offset
   The dummy node's five-transistor follower had W 1 L 1 loads, which left fd far from out and gave 22 to 33 mV of systematic offset. W 4 L 1 loads give 1.5 to 4.6 mV over the corners, with 89 deg of phase margin and 6 MHz of unity gain. That is above the 0.5 mV of the architecture. The zero crossing moved by 0.15 ps per mV of follower offset in a trial with an offset source, because the pairs in saturation do not share charge with the dummy node.

   A second attempt sized the loads and the pair on the ``pump_follower`` bench (``signoff sim``, trial copies of the tree of commit 66db1b5, not kept). The offset is negative at every corner (dummy below out: -3.04, -4.11 and -1.43 mV at tt, ss_cold and ff_hot) and the loop gain is 41 to 43 dB. Wider W 6, 8 and 12 L 1 loads gave -2.61 to -0.94, -2.40 to -0.65 and -2.07 to -0.25 mV from tt to ff_hot, with -3.75, -3.59 and -3.33 mV at ss_cold, and a W 20 pair with W 8 loads -3.62 mV there. L 2 and L 4 loads gave -3.1 to -6.8 and -16 to -41 mV, because their Vsg pulls fd away from out. The 2.7 mV spread between ss_cold and ff_hot is consistent with the loads' Vsg against vdd/2 divided by the 5T gain, so sizing alone can't reach 0.5 mV; more gain is the next choice.

   The third attempt is kept: a second, pfet common-source stage after the 5T stage, with the feedback input on the 5T stage's diode side. Its W 64 pfet runs at the loads' current density, so the 5T stage's output sits at its diode node, and its 200 uA sink sits under an nfet diode that puts the sink's drain near the tail's drain, so that the sink's current follows the tail's. Without that diode, the tail near 0.1 V at ss_cold against the sink at V(out) left 2.1 mV of offset there. A 1.8 pF MIM capacitor with about 2 kohm in series compensates the second stage. ``signoff sim signoff/emetra.toml pump_follower`` (schematic, working tree on commit 69715fb) gives 0.17, 0.06 and 0.25 mV of offset at tt, ss_cold and ff_hot, with 75.2, 80.1 and 70.0 deg of phase margin at 10.7, 6.0 and 9.1 MHz. With an offset source of +5 and -5 mV at the follower's input, the transfer's zero crossing at tt moved by -0.41 to +0.68 ps, 0.05 to 0.08 ps per mV.

Follower and the static current match
   The single 5T stage could sink or source only its 25 uA tail, so in ``pump_match``, where the off side of each pump sends its whole current to the dummy node, the dummy node ran to 0.02 V or 1.95 V and that side's steering device left saturation. At ff_hot the off device beside it then leaked from the dummy node into sn and took 0.26 % off the measured I_dn. The two-stage follower holds the dummy node within 10 mV of V(out) except in the sink pump at trim 7, whose 275 uA exceeds its 200 uA sink, and pump_match now reads 0.56 to 0.62 % at ff_hot against 0.27 to 0.42 %; tt and ss_cold are unchanged. In the loop the idle UP and DN currents both go to the dummy node and cancel, so only I_up - I_dn and the pulses reach the follower.

Transfer zero crossing over sixteen seeds
   With the two-stage follower the five seeds of ``pump_transfer`` at tt crossed zero within 1.00, 0.32, 1.40, 5.52 and 9.91 ps (worst trim), against 1.56 to 4.70 ps before. The added devices change the draw of every device after them, so the seeds are not the same circuits. Sixteen seeds of each design (``signoff sim signoff/emetra.toml pump_transfer --corner tt --samples 16``, schematic, the tree of commit bbbe09c and the working tree with the two-stage follower on commit 69715fb) gave a sigma of 6.9, 6.0 and 6.1 ps at trims 1, 4 and 7 with the single-stage follower (worst seed 14.8 ps) and 5.4, 4.3 and 4.1 ps with the two-stage one (worst 9.9 ps). The architecture's budget gives the zero crossing 2.5 ps of sigma, so the transfer's random term is about twice its share in both designs; which devices carry it is not analysed yet.

Pump current match at V(out) = VCM
   The bias block's replicas held their units' drains where their cascodes put them, 0.29 V below vdd on the pfet side, while the pump's units sit 0.5 V below vdd, so channel-length modulation put I_up 2.9 % (tt), 3.6 % (ss_cold) and 6.6 % (ff_hot) away from I_dn in pump_match (``signoff sim``, schematic). A 0.3 V rail drop, close to the replica's, moved the zero crossing to +14 to +20 ps, because the units then reach triode as sp moves during the edges (attempt 1). The lvt pfet units made a matched reference impossible: their Vsg (0.37 V at ff_hot, 0.79 V at ss_cold) lies below the 0.5 V drain drop at ff_hot, so no cascode above the reference unit can stay saturated. Regular-Vt units (Vsg 0.97 to 1.24 V) with cascodes that copy the pump's steering devices, gated from copies of the pump's rails, gave 0.70, 0.97 and 0.33 % (attempt 2, trial copies of the tree, not kept). What was left moved with the trim: the pairs' Vgs changes with the enabled current, so sn moved 70 to 80 mV from trim 0 to 7 and the sink units' current by 0.9 %. A pfet reference first, with lvt W 12 L 2 units or regular L 2 units, did not start at ss_cold in the operating point or left the units at the edge of triode at ff_hot (attempt 3, not kept). The pump now sets each rail from an eighth-scale replica whose diode carries an eighth of the enabled units while its resistor carries an eighth of all eleven, so sp and sn stay within 10 to 60 mV over the trims, and the bias block's replica resistors carry the same 34 uA. Cascode widths of 4 (nfet) and 2.5 um (pfet) in place of the exact eighths center the corners: ``signoff sim signoff/emetra.toml pump_match`` on commit afac1f1 gives 0.08, 0.54 and 0.66 % at tt, ss_cold and ff_hot (limit 0.5 %), with 148 to 168 mV of headroom. The rest follows the corner: the replica cascodes run at a different Vds from the steering devices that they copy, so DIBL differs by 10 to 60 mV between them. A replica branch whose node is forced to V(out) by an amplifier would remove that term; it is not built.

Trim switch leakage at ff_hot
   The trim switches passed bias_p to the trimmed units through an lvt pfet. Off, at 125 C on the ff models, each of them leaked 0.42 uA from its vdd-tied side into bias_p, so bias_p rose with every switch that was off: with the eight pumps of pump_match on one bias block, the pfet reference carried 16.5 uA against 20.9 uA in its nfet twin, and I_up fell 23 % below I_dn. In the core, trim 4 leaves two switches off, about 0.85 uA against 25 uA. A regular-Vt pfet leaks 13 pA there. The switch's pfet is now regular Vt, which still passes bias_p, 1.0 V at ff_hot.

Zero crossing after the current match
   With I_up and I_dn matched, the DC mismatch no longer cancelled part of the switching offset: the transfer crossed zero at +5.34, +8.37 and +2.66 ps at tt, ss_cold and ff_hot, and at -3.12 and +7.24 ps at -40 and 125 C (``signoff sim`` of trial copies, schematic). A zero-lead cycle at tt with the out-side pair devices' drain currents saved showed the cause. The pairs' gates moved about 150 ps after the phase detector's edge, as late as the reset pulse itself, and while both devices of a pair conducted, sp fell 70 mV and sn rose 110 mV. The out-side currents then peaked at 480 uA (up) and 770 uA (down) instead of 200 uA, and the down side delivered 1.4 fC more than the up side (36.4 against 35.0 fC). The charge comes from the capacitance of the units' drains, and it is not repaid before the pulse ends. Doubling the predrivers and the phase detector buffers (3/1.5, 16/8, 30/15 against 2/1, 8/4, 10/5) moved the gates earlier and gave +1.03, +2.56 and -2.69 ps at the corners and -5.90 and +2.60 ps at -40 and 125 C (``signoff sim signoff/emetra.toml pump_transfer`` on commit afac1f1, schematic). A stronger slow edge on the nfet pair (W 1.8 and 2.5 against 1.5) shifted every case negative by about 1.3 ps per 0.3 um, and a weaker one on the pfet pair (W 1.5 against 2.2) positive. A uniform shift can't close a 8.5 ps spread between tt and ss_cold at -40 C. The five mismatch seeds at tt now reach 9.59 ps (limit 8 ps), against 6.82 ps before. Cascoded units, which keep the units' drain capacitance off the pairs' common source, or gate drivers of smaller swing are the next choices.

Transfer at the low trim
   In a ``signoff sim`` of commit afac1f1 (schematic) the loop read +300 ps 12.8 ps high and -300 ps 14.0 ps high at ss_cold, where the calibration picked trim 1, while tt and ff_hot (trims 4 and 7) stayed within 5.2 ps. The per-cycle tables show the loop at ss_cold settling with a mean lead of -31 and -23 ps at the phase detector, against +1.5 and -2.1 ps at tt. The transfer bench judged trim 4 only. A copy of its deck with trims 1, 4 and 7 gave at trim 1 -11.1, -22.6 and -9.0 ps at tt, ss_cold and ff_hot, -32.1 and -7.8 ps at -40 and 125 C, slopes 4.1 to 7.9 % apart and a wrong-way step at ss_cold; at trim 7 +4.1, +5.6 and +0.1 ps. The drain capacitance of all eleven units stays on sp and sn whatever the trim, so the charge that it feeds through the pairs at each edge stays while the current falls to 125 uA at trim 1, and the offset in ps grows. Faster slow edges on both pairs (pull-up W 4.4, pull-down W 3) gave -16.3, -38.1 and -1.5 ps at trim 1, worse at ss_cold (trial copy, not kept). The bench now sweeps trims 1, 4 and 7, and its rows take the worst of them.

Unit drain capacitance
   A zero-lead cycle at trim 1 (tt, schematic) showed sp dipping about 70 mV each time both devices of the pfet pair conducted, and recovering through the pair with a time constant near 300 ps, longer than the 212 ps reset pulse. The drain capacitance of all eleven W 40 units (about 330 fF) set that time constant, and it stays on sp at every trim. Units of W 10 (pfet) and W 4 (nfet) at L 1, with the bias block's unit copies and the rails' eighth-scale replicas narrowed alike, brought the three trims within 4 ps of each other at every corner (trial copies of ``pump_transfer``, trims 1, 4 and 7). Units of W 14 and W 20 put the zero crossing back at -11 and -18 ps at ss_cold, trim 1, and units of W 10 at L 0.25 or L 0.5 gave 1.2 to 3.8 % of current mismatch.

Pfet reference squeezed at ss_cold
   With the narrow units the diode-connected pfet reference in the bias block sat at 0.26 V at ss_cold, so the nfet stack that sets its current was in triode, and I_up was 3.4 % below I_dn there. The pfet reference is now a replica of the pump's source over a replica of its sink, and an amplifier (``bias_match``) drives bias_p until their common drain sits at 0.4 vdd. The first cut sensed that drain against the amplifier's own reference node through 50 kohm, which formed a second, positive loop through the divider, and the broken-loop bench read 8.6 dB of loop gain. ``bias_loop`` now opens the loop at the replica's gate, where the amplifier sees only the replica, and reads 70 to 75 degrees of phase margin with a pump at trim 0 and at trim 7 as its load.

Slow edges of the steering pairs
   In the same zero-lead cycle the gate of the off-going device took 180 ps to rise (pfet pair) or fall (nfet pair), nearly the whole reset pulse, so most of the charge was delivered while both devices conducted. Pull-ups of W 6 and pull-downs of W 4 in place of W 2.2 and W 1.5 brought the zero crossing within 3.2 ps at the three corners (trial copy), while W 12 and W 8 gave -9 to -13 ps at ss_cold and -40 C. Slowing the nfet pair's driver (second stage W 10/5) moved the zero crossing by 18 ps at ss_cold but only 1.3 ps at ff_hot, so a driver delay is not a usable trim.

Unit margin and the slope at ss_cold
   With the faster edges the slopes at ss_cold differed by up to 6.1 % at trim 7, where the W 10 pfet units kept only 80 mV of saturation margin, so the summing node's excursion reached their current through the pair. The pfet rail resistor went from L 13.5 to L 18 in the pump and in the bias block's copy, which lowers sp at tt and ff_hot. At ss_cold the rail bottoms out near 0.1 V and the pair's own Vsg sets sp, so the pair stays at W 32 (W 24 cost 25 mV of the units' margin there). The worst slope difference is then 1.4 % (trial copy). A 6 % shorter nfet rail resistor, to center sn on the reference, moved the zero crossing by 6 to 12 ps at ss_cold and -40 C, and a 13 % shorter one by up to 40 ps, far more than the current match explains, so the nfet rail stays at L 7.7.

Current match against the hot transfer
   In ``pump_match`` (``signoff sim``, schematic, the tree of commit 66db1b5) I_dn exceeded I_up at every corner and trim: by 0.67 to 0.88 % at tt, 0.59 to 1.14 % at ss_cold, 0.27 to 0.42 % at ff_hot, 0.63 to 0.97 % at -40 C and 0.79 to 0.99 % at 125 C (trims 0, 4 and 7). The sink pump's sn sat 18 to 25 mV above the drain of the replica sink unit in ``bias_match`` (nmid2), whose W 4 cascode runs at a third of the pump pair's current density and at a lower drain voltage. A W 8 cascode there (trial copy, not kept) lifted nmid2 past sn and turned the match into an UP excess of +0.04 to +0.26 % at tt, -0.48 to +0.07 % at ss_cold, +0.93 to +1.10 % at ff_hot and +0.63 to +0.84 % at 125 C. ``pump_transfer`` on that copy crossed zero within 1.53, 3.30 (trim 1), 0.89, 2.56 and 2.95 ps at tt, ss_cold, ff_hot, -40 C and 125 C, against 2.82, 3.87, 2.85, 2.58 and 5.30 ps, with no wrong-way step, and its five mismatch seeds within 5.82 ps. But the slopes then differed by 2.5 % at ff_hot and 2.45 % at 125 C (limit 2 %), against 1.22 and 0.73 %. A W 6 cascode gave 3.64 ps at 125 C and 2.3 % at ff_hot. At 125 C the transfer carries a dynamic UP excess of about 1.7 % in its slopes and a dynamic DN excess of about 4 ps at zero lead, so the slope row wants an UP excess of the DC currents below 0.3 % and the zero crossing wants one of at least 0.8 %: no reference setting meets both, and the W 4 cascode stays. This is the fourth recorded attempt on pump_matching and the fifth on the zero crossing; the dynamic terms at hot need a change in the pump itself.

Short deck for the zero crossing
   A ``pump_transfer`` run costs about 3.4 CPU minutes, too much for a row over eight seeds, so ``pump_zero`` reads the zero crossing alone at the trim that the calibration picks at the corner (4 at tt, 1 at ss_cold, 7 at ff_hot, chosen from the supply and checked against the corner by the post script). It runs the first eleven cycles of ``pump_transfer`` unchanged: six settle cycles at zero lead, then leads of 0, +5, -5, +10 and -10 ps, and the crossing is interpolated between the two leads that bracket it, as ``pump_transfer`` does. Outside +/-10 ps it is extrapolated from a line through the five leads. ``pump_zero_trims`` runs the same cycles at trims 1, 4 and 7 and prints the worst of them.

   The first cut settled for four cycles and fitted a line to leads of +/-10 and +/-20 ps. It read 1.70, 5.02 and 3.03 ps at tt, ss_cold and ff_hot, against 1.50 ps (trim 4) and 3.98 ps (trim 1) in ``pump_transfer``. The pump's rails are still settling over these cycles: at ss_cold von_p rises from 89 to 203 mV over the first 18 cycles, and the crossing read after 4, 10 and 16 settle cycles was 5.0, 0.9 and -0.2 ps (trial copies of the deck, not kept). Within ``pump_transfer`` itself the symmetric pairs of leads give 3.5 ps at +/-5 ps and 0.3 ps at +/-20 ps at ss_cold, trim 1. So ``pump_transfer``'s crossing at ss_cold is read before the rails have settled, and the settled crossing there lies near zero. A short deck can only agree with ``pump_transfer`` by repeating its cycles. A 1 ns step ceiling in place of 200 ps moved the zero-lead cycle by 0.3 mV (0.4 ps) at tt, and KLU changed no crossing by more than 0.001 ps.

Headroom at every corner
   On the tree of commit e7a9a5e the smallest saturation margin with out at VCM +/- 150 mV belongs to the pfet steering device with out high at tt and ff_hot, and to the sink units with out low at ff_hot (90 mV), from ngspice on a copy of the ``pump_match`` deck with each term printed. A first change widened the pfet pair to W 48 and the nfet pair to W 16 (replica diode of the nfet rail left at W 1.5), shortened both pfet rail resistors to L 15, grew the von_p capacitor to 55 um square and widened the bias block's cascode copies alike. ``signoff sim signoff/emetra.toml pump_match --corner tt,ss_cold,ff_hot`` on that working tree (schematic) gave 157.6, 117.2 and 120.3 mV of margin and 0.72, 1.10 and 0.32 % of current mismatch. ``pump_follower``, ``bias_loop``, ``bias_startup`` and ``ota_loop`` met their rows at the three corners in the same way. ``signoff sim signoff/emetra.toml pump_transfer`` at tt, ss_cold and ff_hot, with the -40 and 125 C runs of the tt call, gave zero crossings of +0.89, +1.46 and +2.83 ps, -10.61 ps at -40 C (trim 1) and +4.58 ps at 125 C, no wrong-way step, and slopes within 1.49, 3.38 (ss_cold, trim 7), 0.74, 2.30 and 1.09 %. The slope rows fail at ss_cold and -40 C, so the change is not kept.

   The three attempts below ran ngspice on copies of the ``pump_transfer`` and ``pump_match`` decks of that run with trial cells (not kept). Attempt 1 scaled the pair drivers with the pairs (pfet pair pull-up W 9 and pull-down W 48, nfet pair W 53.3 and 5.33), with and without the second stages at W 24/12 and 40/20. It gave crossings of +13.9 and -9.6 ps with slopes 16.3 and 9.3 % apart at ss_cold, and +11.4 and -13.3 ps with slopes 4.2 and 3.6 % apart at -40 C. Attempt 2 put back one side at a time. With the pfet side back at W 32 the pfet units kept only 96.6 mV at ss_cold, and with the nfet pair back at W 12 the sink units kept 91.9 mV at ff_hot. The -40 C crossing at trim 1 was -11.6 ps with the W 16 nfet pair and -2.6 ps with W 12, and the ss_cold slopes stayed 3.0 to 3.3 % apart in both, so the cold crossing follows the nfet pair and the cold slope follows the shorter pfet rail. Attempt 3 took a W 48 pfet pair, an L 17 rail and a W 14 nfet pair, from a sweep of the margins over pair widths and rail lengths. Its margins are 110.0, 133.7 and 105.2 mV and its mismatch 0.85, 1.07 and 0.68 %, but the transfer still gave slopes 2.21 % apart at ss_cold (limit 2 %) and a crossing of -6.29 ps at -40 C (slopes 1.78 % apart), with +1.69, +3.98 and +2.72 ps at tt, ss_cold and ff_hot and slopes 0.96 and 0.80 % apart at tt and ff_hot. 125 C was not run. The pfet rail sets both the pair's margin at ff_hot and the slope at ss_cold, and the nfet pair's width sets both the sink units' margin at ff_hot and the crossing at -40 C. A rail that follows the corner, or units with a smaller Vdsat, is the next choice.

Zero-crossing sigma by device group
   ``signoff sim signoff/emetra.toml pump_zero --corner tt`` over eight seeds gave 4.21 ps on commit e7a9a5e and 4.26 ps on a trial copy of it with the first headroom change. Gate offsets of one Pelgrom sigma, one device or group at a time, in the same deck at nominal (ngspice on a copy of its run, crossing +0.89 ps) moved the crossing by -1.69 ps for the nfet replica unit in ``bias_match`` and -1.57 ps for the pfet one. The UP flop's clocked pull-down (xn3) moved it by -1.27 ps, its output inverter's nfet by -0.81 ps and its state buffer by 0.46 to 0.68 ps, and each steering device by 0.63 to 0.74 ps. The enabled source and sink units together moved it by 0.63 and 0.69 ps, the nfet rail's replica diode by -0.98 ps, and each pair driver by at most 0.72 ps. The bench's input buffers, the OTA, the follower, the reset AND and the poly resistors each moved it by less than 0.35 ps. With the DN flop and the off-side drivers taken as mirrors of those measured, the root sum is about 4.6 ps. One ngspice draw's threshold offsets, put back as gate sources group by group, added up to within 0.2 ps of that draw's own crossing (-0.69 ps), so the terms add linearly. Outside signoff the same seed draws other values, so the draws of the eight rows' seeds were not split this way.

   Three attempts grew these devices in trial copies of the tree of commit e7a9a5e (not kept), each read with the command above. Attempt 1 made each bias_match replica four units in parallel with their cascodes four times as wide, and every device and the state capacitor of the phase detector four times as wide. The replica terms fell to -0.67 and -0.61 ps and the xn3 term to -0.52 ps, but the sigma read 4.38 ps and the nominal crossing moved to +4.11 ps. Attempt 2 kept the four-unit replicas and grew only the flop's precharge pfet from W 0.42 L 0.15 to W 0.84 L 0.3, and read 4.64 ps. Attempt 3 took attempt 1 with the pump's first inverters four times and its second stages twice as wide, and read 3.48 ps. Its nominal crossing is +0.66 ps against +1.50 ps on commit e7a9a5e (the same command with ``--samples 0``), but its transfer at the corners, the reset pulse and the bias loop were not run. The added devices redraw every seed after them, so eight seeds judge each design on new draws. The random term is spread over the bias replicas, both flops, the steering pairs and the drivers, and no single group carries it.

Pump at the crossings
   At ff, 1.62 V, 125 C and low passives (crossing 2 of ``make crossings`` on the tree of commit 74bc16b, schematic), ``pump_match`` keeps -46.9 mV of saturation margin, because the pfet steering device with out at VCM + 150 mV leaves saturation. A copy of that run with each term printed (ngspice) gave 0.459 V from vdd to sp, of which the unit's vdsat takes 0.277 V, and 0.201 V from sp to out against the pair's vdsat of 0.244 V. The two vdsats take 0.52 V of the 0.66 V between vdd and out, so no split of the rail gives both devices 100 mV at that supply, and only units and pairs of lower vdsat can. With low passives at ss, 1.62 V and -40 C (crossing 3) the pfet units keep 59.0 mV, because the rail resistor's drop shrinks with them, and with high passives at ff, 1.98 V and 125 C (crossing 4) the pfet pair keeps 89.4 mV. These are the limits that the attempts under Headroom at every corner met.

   The short deck's zero crossing reads 2.80, 2.35 and 1.83 ps at trims 1, 4 and 7 at ff_hot (``signoff sim benches/crossings.toml pump_match pump_zero_trims --corner ff_hot --samples 0`` on the same tree, schematic) and 7.50, 6.70 and 5.96 ps at crossing 4. Copies of the crossing 4 run with one kind of passive put back to low (ngspice, then ``benches/pump_zero.py --trims 1,4,7``) read 3.83, 4.04 and 3.71 ps with high resistors alone and 4.20, 3.25 and 2.67 ps with high capacitors alone, so the two together move it more than their sum. The offset grows by about as much at trim 7 as at trim 1, so it is a timing term rather than a fixed charge over the pump current, which falls from 197.5 to 142.8 uA at trim 4. At crossing 2 it reads 4.44 ps at trim 1. Both crossings stand on the pending list beside the hot crossing at tt (pump_zero_crossing_temp), whose recorded attempts they share.

Quantizer and phase detector
----------------------------

Kickback on vin
   Seven comparators strobing a soft node through 2 kohm pulled vin down by 148 mV at tt while the decoupled taps stayed still, so every nfet-input comparator read below and every pfet-input one above. Each comparator now samples vin and its tap through matched pass gates onto 50 fF holding capacitors.

Sampling switches that would not conduct
   A pfet-only switch at taps of 0.9 V or more was cut off by body effect, and a regular transmission gate stopped conducting near mid-supply at ss_cold. The switches are lvt transmission gates.

State-dependent offset in the latch
   With the comparator output driving the top device of the latch's nfet stack, the load on the comparator depended on the held state and gave a few mV of hysteresis, wrong at tt. Those devices moved to the grounded end of the stack.

Wrong decisions at ff_hot
   The tail fired while the sampling switches were still opening, and the nfet and pfet switches opened one inverter apart, so their channel charge dipped vin by tens of mV and the dip was sampled. A non-overlap generator fires only after the track signal is low, and track and its complement are driven with equal delay.

Slow decisions at ss_cold
   The first comparators took 1.56 ns at ss_cold. lvt cross-coupled devices, input pairs of W 3 (nfet) and W 6 (pfet) at L 0.35, wider tails, the fire signal three gate delays from the strobe and larger clock drivers bring it to 0.97 ns.

PFD reset pulse spread over corners
   A plain gate chain spread the reset pulse about 2 times between ss_cold and ff_hot (125 to 245 ps) against a window of 1.67 times. The reset now comes from a NAND of the buffered state nodes and a strong inverter, with a 15.7 fF MIM load on each state node as the delay, for 150 to 247 ps.

Loop
----

Co-simulation time reversal
   The Icarus shim prints "Error: time reversal" when ngspice rejects an analog step after the logic has already advanced a few ps past it. The shim then waits for the analog time to catch up, so the logic runs at most one analog step late. The loop bench ignores that one message and fails on any other error line.

Loop reads about 48 ps high at tt
   In the CI run of commit b4e1e71 (``signoff run``, schematic, 128 judged cycles) the loop read +300 ps as 344.8 ps and -300 ps as -248.3 ps at tt, so both read about 48 ps high. A pump bench with the PFD in front and out held at VCM gave -0.9 fC for zero lead, +36 fC for a 200 ps lead of A and -29 fC for a 200 ps lead of B, so the down side delivers about a quarter less charge for the same extra width. The loop then settles with B leading, which adds delay to A and raises the code. The dummy node's sag (previous note) is the suspected cause, and a follower holding the dummy node at V(out) is the fix to try first.

Loop at ff_hot and under mismatch
   In the same run the loop sat at code 7 for all 128 cycles at +300 ps on ff_hot, and read -300 ps as +2.4 ps, so ff_hot reads about 300 ps high. The two mismatch seeds read +300 ps as 507 and 631 ps (mean codes 6.02 and 6.56). At ss_cold (trim 1) both signs read about 33 ps low (+300 ps as 266.6 ps, -300 ps as -332.6 ps). None of these causes is diagnosed yet. ff_hot also has the pump's 5.9 % up and down mismatch from the bias block's pfet replica.

Loop with the rebuilt pump
   In the ``.ci/run`` of commit 4c493f2 (schematic, 128 judged cycles) the loop read +300 ps 7.43, 4.27 and 4.01 ps off and -300 ps 3.64, 3.07 and 3.09 ps off at tt, ss_cold and ff_hot, so the pump's transfer was the cause of the 45 to 300 ps errors above. The two mismatch seeds read +300 ps 40.7 and 1.04 ps off. On the seed that misses, the per-cycle table shows the loop settling with B leading A by 17 ps on average at the phase detector, while the transfer's zero crossing on five seeds of its own stays within 6.8 ps. This note first named the replica line's uncalibrated half-cells as the first suspect and set the mean lead aside, which misread the split. The loop forces the mean lead to the PFD and pump's own zero crossing whatever the lines do, so the mean lead is that term alone, and the lines' term is the signed error plus the mean lead (see Offset split of the loop below). A mean lead of -17 ps lies far outside the zero crossing's 2.5 ps share of sigma, so the PFD and pump were as much a suspect as the lines.

Loop with the matched pump
   In the ``.ci/run`` of commit e1e8df1 (schematic, 128 judged cycles) the loop read +300 ps 4.27, 12.84 and 5.19 ps off and -300 ps 2.68, 14.04 and 4.27 ps off at tt, ss_cold and ff_hot, against 7.43, 4.27 and 4.01 and 3.64, 3.07 and 3.09 ps with the unmatched pump. At ss_cold both signs read about 13 ps high: the calibration picked trim 1 there, where the transfer crosses zero at -22.6 ps (previous note), and the per-cycle tables settle with a mean lead of -31 and -23 ps at the phase detector. The two mismatch seeds read 40.7 and 10.2 ps off, against 40.7 and 1.0 ps.

Loop with the narrow-unit pump
   In the ``.ci/run`` of commit 17d51bb (schematic, 128 judged cycles) the loop read +300 ps 5.85, 9.15 and 4.01 ps off and -300 ps 2.06, 7.96 and 3.09 ps off at tt, ss_cold and ff_hot, against 4.27, 12.84 and 5.19 and 2.68, 14.04 and 4.27 ps with the wide units. The transfer's zero crossing at ss_cold, trim 1, went from -22.6 to +3.9 ps, its five mismatch seeds from up to 27.4 ps to within 4.7 ps, and every slope difference to 1.35 % or less. The two loop mismatch seeds read 31.3 and 11.8 ps off.

Loop with the two-stage follower
   In the ``.ci/run`` of commit d6f5f8c (schematic, 128 judged cycles) the loop read +300 ps 5.85, 9.15 and 4.01 ps off and -300 ps 0.48, 7.96 and 3.09 ps off at tt, ss_cold and ff_hot; only -300 ps at tt moved (from 2.06 ps). The two mismatch seeds, redrawn by the follower's added devices, read 34.4 and 13.5 ps off. Power at tt rose from 1.87 to 2.18 mW with the follower's 200 uA output stage.

Offset split of the loop
   The loop settles where the phase detector, pump and integrator leave V_int unchanged on average, so it holds the mean lead of B_d over A_d at that term's own zero crossing whatever the lines do. The signed error of a run therefore splits exactly into the lines' term and the mean lead (signed error = line term - mean lead), where the lines' term is the replica against the mapped line at the operating codes. ``loop.py`` prints both, ``line_offset_ps`` and ``mean_lead_ps``, from ``cycles.txt``. Each judged code sets the lead of the cycle after it, so the mean lead is taken over those 128 cycles. Taken over the judged cycles themselves it can differ by about one quantization step.

   The table gives every loop run in ps, from the ``.ci/run`` of commit a10b9f8 under ``taskset -c 0,1`` (trapezoidal integration at reltol 1e-3) and from ``make loop-converged`` on the tree of commit 5f94509 (gear at reltol 1e-3), whose cells and loop bench are those of a10b9f8. Both are schematic runs with 128 judged cycles.

   ===================  ===============  ============  ============  ======================  ===================  ===================
   Run                  CI signed error  CI line term  CI mean lead  Converged signed error  Converged line term  Converged mean lead
   ===================  ===============  ============  ============  ======================  ===================  ===================
   +300 ps, tt          -5.846           -3.056        +2.790        +2.061                  +3.418               +1.357
   -300 ps, tt          -0.480           +0.630        +1.110        +1.102                  +1.559               +0.457
   +300 ps, ss_cold     -9.154           -16.634       -7.480        -1.822                  -7.120               -5.298
   -300 ps, ss_cold     -7.955           -9.504        -1.549        -5.511                  -9.446               -3.936
   +300 ps, ff_hot      +4.011           +6.033        +2.022        +4.011                  +6.541               +2.530
   -300 ps, ff_hot      +3.086           +5.636        +2.550        +3.086                  +6.272               +3.186
   +300 ps, tt, seed 1  +34.405          +22.484       -11.921       +39.115                 +25.678              -13.437
   +300 ps, tt, seed 2  -13.452          -7.718        +5.734        -15.062                 -8.411               +6.651
   ===================  ===============  ============  ============  ======================  ===================  ===================

   The step error sits mostly in the line term at tt and ss_cold (+6.5 and +9.5 ps of the +7.9 and +7.3 ps at +300 ps), as Loop step control found. At ff_hot both settings read the same codes. On seed 1 the line term is +25.5 ps from nominal and the mean lead -14.7 ps, so both terms carry the miss in the same direction, and seed 2 moves both the other way (-4.7 and +2.9 ps). The line term waits for the half-cells' matching (Emetra architecture, Budgets, sigma_h at most 1.2 %), and the mean lead for the zero crossing's sigma (Zero-crossing sigma by device group). At ss_cold the converged line term of -7.1 ps at +300 ps sits at the 7 ps share of the replica term, and -9.4 ps at -300 ps above it.

Loop step control
   ngspice holds trtol at 1 in a deck with XSPICE devices, so the loop transient's steps are set by reltol and the integration method. Run alone on a core at tt on main at commit 58fd9e5, trapezoidal integration at reltol 1e-3 read +300 ps as 294.15 ps, where reltol 2.5e-4 and gear at reltol 1e-3 both read 302.06 ps. The loop therefore reads five codes of 128 (7.9 ps) low at tt at CI's setting, and 7.3 ps low at ss_cold (290.85 against 298.18 ps with gear). The mean lead moved by less than 1.5 ps in both cases, so the step error lies in the lines' delays in the loop transient, not in the pump's charge.

   In the ``loop.dat`` of the tt rerun at CI's setting in the table below (accepted points only, 442 a cycle) 222 points fall in the 4 ns after the rising clock edge and 192 in the 4 ns from the falling edge through the strobe and the mapping, with a median step of 18.6 ps. The remaining 12 ns of each cycle take 28 points at the 500 ps step ceiling, so nothing forces small steps outside the edges, and a larger ceiling or looser tolerances outside the edge windows have little to save. ngspice also ignores a new reltol set with ``option`` when a stopped transient resumes, so the tolerance can't be changed by window.

   The table gives the settings that were run (``signoff sim signoff/emetra.toml loop_p300``, schematic). The first six rows are runs alone on a core on main at commit 58fd9e5. The rest ran on the tree of commit 6f98a87 with seven to twelve runs sharing 8 cores, in a trial copy of ``benches/loop.py`` that set the step control. CPU is that of the loop transient alone.

   =======================================  ==========  ==========  ===============  ==================================
   Loop transient                           tt CPU (s)  tt reading  ss_cold reading  Mean lead and line term at tt (ps)
   =======================================  ==========  ==========  ===============  ==================================
   trapezoidal, reltol 1e-3 (CI)            900         294.15      290.85 (CI run)  +2.82, -3.03
   trapezoidal, reltol 5e-4                 1330        298.90
   trapezoidal, reltol 2.5e-4               1765        302.06
   gear, reltol 1e-3 (make loop-converged)  1432        302.06      298.18 (1743 s)  +1.34, +3.40
   gear, reltol 2e-3                        1014        298.90
   gear, reltol 5e-3                        655         290.99
   trapezoidal, reltol 1e-3, rerun          854         294.154                      +2.790, -3.056
   same, vntol 1e-5, abstol 1e-10           835         294.154                      +2.292, -3.554
   same, vntol 1e-4, abstol 1e-9            757         294.154     288.40 (946 s)   +2.839, -3.007
   same, vntol 1e-3, abstol 1e-8            744         297.32                       +1.721, -0.962
   vntol 1e-4, abstol 1e-9, 1 ns ceiling    821         296.96                       +2.378, -0.662
   vntol 1e-4, abstol 1e-9, 2 ns ceiling    823         297.09                       +1.400, -1.514
   trapezoidal, reltol 1e-3, bypass=1       641         290.99      307.96 (749 s)   +5.871, -3.138
   gear, reltol 1e-3, bypass=1              797         300.48                       +2.775, +3.255
   =======================================  ==========  ==========  ===============  ==================================

   Bypass moved the mean lead by 3.1 ps at tt and by 11.4 ps at ss_cold (-7.48 to -18.90 ps), and it also left ``ready`` at 0.83 V in the operating point, which the bench counted as a second rise. It is not used. A vntol of 1e-4 with an abstol of 1e-9 spared the nodes near a rail their microvolt convergence and took 11 % less CPU time at tt, where no reading moved and the mean lead moved by 0.05 ps, but at ss_cold it read one code (2.44 ps) lower than CI's 290.85 ps. At ff_hot it read 304.011 ps as CI's setting did, in 784 against 837 CPU s. A vntol of 1e-3 moved tt by two codes, and a step ceiling of 1 or 2 ns in place of 500 ps moved it by two codes and saved nothing, because fewer accepted points came with more rejected ones. None of these is used. No setting within 2 ps of the converged reading fits two-core CI: gear at reltol 1e-3 costs 59 % more than CI's setting in the loop transient, and the eight gear runs of ``make loop-converged`` on the tree of commit 5f94509 took 174 CPU minutes (19.5 to 26.7 a run, eight runs sharing six cores), 87 minutes on two cores before any other bench. CI keeps trapezoidal integration at reltol 1e-3 with the default vntol and abstol, and its loop figures carry a step error of about -8 ps (README, Results). ``make loop-converged`` ran CI's eight loop runs with gear at reltol 1e-3, outside CI, and now runs gear at reltol 5e-4 (next note).

   The ring transient was compared the same way, its 15 periods against a run at its present options. bypass=1 moved them by up to 0.113 ps at ss_cold and moved FS from 1417.0 to 1415.3 ps at tt, and vntol 1e-4 with abstol 1e-9 by 0.042, 0.118 and 0.059 ps at tt, ss_cold and ff_hot, against 0.1 ps allowed. Neither is used, so the ring keeps reltol 1e-4 and trtol 1.

Loop step control on the drawn line
   The table above is of the first cut's schematic. On the drawn line the readings no longer rank with the tolerance: they fall on successive codes of 128 and scatter over a few codes as the setting changes (Design review of the Emetra plan, R31). To choose CI's setting, the loop runs were repeated at trapezoidal integration with reltol 2e-3, the cheapest setting the review found, and at the two tight settings, gear with reltol 1e-3 and gear with reltol 5e-4 (``signoff sim signoff/emetra.toml`` of loop_p300 or loop_m300 with ``--corner`` and ``--samples 0``, and loop_p300 at tt with ``--samples 2`` for the two mismatch seeds and the nominal run; line extracted; one trial copy of the tree at commit 9b06b25 for each setting and run, with the step control added to ``benches/loop.py``; 21 runs side by side on 8 cores). CI's setting, trapezoidal with reltol 1e-3, is from the 8-core ``.ci/run`` of commit f920187, which read every loop run as the two-core run of commit f46cedb did, and -300 ps at ss_cold at the last three settings from the review's runs (R31), which were pinned to one core each. The table gives each run's signed skew error in ps and, in brackets, its distance in codes from the tight settings' spread (one code is FS/7/128: 1.588 ps at tt, 1.604 and 1.579 ps on the seeds, 2.446 ps at ss_cold and 1.200 ps at ff_hot).

   ===================  ========================  =====================  ================  =================  =====================
   Run                  trapezoidal 1e-3 (CI)     trapezoidal 2e-3       gear 1e-3         gear 5e-4          Tight settings' spread
   ===================  ========================  =====================  ================  =================  =====================
   +300 ps, tt          +6.495 (0)                +1.731 (-2)            +4.907            +6.495             +4.907 to +6.495
   -300 ps, tt          -9.671 (0)                -4.907 (+3)            -12.847           -9.671             -12.847 to -9.671
   +300 ps, ss_cold     -4.063 (0)                +3.274 (+2)            -4.063            -1.617             -4.063 to -1.617
   -300 ps, ss_cold     -22.84 (-1)               -20.39 (0)             -17.95            -20.39             -20.39 to -17.95
   +300 ps, ff_hot      +6.028 (0)                -1.172 (-6)            +6.028            +8.429             +6.028 to +8.429
   -300 ps, ff_hot      -0.028 (-1)               +4.773 (+3)            +1.172            +1.172             +1.172
   +300 ps, tt, seed 1  +35.24 (+1)               +30.428 (-1)           +33.636           +32.032            +32.032 to +33.636
   +300 ps, tt, seed 2  -23.69 (0)                -26.849 (-2)           -23.691           -23.691            -23.691
   ===================  ========================  =====================  ================  =================  =====================

   Trapezoidal integration at reltol 2e-3 reads two to six codes outside the tight spread on six of the eight runs: at ff_hot and +300 ps it reads 7.2 ps below the spread, with the mean lead within 0.2 ps of the tight settings' and the line term 7.4 ps lower, so at that tolerance the step error sits in the lines' delays again, as R23 found on the first cut's schematic. CI's setting reads inside the spread on five runs and one code outside it on three. CI therefore keeps trapezoidal integration at reltol 1e-3. Measured from the middle of the tight spread, CI's reading lies -3.67 to +2.40 ps away (-3.67 ps at ss_cold and -300 ps, one code of 2.45 ps beyond the spread; within +/-2.4 ps at tt and ff_hot), and the tight settings differ from each other by up to two codes (3.18 ps at tt and -300 ps). That spread is the step error of the loop figures; the budget's 2 ps for the time step is met only as such a spread, not as a bias.

   The lines' term and the mean lead of these runs, in ps (line term, then mean lead):

   ===================  =================  =================  =================
   Run                  trapezoidal 2e-3   gear 1e-3          gear 5e-4
   ===================  =================  =================  =================
   +300 ps, tt          +2.109, +0.378     +6.131, +1.224     +6.227, -0.268
   -300 ps, tt          -3.570, +1.337     -10.329, +2.519    -7.955, +1.716
   +300 ps, ss_cold     -2.909, -6.183     -10.288, -6.225    -7.706, -6.088
   +300 ps, ff_hot      -0.148, +1.024     +7.210, +1.182     +9.389, +0.961
   -300 ps, ff_hot      +8.355, +3.582     +4.667, +3.494     +4.101, +2.929
   +300 ps, tt, seed 1  +25.667, -4.761    +29.350, -4.286    +27.800, -4.232
   +300 ps, tt, seed 2  -15.672, +11.177   -12.146, +11.545   -13.695, +9.996
   ===================  =================  =================  =================

   CPU seconds of the loop transient in the same side-by-side runs (``loop step took`` in each run's ``command.log``), and in brackets the whole run's CPU minutes (``cpu_minutes``). The three sample runs of each setting shared one session and so had a smaller share of the cores for their first 20 minutes, which does not change CPU seconds much:

   ===================  ===================  ===================  ===================
   Run                  trapezoidal 2e-3     gear 1e-3            gear 5e-4
   ===================  ===================  ===================  ===================
   +300 ps, tt          1192.1 (22.98)       1901.3 (34.78)       2346.6 (42.18)
   -300 ps, tt          1067.3 (20.33)       2006.4 (36.07)       2438.8 (43.11)
   +300 ps, ss_cold     1348.9 (27.57)       2517.8 (47.18)       3018.6 (55.43)
   +300 ps, ff_hot      1152.7 (22.29)       2098.9 (38.01)       2565.2 (45.77)
   -300 ps, ff_hot      1036.3 (20.33)       1949.9 (35.60)       2399.4 (42.99)
   +300 ps, tt, seed 1  1189.5 (22.90)       1977.3 (36.03)       2376.3 (42.68)
   +300 ps, tt, seed 2  1201.6 (23.13)       1922.9 (35.14)       2315.1 (41.71)
   ===================  ===================  ===================  ===================

   CI's setting was not run side by side here; in the review's equal-load runs it took 42 % more than reltol 2e-3 in the loop transient at tt and 37 % more at ss_cold (R31), so keeping it costs 6 to 7 CPU minutes a loop run, the saving that reltol 2e-3 would have made. ``make loop-converged`` runs gear at reltol 5e-4, whose seven runs here took 314 CPU minutes under this load, and with -300 ps at ss_cold about 360.

CPU time
   In the ``.ci/run`` of commit e1e8df1 a loop run took 13.6 to 20.9 CPU minutes (ss_cold the longest), eight runs side by side on 8 cores, and the whole run 170 CPU minutes, the pump transfer now sweeping three trims. With the rebuilt pump before its current match a loop run took 13.5 to 17.8 CPU minutes in the ``.ci/run`` of 4c493f2, eight runs side by side on 8 cores, against the 12 minutes of the budget, and the whole run 137 CPU minutes. An earlier ``signoff run`` of the working tree, with pump trials sharing the machine, took 23 to 30 minutes a loop run, so CPU time grows with load. The loop bench now uses KLU in both transients. At ss_cold, KLU alone read +300 ps as 256.6 ps where the CI run of b4e1e71 without it read 266.6 ps, with no cell changed, so the loop's reading at default tolerances moves by about 10 ps with the solver. The ring transient keeps reltol 1e-4 and trtol 1, so no tolerance comparison of its periods was run.

   ngspice reduces trtol to 1 in any deck with XSPICE devices, so the loop transient runs at trtol 1 whatever its options say; ``set xtrtol=N`` overrides that. Side by side on the tree of commit 66db1b5 (``signoff sim signoff/emetra.toml loop_p300``, schematic, 9 to 14 runs sharing 8 cores), trtol 1 read +300 ps 5.85 ps off at tt in 14.9 CPU minutes (766 s in the loop transient, 64,383 accepted and 22,883 rejected points), trtol 2 15.3 ps off in 10.8 minutes, trtol 3 12.2 ps off in 8.9 minutes and trtol 7 69.1 ps off in 7.1 minutes; at ss_cold trtol 1 read 9.15 ps off in 18.1 minutes and trtol 7 12.8 ps off in 8.8 minutes. The reading moves by 6 to 63 ps with the tolerance, so the loop stays at trtol 1.

   The ring transient was compared at reltol 2e-4 and 5e-4 against its reltol 1e-4 (trtol 1 in all three), on the same tree with the ring deck of ``benches/loop.py`` run alone: reltol 2e-4 moved the 15 periods by 1.29 to 1.56 ps at tt, 1.09 to 1.65 ps at ss_cold and 1.17 to 1.39 ps at ff_hot, reltol 5e-4 by 3.7 to 7.2 ps, against the 0.1 ps allowed, for 21 to 45 % less CPU time (ring step 116, 216 and 142 CPU seconds at reltol 1e-4). The ring stays at reltol 1e-4.

   ``make test`` now runs ``signoff run`` with at most six runs at a time (``SIGNOFF_JOBS``, never more than the machine's cores), because each run's CPU time grows when all eight cores are busy. In the ``.ci/run`` of commit bbbe09c a loop run took 16.4 to 16.5 CPU minutes at tt and ff_hot, 19.9 and 21.4 at ss_cold and 14.0 and 15.0 on the two mismatch seeds, against 19.5 to 24.3 minutes with eight runs at a time in that of commit 66db1b5, with the same figures; the whole run took 178 CPU minutes against 210, and 32 minutes against 28. A loop run still misses the 12-minute budget. In the ``.ci/run`` of commit d6f5f8c, with the two-stage follower, a loop run took 16.0 to 22.4 CPU minutes and the whole run 190 CPU minutes and 33.5 minutes.

   One loop run of the first landing (ring transient, calibration and 2.83 us of the loop) took 66.6 to 70.7 CPU minutes at tt and ff_hot and 78 to 79 at ss_cold in that CI run, with eight runs side by side on 8 cores, against the 12 minutes of the budget. The loop deck has about 940 MOSFETs with the kit's buffers, and ngspice needed about 470 accepted points and 2,700 Newton iterations a cycle (a 16-cycle run at tt). The block benches took, in single runs outside CI: ota_loop 2 to 3 s, bias_startup 4 to 5 s, pump_match 4 s, pfd_reset 21 to 28 s, quant_decide 85 to 94 s, ring_div 57 to 100 s a temperature, line_add about 320 s. The loop's 2 ps per-edge accuracy needs tight tolerances in the ring transient (its pulse died after two laps at reltol 2e-3), while the loop transient runs at ngspice's default tolerances, where its steps are set by convergence.

   The pump transfer's deck was tried with ngspice's levers one after another, alone on one core at tt and 27 C with other runs on the machine's other cores (``signoff sim`` of pump_transfer with ``--samples 0 --at temp=27``, schematic, trial copies of the deck on the tree of commit e7a9a5e, and for the deck without an operating point of its own the tree of commit 319084e). CPU seconds are ngspice's and the post script's, from ``/usr/bin/time``:

   ===============================  ========  ===============================  ===========  ===========
   Deck                             CPU s     Crossings at trims 1, 4, 7       Slope match  Wrong steps
   ===============================  ========  ===============================  ===========  ===========
   As committed in e7a9a5e          206.6     +2.467, +1.500, +1.225 ps        0.548 %      0
   No op of its own                 199.9     +2.467, +1.500, +1.225 ps        0.548 %      0
   No op, KLU                       202.7     +2.467, +1.499, +1.225 ps        0.543 %      0
   No op, KLU, bypass               146.3     -8.046, -7.167, -7.594 ps        0.655 %      7
   No op, KLU, 500 ps ceiling       159.9     +2.474, +1.911, +1.231 ps        0.601 %      0
   No op, KLU, 1 ns ceiling         158.9     +2.196, +1.932, +1.138 ps        0.629 %      0
   ===============================  ========  ===============================  ===========  ===========

   KLU held the crossings at ss_cold (-1.185 against -1.237 ps at trim 7, slope match 1.624 against 1.628 %), but at ff_hot it moved the slope match from 0.845 to 0.958 % and the crossing at trim 4 from 2.264 to 2.346 ps, in 161.9 against 203.3 CPU s. So the deck keeps the default solver and its 200 ps ceiling, and leaves bypass off. Above a 500 ps ceiling the steps between edges are set by the truncation error, since 1 ns took no less time. The deck now reads its supply from the source instead of solving an operating point first, which leaves every figure unchanged and saved about 3 % here, so a run still takes about 3.3 CPU minutes against the budget's 2. The deck of e7a9a5e took 250.8 s in the first of these runs and 206.6 s in the last, with more runs sharing the machine in the first, so differences of less than a fifth between them are machine load rather than the lever.

   The ``.ci/run`` of commit a10b9f8 on a clean clone with an empty HOME under ``taskset -c 0,1`` (two benches at a time, nothing else running on the machine) took 71.1 minutes and 141.8 CPU minutes. Its loop runs took 12.1 to 16.7 CPU minutes, against 16.0 to 24.3 in the two-core run of commit 58fd9e5 with trial runs sharing the machine and 16.0 and 16.2 at tt and ff_hot in the trial runs of Loop step control at CI's setting, with seven to twelve runs sharing the machine, so a loop run's CPU time depends mostly on the load of the machine's other cores. The levers that took it there are the short deck for the five mismatch seeds of the zero crossing (Mismatch row on the short deck), which removed five ``pump_transfer`` runs, and the quiet machine. Every other lever tried moved a figure past its allowance (Loop step control, and the pump transfer's table above). The table gives each bench's CPU minutes a run: the loop runs from that CI run, the block benches from single runs at tt on the tree of commit 319084e with other runs on the machine's other cores (``signoff sim`` with ``--samples 0 --at temp=27``, or ``--samples 2`` for the two zero-crossing decks).

   ============================================================  ==========  =================  ====================  ======
   Bench                                                         Runs in CI  CPU minutes a run  CPU minutes in CI     Source
   ============================================================  ==========  =================  ====================  ======
   loop_p300, loop_m300 at tt                                    2           13.31, 12.08       25.4                  CI run
   loop_p300, loop_m300 at ss_cold                               2           16.72, 16.55       33.3                  CI run
   loop_p300, loop_m300 at ff_hot                                2           12.62, 12.71       25.3                  CI run
   loop_p300, two mismatch seeds                                 2           13.47, 13.86       27.3                  CI run
   pump_transfer                                                 5           3.33               16.7                  tt run
   pump_zero_trims                                               5           0.69               3.4                   tt run
   pump_zero                                                     8           0.27               2.2                   tt run
   ring_div                                                      6           0.37               2.2                   tt run
   quant_decide                                                  3           0.58               1.7                   tt run
   line_add                                                      1           1.18               1.2                   tt run
   pfd_reset                                                     3           0.19               0.6                   tt run
   ota_loop, pump_match, bias_startup, pump_follower, bias_loop  15          0.01 to 0.11       1.0                   tt run
   Whole .ci/run, two cores                                      1                              141.8 (71.1 minutes)  CI run
   ============================================================  ==========  =================  ====================  ======

   A loop run still misses the architecture's 12 minutes at every corner, and ss_cold by 4.7 minutes, so it stays on the pending list (review_r10_cpu).

   The ``.ci/run`` of commit 6232dba, with the same loop cells as a10b9f8 and the new benches halfcell_sigma and map_window, took 81.5 minutes and 161.0 CPU minutes on two cores under the same conditions, with loop runs of 12.9 to 24.1 CPU minutes (24.1 at ss_cold and +300 ps) and the same loop readings. The loop's CPU time varies between runs of the same deck by up to about a half, so only CPU time measured side by side counts as a lever's effect.

   With the drawn line in every bench, the table gives each bench's CPU minutes a run: the loop runs from the two-core ``.ci/run`` of commit 3e202e2 (trapezoidal integration at reltol 1e-3, ``cpu_minutes`` of each run), the benches that simulate the drawn line from single runs on the tree of that commit with the 8-core ``.ci/run`` of commit f920187 on six of the other cores (``signoff sim`` at tt, ``--samples 0``, or ``--samples 2`` for halfcell_sigma, and at ss_cold for map_window; user CPU from ``/usr/bin/time``), the drawn line's checks from the check times that ``signoff run signoff/delay_line.toml`` printed in that 8-core run, and the benches without the line from the table above.

   ============================================================  ==========  =================  ==================  ========================
   Bench                                                         Runs in CI  CPU minutes a run  CPU minutes in CI   Source
   ============================================================  ==========  =================  ==================  ========================
   loop_p300, loop_m300 at tt                                    2           15.91, 14.54       30.5                two-core CI of 3e202e2
   loop_p300, loop_m300 at ss_cold                               2           20.14, 21.25       41.4                two-core CI of 3e202e2
   loop_p300, loop_m300 at ff_hot                                2           14.90, 16.14       31.0                two-core CI of 3e202e2
   loop_p300, two mismatch seeds                                 2           23.64, 23.01       46.7                two-core CI of 3e202e2
   halfcell_sigma (drawn half-cells), a seed                     2           1.20               2.4                 single run at tt
   line_add (drawn line)                                         1           1.91               1.9                 single run at tt
   ring_div (drawn line), a temperature                          6           0.69 at tt         about 4.1           single run at tt
   map_window (drawn line)                                       1           1.12               1.1                 single run at ss_cold
   delay_line: DRC, LVS, extraction, line_fs                     1           about 0.4          about 0.4           8-core CI of f920187
   pump_transfer                                                 5           3.33               16.7                earlier table, schematic
   pump_zero_trims, pump_zero                                    13          0.69, 0.27         5.6                 earlier table, schematic
   quant_decide, pfd_reset and the other block benches           21          0.01 to 0.58       3.3                 earlier table, schematic
   Whole .ci/run, two cores                                      1                              188.7 (95.2 min)    two-core CI of 3e202e2
   ============================================================  ==========  =================  ==================  ========================

   The loop runs took 149.5 CPU minutes in all, against 169.6 in the two-core run of commit f46cedb with the same decks and readings, so a loop run's CPU time moves by up to a fifth between two quiet runs of the same deck. Every loop run still misses the architecture's 12 minutes, halfcell_sigma misses its 1 minute a seed by 0.2 minutes and line_add the 1 minute of every other block bench by 0.9 minutes; they stay on the pending list (review_r10_cpu).

   ``halfcell_sigma`` on the extracted half-cells ran its transient to 22 ns, while its last measured edge, the second falling edge at the end of each chain, comes at about 16.5 ns at tt. Side by side (``signoff sim signoff/emetra.toml halfcell_sigma --corner tt --samples 2``, extracted half-cells, a trial copy of the tree at commit 9b06b25 for each deck, 21 loop trial runs sharing 8 cores, user CPU from ``/usr/bin/time`` for both seeds), the deck as it was took 193.5 CPU s, and stopping at 18 ns 160.8 s with every printed figure the same to five digits. Without a ceiling in the ``.tran`` line ngspice kept 5 ps, its default ceiling where the print step is below a fiftieth of the span, and took the same 160.2 s. A 20 ps ceiling took 78.4 s but moved the mean increment by 0.9 ps and full scale by 12 ps, and a 50 ps ceiling 46.5 s with the increment 5 to 7 ps off, so the deck now stops at 18 ns and keeps its 5 ps ceiling.

Mismatch row on the short deck
   The five mismatch seeds of the transfer's zero crossing cost about 17 CPU minutes on ``pump_transfer``. ``pump_zero_trims`` runs the same first eleven cycles at trims 1, 4 and 7, and on the same five seeds it read each seed's worst crossing within 0.64 ps of ``pump_transfer`` (``signoff sim`` of both benches in one run at tt, ``--samples 5 --at temp=27``, schematic, a trial copy of the bench rows with both figures on the tree of commit 319084e). The worst crossings were 0.999, 0.316, 1.396, 5.521 and 9.911 ps on ``pump_transfer`` and 0.998, 0.315, 1.398, 5.521 and 9.272 ps on ``pump_zero_trims``. Every other trim agreed within 0.008 ps. The only larger gap is trim 1 of seed 5, at -9.911 against -9.272 ps, where the crossing lies beyond the short deck's -10 ps lead, so the short deck extrapolates a line through its five leads and ``pump_transfer`` interpolates between its -10 and -15 ps leads. Both benches drew the same devices for each seed, since their first transient solutions agree to 0.01 mV at every node while bias_p differs by 3 to 7 mV from one seed to the next. The row now reads ``pump_zero_trims.zero_offset_worst_ps``, and the ten runs of the five seeds took 1260 CPU s in all. A ``pump_zero_trims`` run takes 41 CPU s at tt against about 200 s for ``pump_transfer`` (``signoff sim signoff/emetra.toml pump_zero_trims --corner tt --samples 2 --at temp=27``, schematic, the same tree with this row). Seed 5 is outside the 8 ps limit on both benches.

Mapping window
--------------

Mapping window at ss_cold
   The ``map_window`` deck runs the variable line with its core loads, the quantizer strobed through ``emetra_strobe`` and the mapping of ``rtl/emetra_map.sv`` in d_cosim at 55 % duty, stepping the code 6, 7, 6 with vin 1 mV from tap0, the tap that decides between 6 and 7. The slots are the ss_cold mapping of the loop's calibration in the ``.ci/run`` of commit a10b9f8, where code 6 leaves cells 4 and 7 bypassed. ``taskset -c 4,5 signoff sim signoff/emetra.toml map_window --corner ss_cold --out runs/mw1 -j 1`` on commit 5f4b641 (schematic) gave no extra edge at A_d, a step deviation of 0.034 ps, a window margin of 0.259 ns, D(none) of 2.632 ns and an increment of 312.67 ps from code 6 to 7. The margin misses the 0.3 ns of r15_window_margin by 41 ps.

   The table gives the events of cycle 7, at code 7 and deciding 6, and of cycle 3, at code 6 and deciding 7, in the same run. Times are in ns from the rising edge of clk_a at mid-supply after the clock buffer.

   ===================================  ===============  ===============
   Event                                Cycle 7, 7 to 6  Cycle 3, 6 to 7
   ===================================  ===============  ===============
   A_d falls                            15.832           15.520
   Strobe rises                         16.013           15.701
   q0 crosses mid-supply                16.891           16.713
   Last enable at the line crosses      20.028           19.862
   Next edge reaches half-cell 0        20.287           20.287
   Margin                               0.259            0.424
   ===================================  ===============  ===============

   A_d falls within 10 ps of the architecture's 11 ns + D(none) + 2.19 ns, and the comparator takes 0.88 to 1.01 ns at 1 mV. The 3 ns mapping delay, the bridge's 50 ps edge and the kit buffer bring the enables 3.14 to 3.15 ns after q0. The next edge reaches half-cell 0 0.287 ns after clk_a whatever the code, so the margin falls one for one with the line's falling delay at code 7, and the row needs D(none) at ss_cold near 2.59 ns with the present increments. The same command at ``--corner tt`` gave no extra edge, 0.083 ps, 2.30 ns of margin and D(none) of 1.643 ns, with the ss_cold mapping delay of 3 ns in place of the 1.5 ns of tt.

Time reversal in the mapping's co-simulation
   With the 3 ns on the enables inside Icarus, a run at ss_cold printed ``Error: time reversal (2.25073e-07->2.250574155e-07) in Icarus Shim VPI!`` four times, at the enables' output 3 ns after the decision to 6, and signoff voided the run. ngspice had stepped to the output Icarus scheduled and then cut the step back. The module in ``tb/emetra_map_window_cosim.sv`` now has no delay and the d_cosim instance delays its outputs by 3 ns, so Icarus holds no future event. None of the fourteen runs since printed the message. The loop bench ignores the same message in its own script, which a deck can't do. A one-hot check (only cell 0 in slot 0) raised the last node of the output list, so en13 is listed first.

Delay scatter at default tolerances
   At ngspice's default reltol with KLU and a 100 ps ceiling, cycles at the same code read 26 ps apart at ss_cold (4.8281 to 4.8545 ns at code 7), the step deviation read 7.5 to 7.7 ps and the margin 0.19 to 0.21 ns. Gear at the default reltol still scattered by 6 ps, and reltol 2e-4 read a deviation of 0.79 ps in 71 CPU s. These were earlier forms of the deck on the tree of commit e37d922 (``signoff sim`` at ss_cold, schematic, not kept). At reltol 1e-4 a code's cycles agree within 2 ps, and the looser abstol 1e-9 and vntol 1e-4 moved no delay by more than 0.5 ps. The deck runs at these settings.

Divider load on A_d
   At reltol 1e-4 and in the 2 ps run below, the delay alternates by 0.8 to 1.1 ps from one cycle to the next at a fixed code, because the divider on A_d loads it differently in its two states. The deck compares the first cycle after a step with the settled cycle two later (6 to 7) or with the settled code-6 cycle of the same parity before the step (7 to 6), so the alternation stays out of the figure.

Measured times rounded to 0.1 ps
   A ``meas ... when`` time of about 100 ns came back with about seven digits, so delays taken as the difference of two such times moved in 0.1 ps steps and one early step deviation read exactly 0.1 ps. Each delay is now one trig and targ measure.

Step ceiling of the mapping window
   A trial copy of the deck of commit 5f4b641 with ``tran 2p 195n 0 2p`` (``signoff sim`` at ss_cold, schematic, 361 s in the transient) read a step deviation of 0.013 ps, a margin of 0.2591 ns, D(none) of 2.6316 ns and an increment of 312.46 ps against 0.034 ps, 0.2594 ns, 2.6323 ns and 312.67 ps at the deck's 100 ps ceiling. Every cycle's delay agreed within 1.1 ps. Ceilings of 50 and 250 ps read 0.203 and 0.354 ps and took 68.6 and 64.0 s in the transient, side by side on two cores, so the ceiling stays at 100 ps.

CPU time of the mapping window
   The ss_cold run above took 62.9 CPU s (60.4 s in the transient) with a load average of about 6 on the machine's 8 cores, and the tt run 67.0 s. The deck is at the one-minute budget of a block bench, not clearly within it. It runs nine cycles and one decision before them. The clock starts high so that the comparators track in the operating point, and that first decision, at code 0, gives cycle 0 with no cell enabled.
