Design review
=============

The plan was reviewed twice before design work. The first review worked concrete cases through
ordinary operation, limits and mode changes, and the budgets. The second review read the plan and
the specification again and found the cases C1 to C4. The review of the first cut gave R1 to R7 and
that of the revised plan P1 to P5. Q1 was found while the revised triangle, comparator and
precharge were read, and M1 and M2 with the jitter model. The review of the drawn core gave D1 to D5
and the review of the plan revised after it E1 to E5. Each finding is listed with its failing case,
its severity, the fix taken and the test or run that covers it. A test marked *to come* does not exist yet and its row stands in
``signoff/pending``. Met and unmet refer to the schematic at the corners tt, ss_cold and ff_hot, as
run by ``signoff sim`` on the benches named, unless a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Jitter in fast periods is worst at the slowest ring. At ss_cold with the ring at 77 MHz and
       V_H 25 % high the first plan gave 0.89 fast periods.
     - fatal
     - V_H is a bias current times a res_high_po resistor of the same kind as R_n and Rf, so the
       ratio of noise to hysteresis tracks the resistor corner. The ring is held to +-15 %.
     - jitter bench, row jitter_periods at every corner (present, met)
   * - O2
     - The summing node of the noise amplifier sees 76 kohm on about 200 fF, a pole at 10.5 MHz
       against a 14 MHz crossover.
     - serious
     - C_f across each Rf, Rin small with R_n counted in the input resistance, loop bench loaded
       with noise_mirror and the summing network.
     - loop bench, row pm_diff_deg (present, met), and the planted fault missing_feedback_cap
   * - O3
     - Supply reaches ap - an through the short-L mirror output (g_ds times R_n) and mirror mismatch.
     - serious
     - Long-L PMOS cascode on each mirror output, cascoded bias feeds from trng_bias.
     - psrr bench over 20 mismatch samples, row psrr_db (present, met on the schematic)
   * - O4
     - A 15 % mirror mismatch times gain 10 puts 0.4 V on the amplifier outputs and pushes the
       triangle out of its range.
     - fatal
     - DC blocking by cap_mim coupling, corner below 100 kHz, so the DC gain from np - nn is below 1.
     - psrr bench prints the output offset; whole bench mismatch rows (present, met)
   * - O5
     - Devices are silent in a transient, so the raw bit follows the beat of the two clocks and
       bit_edges is 0.
     - serious
     - The whole bench injects seeded noise currents at np and nn, sized from a .noise run of the
       same deck at the same corner.
     - whole bench, rows function_tt and function (present, met)
   * - L3
     - The comparator delay adds 4 t_d to the period, and with the first trim range no code
       reached the target at ss_cold.
     - serious
     - Ip = I_u (16 + code) with the typical code near 10, t_d budgeted at 10 ns.
     - slowloop bench code sweep; whole bench rows fslow_mhz and settle_periods (present, met)
   * - L4
     - A stopped slow clock leaves ready high on a frozen bit, because ready is only judged when a
       window closes.
     - serious
     - ready falls as soon as a running count passes 35, and the counter saturates.
     - stopped-clock cases of the logic bench, row logic_failures (present, met)
   * - L5
     - Releasing reset while slow is high makes a false first edge, which clears the MSB wrongly.
     - serious
     - The edge detector loads the synchronised level at reset release.
     - release-level cases of the logic bench, row logic_failures (present, met)
   * - B4
     - Count noise of a two-period window is sqrt(7) E, about 1.3 reference cycles at E = 15 ns, so
       ready drops in a few percent of windows.
     - serious
     - The triangle turns where the comparator trips, so the window carries
       (n0 + 2 n1 + 2 n2 + 2 n3 + n4)/S and its sigma is sqrt(7) E. The noise is muted during the
       search and the first verification (P1), E is held between 1.05 and 1.35 fast periods, and
       the model runs the counting on jittered edges and reports the ready-drop rate.
     - model bench, window_drop_pct printed (present: 1.0, 2.4 and 0.8 % at tt, ss_cold and
       ff_hot); whole bench with injected noise (present); see M2
   * - B5
     - The triangle's common mode settles through 2 R_sum C = 5 us at power-up, so the whole run
       is about 18 us.
     - serious
     - tp and tn are precharged to ap and an during reset.
     - whole bench, row settle_periods (present, met)
   * - C1
     - After power-up the amplifier inputs sit near np's 0.25 V and charge through Rf for about
       17 us, so ready can rise before noise reaches the comparator.
     - serious
     - During reset both coupling nodes are charged from a buffer of the common-mode reference
       (P4), and the mirror switches in a fast-settling mode that reaches the same np level five
       times faster. Reset must stay high about 4 us after the supply ramp. The startup bench also
       requires settled input common mode and signal gain.
     - startup bench, row startup_us (present, unmet and pending)
   * - C2
     - With E = 15 ns about one reset in ten fails the verification window at period 13 and
       settles after the 14-period limit.
     - serious
     - The count of a noisy two-period window carries sqrt(7) E, so with E = 15 ns about one
       reset in ten misses the first verification. trng_cal mutes the noise from reset until ready
       (P1), so the search and the first verification are deterministic. The share of later
       windows that drop ready is counted by the model over many seeds.
     - model bench, own row ready_14_pct at every corner over 10,000 resets (present, met at
       100 %)
   * - C3
     - Capacitance from the mirror's reference node to vss draws a supply current that the
       mirror multiplies by 20, limiting rejection to 25 to 34 dB with mismatch.
     - serious
     - Both mirrors run from one two-section RC-filtered supply, the mirror is a low-voltage
       cascode so that its ratio no longer depends on the drain voltage, and the psrr bench includes
       trng_bias and its wire loads.
     - psrr bench, row psrr_db (present, met on the schematic)
   * - C4
     - The radio is not told which bits a ready drop invalidates, and a key spans several drops.
     - moderate
     - The datasheet (Ready drops) gives the bits that a drop invalidates, when collection
       resumes and when to reset. The logic bench checks the logic's side of it.
     - contract cases of the logic bench, row logic_failures (present, met); datasheet
   * - R1
     - The trim search ended at codes 9, 19 and 2 at tt, ss_cold and ff_hot, so mismatch or a
       crossing at the fast end leaves no code.
     - serious
     - Ip = I_u (14 + code) with I_u = ib/10, so the 31 codes span more than three to one, and a
       hysteresis that no longer follows the resistor alone. Extracted, the jitter bench's search
       ends at codes 13, 17 and 11 at tt, ss_cold and ff_hot and at 5 to 23 at the six crossings.
       The whole bench prints trim_code.
     - jitter bench (trim_code), whole bench (trim_code), crossings record
   * - R2
     - Supply rejection had 0.6 dB of margin at ss_cold on the schematic before extraction.
     - serious
     - The summing network and the triangle now load the amplifier. The worst of 20 samples is
       45.5 / 42.2 / 44.1 dB on the schematic at tt / ss_cold / ff_hot. Extracted it fell to
       39.1 / 35.0 / 39.8 dB; the mirror's supply filter went from 6 k to 9 k sections, which gave
       41.1 / 36.5 / 41.1 dB. The row, judged at tt, is met; ss_cold has no margin and is open.
     - psrr bench at tt in CI (met); ``make psrr_corners`` for the other corners;
       review_r2_psrr_ss_cold in pending
   * - R3
     - E spread 15.4, 13.2 and 19.5 ns over the corners because V_H followed the resistor alone.
     - serious
     - V_H = n i_h R/2 with i_h the sum of a fixed part and a PTAT part, so V_H rises with
       temperature, as the ring speeds up, and not with the supply (doc/hysteresis.md). The 1.5
       fast-period stretch is traded for the count window. E is 1.33 / 1.24 / 1.45 fast periods
       extracted at tt / ss_cold / ff_hot and 1.11 to 1.53 at the six crossings (jitter bench,
       doc/hysteresis.md).
     - jitter bench at every corner (row jitter_periods)
   * - R4
     - loop, psrr and startup loaded the amplifier with kit resistors and capacitors in place of the
       triangle.
     - serious
     - The three benches instantiate the triangle and the comparator on sp and sn, with the pump's
       bias left open so that tp and tn rest at the common mode.
     - loop, psrr and startup benches
   * - R5
     - The minimum reset time after the supply ramp had 5 % margin.
     - moderate
     - The startup bench was run at the corners and crossings with the whole bench's 4 us hold.
       Every case settles within 1.8 us of the release except ss_cold_rc_low (5.2 us).
       startup_us stays pending.
     - crossings record (doc/crossings.md)
   * - R6
     - CI would not finish on a 2-core machine.
     - moderate
     - .ci/run prints the run time of every bench and the CPU time of the whole script. Extracted,
       a whole run took 54 minutes of CPU at the default tolerances. The whole bench now uses klu,
       a relative tolerance of 3e-3, a charge tolerance of 0.1 pC, a 1 ns step ceiling and 10 ns
       noise steps, which took a 3 us stretch from 385 to 141 s. In the clean-clone run of
       25025a7 .ci/run still took 232 minutes of CPU. The ring's edges cause nine tenths of the
       Newton iterations and cannot be left out; the bench's own clock pulse was the largest
       part it chose. The reference is now a sine, and an edge counter of the bench stops the
       run one edge after the last edge that the figures read: a whole run took 14 minutes of
       CPU alone at tt and at ff_hot, and in the clean-clone run of 8ecef5f .ci/run took 35
       minutes and 194 minutes of CPU on 8 cores (about 100 minutes on 2 if the runs divide
       evenly, an estimate that was not run). In that run two whole
       runs went on to 23 us because a dropped ready cleared the count; the count now starts
       at the first ready and is not cleared again.
     - .ci/run output; doc/failures_extraction.md (Run time)
   * - R7
     - Comments stood below their devices in trng_bias, and instance prefixes differed.
     - minor
     - Comments above their devices; m, r and c prefixes for kit devices and x for subcircuits in
       every file of ip/.
     - reading of ip/
   * - P1
     - Count noise of sqrt(7) E makes about one reset in ten miss the first verification.
     - fatal
     - trng_cal holds mute high from reset until the first good verification. The mute first
       shorted ap to an in the triangle (see D1). It now opens the path from each mirror output to
       its coupling capacitors inside the noise amplifier. A first switch 100 k into the summing
       resistors changed the share of the ramp at sp - sn and left the slow clock 11 % fast after
       the mute (doc/failures_calibration.md).
     - whole bench (mute_periods, settle_periods); model bench (ready_14_pct, window_drop_pct)
   * - P2
     - Long res_high_po resistors are RC lines that the kit models as lumped.
     - serious
     - Rf, the sense resistors, R_sum, rshift, rcg and R_n are written and drawn as series segments.
       Extraction then added capacitance along Rf, and the feedback capacitors were raised from
       15 to 20 fF to restore the phase margin.
     - loop bench at every corner (rows pm_diff_deg and pm_cmfb_deg, extracted)
   * - P3
     - The planted loop fault patched a cell that is now drawn.
     - serious
     - The circuit fault mute_switch_swapped patched the triangle's mute switch and was caught by
       the jitter bench. With the mute in the drawn network it patches the shunt switches in both
       the schematic and the Magic script, and the amp_gain bench catches it. ring_pullup_length patches the ring and is caught by the model bench's entropy row. The
       layout fault dropped_coupling_unit patches the network's Magic script and is caught by LVS.
       The logic fault search_compare_off_by_one patches trng_cal and is caught by the logic bench.
     - faults check of signoff/trng.toml and signoff/noise_amp.toml
   * - P4
     - The reset precharge made the amplifier a unity-gain buffer, 35 degrees of phase margin.
     - serious
     - The coupling nodes are charged from a buffer of the sensed common mode, on in reset only.
     - own rows pm_diff_reset_deg and pm_cmfb_reset_deg at every corner
   * - P5
     - The CI budget was not built from measured CPU time.
     - moderate
     - Every bench's run time is printed by .ci/run.
     - .ci/run output
   * - Q1
     - Outside reset the precharge buffer's tail is off, so its output pre floats, and the PMOS
       wells of the precharge switches in the network sit on pre. In the psrr bench pre rests near
       0.89 V and carries about a third of the supply ripple at 2 MHz.
     - minor
     - pre is held at vss outside reset by a switch in the network, and the PMOS precharge
       switches sit in wells on xp and xn.
     - psrr bench (rows psrr_db, psrr_ss_cold_db and psrr_ff_hot_db)
   * - M1
     - With the amplified noise lost (the sn summing resistor tied to ap on a patched copy at tt)
       the jitter falls to 0.15 fast periods, but the model's entropy with the 20 mV tone stays at
       0.9975 bits and meets its row. The comparator offset moves with the supply (-21 mV/V at
       dc), so the tone modulates every half period by about 1.4 ns, and the estimate from bias
       and lag-1 correlation takes this slow, deterministic movement for randomness.
     - moderate
     - Open. The model also prints the entropy of the white noise alone (0.970 bits in that case),
       and the jitter row catches a lost noise path (mute_switch_swapped). The offset's response to
       a tone near 2 MHz is not settled (doc/failures_model.md).
     - model_tone_offset in pending
   * - M2
     - The whole bench drops ready in 6 of 56 windows after ready, while the model gives 0.8 to
       2.4 % of windows, where six or more in 56 have a chance of about 0.2 %.
     - moderate
     - The cause was the mute (D1). The model now searches on the muted loop and counts the windows
       after ready on the unmuted loop with the measured release step, the whole bench prints its
       ready drops, and benches/drop_share.py compares the two. On the redrawn core the seven
       whole runs dropped ready in none of their 56 windows after ready, where the model expects
       0.72 drops (p = 0.65, whole and model runs of `bash .ci/run` on ebe223d).
     - benches/drop_share.py on the whole and model runs
   * - D1
     - The mute shorted ap to an in the triangle, which opened the amplifier's loop. At release
       ap - an stepped by up to 320 mV in a mismatch draw at tt and settled over about 3 us, and the
       muted period was 1.5 % longer than the unmuted one, so the first window after ready fell 2 to
       7 counts low.
     - serious
     - The mute moved into the noise amplifier, which gained an output stage inside its loop, and
       is a shunt across nine tenths of each feedback resistor. The amplifier keeps its loop and its
       DC in both states, the summing network sees the output stage through 4 kohm in both, and the
       coupling capacitors stay on np and nn, which the mirror resets to its own node's level through
       a buffer. The muted period lies 0.019 to 0.11 % from the unmuted one and the release step is
       at most 0.47 of the output noise rms (schematic, doc/failures_amplifier.md).
     - jitter bench rows mute_period_pct and count_noise_mute_cycles, release bench row
       release_step (20 samples at tt), loop rows with mute high in and out of reset; the model
       searches on the muted loop and counts the windows after ready on the unmuted one
   * - D2
     - With the noise cut to 0.15 fast periods and the 20 mV tone kept, the entropy from bias and
       lag-1 correlation still read 0.9988 to 0.9999 bits.
     - serious
     - Open. The stochastic-model bound, the autocorrelation at lags 1 to 64 and a fault that makes
       the noise common mode come with the entropy claim.
     - model_tone_offset in pending
   * - D3
     - The start-up row was called out of reach because the input common mode settled through
       R_n C_c. The slow term is the common-mode loop through C_c (R_n + Rin + Rf), about 24 us,
       started by a precharge to a reference rather than to the output common mode.
     - serious
     - The coupling nodes are precharged from a buffer of the sensed common mode cms with up to
       50 uA a side in reset only. trng_bias has a start-up path and its bias is up 0.48 to 0.66 us
       after the supply ramp. In reset the mirror's ports follow its own node through a buffer,
       and its bypass capacitors are slewed by a buffer of 17 to 30 uA a side. The startup bench
       judges settled against the operating point with reset low and holds reset 1.7 us after the
       ramp. The whole bench and the datasheet hold it 2.2 us.
     - startup bench, row startup_us, met on the schematic at every corner and in pending for
       ss_cold extracted
   * - D4
     - Supply rejection was 36.5 dB at ss_cold, worst of 20 samples extracted. The amplifier's
       output common mode followed the supply at -16.8 dB and mismatch converted it.
     - serious
     - More common-mode loop gain in the two-stage amplifier, filtered and bypassed bias nodes,
       cascoded bias copies and input pair, pre held at vss outside reset, the switch drivers on a
       two-section filtered rail, the mirror's supply filter held in reset by a matched ladder, and
       a cascoded common-mode reference. Extracted, the worst of 20 samples is 48.3 dB at tt and
       47.3 dB at ff_hot, and one sample at ss_cold gives 31.9 dB. The split by path is in
       doc/failures_supply.md.
     - psrr bench, rows psrr_db (tt), psrr_ss_cold_db (in pending) and psrr_ff_hot_db, 20 samples
       each
   * - D5
     - The calibration logic cannot report a slow clock that never starts or stops, or a
       verification that keeps failing.
     - serious
     - Open. A fault output, a bounded retry and the health tests come with the logic's next
       change.
     - logic bench, to come
   * - E1
     - Health tests with a false-alarm probability of 2^-20 per sample raise an alarm about every
       second at 2 Mb/s.
     - fatal
     - Open. The cutoffs use 2^-40 per sample when the health tests are built.
     - logic bench, to come
   * - E2
     - A switch across each Rf changes the closed-loop output impedance about ten times and the
       period by about 1.4 %.
     - serious
     - The shunt changes the feedback, but the output stage inside the loop holds its closed-loop
       output impedance small against the 4 kohm series resistors to ap and an in both states.
     - jitter bench, row mute_period_pct
   * - E3
     - Near unity feedback the amplifier had about 35 degrees of margin, and mute is high during
       reset too, so the reset rows measured a state that never occurs.
     - serious
     - The shunt raises the feedback factor from about 0.09 to 0.5, so the core switches 0.29 pF
       of Miller capacitance with a nulling resistor across each output stage while mute is high
       outside reset. The loop bench runs with mute high, in and out of reset.
     - loop rows pm_diff_mute_deg, pm_cmfb_mute_deg, pm_diff_mute_reset_deg and
       pm_cmfb_mute_reset_deg at every corner
   * - E4
     - In reset a follower of 0.7 to 4 uA slewed about 5 pC a side of the mirror's bypass
       capacitors, 1.25 to 7 us against a bias budget of 1 us.
     - serious
     - The mirror's precharge buffer has a tail of 17 to 30 uA a side from vdd in reset only.
     - startup bench, row startup_us
   * - E5
     - A mute row of 20 dB can never pass, because the summing resistors' own noise leaves about
       0.6 mV at sp - sn in any mute.
     - serious
     - The row states what the search needs: sqrt(7) E_mute at most 0.2 reference cycles.
     - jitter bench, row count_noise_mute_cycles at every corner
   * - J1
     - Slow transistors at 1.98 V gave 0.95 fast periods, because V_H followed the supply and the
       ring does not.
     - moderate
     - V_H has a PTAT part in place of the supply-following one.
     - jitter bench at ss_typ_high_vdd and ss_hot_high_vdd
   * - J2
     - The results named the 2 MHz supply-tone response supply pushing, and the datasheet did not
       say what a supply change after ready does.
     - minor
     - Rows renamed, dc pushing row added, one sentence under Ready drops.
     - documents only
   * - L1
     - Fast transistors at -40 C left the common-mode loop 55.1 degrees.
     - minor
     - The feedback pair's degeneration rose from 0.9 to 1.8 kohm; the loop bench takes trng_bias.
     - loop rows pm_diff_cold_deg, pm_cmfb_cold_deg
