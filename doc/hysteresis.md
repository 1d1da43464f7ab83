# Hysteresis that follows the supply

The comparator's threshold is V_H = n I_H R/2, with I_H steered into one source of the degenerated
input pair. I_H has two parts. m6 copies the comparator's bias current, and m28 copies
(vdd - vsg)/r_v from the diode m27 and r2 (200 kohm), so that part rises with the supply, falls with
the resistor corner and rises with a fast, hot process. m28's gate reaches the diode through r3
(500 kohm) and is held to vdd by m29 (1.7 pF), a corner near 190 kHz. Below that corner V_H follows
the supply, and above it the copy holds its dc current.

After trim the period is fixed near 500 ns, so the slope is S = 4 V_H/(T - 4 t_d) and the jitter
E = sqrt(2) sigma_v/S scales with sigma_v/V_H. The ring is slowest at ss_cold (1.62 V) and fastest
at ff_hot (1.98 V). A V_H that falls with the supply raises E where the ring is slow and lowers it
where the ring is fast, so E over the fast period stays near the floor of 1.0 at every corner.

## What it buys

The comparison below holds the design against a variant with a fixed I_H: m28 removed and m6
widened from 11.25 to 34.6 um, which gives the same swing at tt (141.2 mV against 142.6 mV) and the
same final code. Both ran the jitter bench of 8b5a5c1 on the schematic at each corner, the variant
with benches/jitter.py on a scratch copy of the corner's netlist.

| corner | final code, design | final code, fixed I_H | jitter (fast periods), design | jitter (fast periods), fixed I_H |
|---|---|---|---|---|
| tt | 14 | 14 | 1.263 | 1.263 |
| ss_cold | 16 | 23 | 1.282 | 1.044 |
| ff_hot | 13 | 7 | 1.289 | 1.648 |

With a fixed I_H the jitter spreads from 1.04 to 1.65 fast periods. ss_cold keeps only 4 % over the
floor, and ff_hot carries more jitter than the count window takes (above 1.35 fast periods, more
windows drop ready). The supply-following part holds the three corners within 1.26 to 1.29 and
keeps the final codes near the middle of the trim range.

## What it costs

Below the filter corner the period follows the supply. Two noiseless loop runs at the final code,
10 mV below and above the corner's supply (benches/jitter_loop.sp on scratch copies), give:

| corner | dc pushing, design (% per mV) | dc pushing, fixed I_H (% per mV) |
|---|---|---|
| tt | +0.054 | -0.022 |
| ss_cold | +0.049 | -0.033 |
| ff_hot | +0.057 | -0.011 |

The calibration trims out the supply at start-up, so this matters only for a supply that drifts
after ready. A drift of 20 mV moves the count of a two-period window (32 reference cycles) by about
0.35 cycles at tt, against the ready window of 30 to 35.

At 2 MHz the filter keeps the supply out of m28. With the 20 mV tone on the comparator's supply
alone at tt, the design gave 0.031 % per mV and an ideal constant I_H in place of m6 and m28 gave
0.027 % per mV (doc/failures_supply.md). The pushing row at 2 MHz moves with the slope instead:

| corner | pushing at 2 MHz, design (% per mV) | pushing at 2 MHz, fixed I_H (% per mV) |
|---|---|---|
| tt | 0.028 | 0.028 |
| ss_cold | 0.033 | 0.025 |
| ff_hot | 0.016 | 0.024 |

The pushing comes from the comparator's first inverter, whose trip point follows the supply. That
threshold shift is turned into time by the ramp, so it grows as V_H and S fall. The supply-following
part lowers V_H at 1.62 V and raises it at 1.98 V, which moves the pushing from ff_hot to ss_cold
and makes ss_cold the corner that misses the 0.02 % per mV row by most.
