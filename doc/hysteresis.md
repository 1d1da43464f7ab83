# Hysteresis that follows the temperature

The comparator's threshold is V_H = n I_H R1/2, with I_H steered into one source of the degenerated
input pair. I_H has two parts. m6 copies 0.75 of the comparator's bias current, so its share of
V_H follows the resistor corner. m28 copies 2.6 times the current of a PTAT loop, in which mna and
mnb run at a density ratio of 8 in weak inversion and their gate-source difference, about 60 mV at
27 C, stands across rptat. That part of V_H carries the ratio R1/rptat, since both resistors have
the same width, and the absolute temperature, but neither the resistor corner nor the supply.
mstart injects 0.15 uA from the bias, which keeps the loop out of its zero-current state and
brings it up within 0.5 us of the supply ramp.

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
| tt | tt, 1.8 V, 27 C, typical | 67.3 | 14 | 9.29 | 1.28 |
| ss_cold | ss, 1.62 V, -40 C, high | 62.9 | 18 | 10.17 | 1.21 |
| ff_hot | ff, 1.98 V, 85 C, low | 72.3 | 11 | 8.49 | 1.45 |
| ss_cold_high_vdd | ss, 1.98 V, -40 C, high | 64.7 | 16 | 9.96 | 1.26 |
| ss_typ_high_vdd | ss, 1.98 V, 27 C, high | 71.1 | 19 | 9.40 | 1.18 |
| ss_hot_high_vdd | ss, 1.98 V, 85 C, high | 79.3 | 22 | 8.96 | 1.13 |
| ff_hot_low_vdd | ff, 1.62 V, 85 C, low | 70.5 | 12 | 8.59 | 1.36 |
| ff_hot_rc_high | ff, 1.98 V, 85 C, high | 78.6 | 21 | 8.48 | 1.36 |
| ss_cold_rc_low | ss, 1.62 V, -40 C, low | 56.8 | 7 | 10.18 | 1.38 (1) |

(1) The jitter bench stops at its supply-pushing step at ss_cold_rc_low (doc/crossings.md). The
figures of this row come from a scratch copy of benches/jitter.py with that step left out, run on
the same netlists.

The PTAT pair's mismatch adds to V_H's spread. Eight fixed-seed mismatch samples of the slow_vh
bench at tt (`--samples 8`) give V_H from 64.6 to 70.5 mV, a standard deviation of 2.0 mV.

## Supply

The slow period hardly follows the supply. Noiseless loop runs at the final code with the supply
50 mV below and above the corner's (benches/jitter_loop.sp on scratch copies of the jitter bench's
decks above) move it by -0.008, -0.016 and -0.002 % per mV at tt, ss_cold and ff_hot. A supply
drift of 20 mV after ready then moves the count of a two-period window by at most 0.1 reference
cycles. The slow_vh bench gives the upper threshold 3 to 10 mV/V of supply and the lower one -1 to
-6 mV/V over the corners above.

At 2 MHz the jitter bench's supply tone moves the period by 0.0065, 0.0120 and 0.0012 % per mV at
tt, ss_cold and ff_hot. The decision stage switches on a copy of the load current
(doc/failures_supply.md), and the PTAT loop's current does not follow the supply, so the copy m28
needs no filter.
