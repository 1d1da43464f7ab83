Design review
=============

The plan was reviewed twice before design work. The first review worked concrete cases through
ordinary operation, limits and mode changes, and the budgets. The second review read the plan and the
specification again and found the cases C1 to C4. Each finding is listed with its failing case, its
severity, the fix taken and the test or run that covers it. A test marked *to come* does not exist yet
and its row stands in ``signoff/pending``. Met and unmet refer to the schematic at the corners tt,
ss_cold and ff_hot, as run by ``signoff sim`` on the benches named.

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
     - stopped-clock case of the logic bench (to come)
   * - L5
     - Releasing reset while slow is high makes a false first edge, which clears the MSB wrongly.
     - serious
     - The edge detector loads the synchronised level at reset release.
     - logic bench cases with slow high and low at release (to come)
   * - B4
     - Count noise of a two-period window is sqrt(7) E, about 1.3 reference cycles at E = 15 ns, so
       ready drops in a few percent of windows.
     - serious
     - E has a ceiling of 17 ns, and the model runs the counting on jittered edges and reports the
       ready-drop rate.
     - model bench (to come); whole bench with injected noise (present)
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
     - During reset each coupling node is tied to the opposite amplifier output, so the amplifier
       charges the coupling capacitors to its own common mode, and the mirror switches in a
       fast-settling mode that reaches the same np level five times faster. Reset must stay high
       3.8 us after the supply ramp. The startup bench also requires settled input common mode and
       signal gain.
     - startup bench, row startup_us (present, unmet and pending)
   * - C2
     - With E = 15 ns about one reset in ten fails the verification window at period 13 and
       settles after the 14-period limit.
     - serious
     - Open. Muting the noise during the search is no fix (B4), so calibration must be run over
       many noise seeds, which belongs to the model.
     - model bench (to come)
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
     - To be defined in the datasheet and tested in the logic bench.
     - datasheet and logic bench (to come)
