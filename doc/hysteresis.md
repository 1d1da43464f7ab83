# Hysteresis that follows the temperature

The comparator's threshold is V_H = n I_H R1/2, with I_H steered into one source of the degenerated
input pair. I_H has two parts. m6 copies 0.75 of the comparator's bias current, so its share of
V_H follows the resistor corner. The other part comes from a PTAT loop, in which mna and mnb run
at a density ratio of 8 in weak inversion and their gate-source difference, about 60 mV at 27 C,
stands across rptat. mnc copies the loop's current into the diode mpc, and m28 copies that 2.25:1
through a 375 kHz filter (r3 and m29). That part of V_H carries the ratio R1/rptat, since both
resistors have the same width, and the absolute temperature, but neither the resistor corner nor
the supply. mstart injects 0.15 uA from the bias, which keeps the loop out of its zero-current
state and brings it up within 0.5 us of the supply ramp, and 2 us after the ramp m28's gate is
within 3 mV of its final value (transient of the comparator alone at tt and ss_cold).

After trim the period is fixed near 500 ns, so the slope is S = 4 V_H/(T - 4 t_d) and the jitter
E = sqrt(2) sigma_v/S scales with sigma_v/V_H. The noise sigma_v at sp - sn stays within 4.6 to
5.5 mV at every corner below. The ring runs from a fixed bias current, so its period follows the
process and the temperature but hardly the supply, and it is shorter at 85 C with slow transistors
than at the typical corner. V_H therefore has to rise with temperature and must not follow the
supply. The PTAT part alone would rise by about half from -40 to 85 C, more than the ring speeds
up, and the fixed part flattens that slope.

The figures below come from `signoff sim benches/blocks.toml slow_vh` and `signoff sim
benches/blocks.toml jitter` at each corner, with the drawn cells extracted, on the commit that
brought this design in. The jitter bench searches on the muted loop and keeps a bit wherever
trng_cal can count 32 reference cycles in a two-period window, so it ends at the highest code that
the calibration can reach.

| corner | process, vdd, temperature, resistors | V_H (mV) | final code | fast period (ns) | jitter (fast periods) |
|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C, typical | 66.2 | 13 | 9.29 | 1.33 |
| ss_cold | ss, 1.62 V, -40 C, high | 60.3 | 17 | 10.17 | 1.24 |
| ff_hot | ff, 1.98 V, 85 C, low | 72.0 | 11 | 8.49 | 1.45 |
| ss_cold_high_vdd | ss, 1.98 V, -40 C, high | 65.2 | 17 | 9.96 | 1.22 |
| ss_typ_high_vdd | ss, 1.98 V, 27 C, high | 72.1 | 20 | 9.40 | 1.15 |
| ss_hot_high_vdd | ss, 1.98 V, 85 C, high | 80.2 | 23 | 8.96 | 1.11 |
| ff_hot_low_vdd | ff, 1.62 V, 85 C, low | 66.8 | 10 | 8.59 | 1.47 |
| ff_hot_rc_high | ff, 1.98 V, 85 C, high | 81.7 | 22 | 8.48 | 1.32 |
| ss_cold_rc_low | ss, 1.62 V, -40 C, low | 52.3 | 5 | 10.18 | 1.53 (1) |

(1) The jitter bench stops at its supply-pushing step at ss_cold_rc_low (doc/crossings.md). The
figures of this row come from a scratch copy of benches/jitter.py with that step left out, run on
the same netlists.

The PTAT pair's mismatch and the current copy add to V_H's spread. Eight fixed-seed mismatch
samples of the slow_vh bench at tt (`--samples 8`) give V_H from 60.5 to 74.4 mV, a standard
deviation of 4.3 mV. One of them was read with a +-250 mV ramp on a scratch copy of its deck,
because the bench's +-130 mV ramp started it on the wrong side of its threshold.

## Supply

The slow period hardly follows the supply. Noiseless loop runs at the final code with the supply
50 mV below and above the corner's (benches/jitter_loop.sp on scratch copies of the jitter bench's
decks above) move it by +0.007 and +0.011 % per mV at tt and ff_hot, and at ss_cold by less than
the 0.2 % scatter of the three runs. A supply drift of 20 mV after ready then moves the count of a
two-period window by at most 0.07 reference cycles. The slow_vh bench gives the upper threshold
10 to 17 mV/V of supply and the lower one -10 to -16 mV/V over the corners above.

At 2 MHz the jitter bench's supply tone moves the period by 0.0028, 0.0101 and 0.0048 % per mV at
tt, ss_cold and ff_hot. The filter keeps the supply ripple out of m28's gate, and m28 is small
because its drain junction on vdd couples the ring's supply ripple into I_H: at 100 MHz a
small-signal run of the comparator alone at tt gives 1.25 uA of m28 current per volt of supply,
against 5.3 uA/V for a 21 um copy on the loop's own diode (doc/failures_calibration.md).
