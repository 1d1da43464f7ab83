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
widened from 11.25 to 26.4 um, which gives the same V_H at tt (71.5 mV against 71.7 mV on the model
bench's comparator deck). Both ran the jitter bench on the schematic of 5c55fd8 at each corner, the
variant with benches/jitter.py on a scratch copy of the corner's netlist.

| corner | final code, design | final code, fixed I_H | jitter (fast periods), design | jitter (fast periods), fixed I_H |
|---|---|---|---|---|
| tt | 14 | 14 | 1.263 | 1.263 |
| ss_cold | 15 | 26 | 1.330 | 0.965 |
| ff_hot | 14 | 6 | 1.244 | 1.730 |

With a fixed I_H the jitter spreads from 0.97 to 1.73 fast periods. ss_cold falls below the floor
of 1.0, and ff_hot carries more jitter than the count window takes (above 1.35 fast periods, more
windows drop ready). The supply-following part holds the three corners within 1.24 to 1.33 and
keeps the final codes near the middle of the trim range.

## What it costs

Below the filter corner the period follows the supply. Two noiseless loop runs at the final code,
10 mV below and above the corner's supply (benches/jitter_loop.sp on scratch copies, 5c55fd8), give:

| corner | dc pushing, design (% per mV) | dc pushing, fixed I_H (% per mV) |
|---|---|---|
| tt | +0.070 | -0.013 |
| ss_cold | +0.070 | -0.019 |
| ff_hot | +0.057 | -0.009 |

The calibration trims out the supply at start-up, so this matters only for a supply that drifts
after ready. A drift of 20 mV moves the count of a two-period window (32 reference cycles) by about
0.45 cycles at tt, against the ready window of 30 to 35.

At 2 MHz the filter keeps the supply out of m28, and the pushing row is set by the comparator's
threshold offset, which both designs hold within about 1 mV/V of supply since the decision stage
switches on a copy of the load current (doc/failures_supply.md). The jitter bench's tone gives:

| corner | pushing at 2 MHz, design (% per mV) | pushing at 2 MHz, fixed I_H (% per mV) |
|---|---|---|
| tt | 0.0053 | 0.0075 |
| ss_cold | 0.0080 | 0.0072 |
| ff_hot | 0.0048 | 0.0029 |

Before that change the first inverter after out switched near half the supply, the pushing was
0.028, 0.033 and 0.016 % per mV, and it grew as V_H and S fell, so the supply-following part moved
it from ff_hot to ss_cold. Both designs now stay below half of the 0.02 % per mV row.
