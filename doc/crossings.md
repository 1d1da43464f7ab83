# Crossing corners

Each block's shortest bench was run outside CI at the four crossings that the ranges allow, with
the drawn cells extracted, by `signoff sim benches/blocks.toml BENCH --corner CORNER` (loop also
with `--at reset=1` and `--at mute=1`, psrr with `--samples 20`). The corners are defined in
benches/blocks.toml. The loop, psrr and startup rows come from the commit that brought in the 1.8
kohm degeneration of the common-mode pair, with the loop bench biased from trng_bias. The other
rows come from integration commit 54a39a4, with the three drawn cells redrawn for the shunt mute,
the exact reset of np and the cascoded common-mode reference. The startup bench holds reset 1.7 us
after the supply ramp. Fast transistors at -40 C are run in CI by the rows pm_diff_cold_deg and
pm_cmfb_cold_deg of signoff/trng.toml.

| corner | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold_high_vdd | ss | 1.98 V | -40 C | high |
| ff_hot_low_vdd | ff | 1.62 V | 85 C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |

| bench, figure | limit | ss_cold_high_vdd | ff_hot_low_vdd | ff_hot_rc_high | ss_cold_rc_low |
|---|---|---|---|---|---|
| loop, pm_diff / pm_cmfb (deg) | at least 55 | 115.5 / 76.8 | 71.6 / 59.5 | 106.4 / 76.2 | 63.4 / 56.6 |
| loop in reset, pm_diff / pm_cmfb (deg) | at least 55 | 111.5 / 76.1 | 85.9 / 60.9 | 103.0 / 75.8 | 101.2 / 63.9 |
| loop with mute high, pm_diff / pm_cmfb (deg) | at least 55 | 88.2 / 88.3 | 71.2 / 71.1 | 98.4 / 81.7 | 78.7 / 102.0 |
| psrr, worst of 20 samples (dB) | at least 40 | 46.8 | 47.1 | 46.8 | **19.0** |
| startup, settled after the ramp (us) | at most 2.0 | 1.925 | 1.92 | 1.99 | **not settled in 7 us** |
| amp_gain, gain (dB) / band (MHz) | at least 19 | 19.84 / 8.6 | 19.84 / 12.2 | 19.85 / 7.7 | 19.84 / 12.1 |
| mirror_density, np at 1 MHz (nV/rtHz) | at least 225 | 284.0 | **213.7** | 296.8 | **204.6** |
| ring, frequency (MHz) / duty (%) | 100 to 110 at tt, +-15 % over corners; 50 +-2 % | 97.8 / 50.3 | 117.3 / 50.4 | 118.8 / 50.3 | 95.7 / 50.5 |
| sampler, setup plus hold / clock to output (ps) | 200 / 1000 | 61 / 284 | 53 / 269 | 42 / 193 | 88 / 443 |

The ring and sampler rows come from the first crossing run; those cells have not changed since.

## Jitter bench

The jitter bench was run at the four crossings and at two more corners with slow transistors at
1.98 V and high resistors, ss_typ_high_vdd at 27 C and ss_hot_high_vdd at 85 C, on the commit that
brought in the PTAT hysteresis. Its jitter, final codes and V_H at every corner are in
doc/hysteresis.md.

| figure | limit | ss_cold_high_vdd | ss_typ_high_vdd | ss_hot_high_vdd | ff_hot_low_vdd | ff_hot_rc_high | ss_cold_rc_low (1) |
|---|---|---|---|---|---|---|---|
| muted period against unmuted (%) | at most 0.3 | 0.215 | 0.052 | 0.066 | 0.168 | 0.107 | **0.309** |
| count noise in mute (reference cycles) | at most 0.2 | 0.161 | 0.151 | 0.144 | 0.180 | 0.152 | **0.255** |
| slow-period modulation by a supply tone near 2 MHz (peak % per mV) | at most 0.02 | 0.0062 | 0.0024 | 0.0049 | 0.0049 | 0.0033 | not measured |

(1) At ss_cold_rc_low the bench stops at its supply-pushing step, because the loop is still
settling: over the 3.7 us loop deck the period falls from 511 to 498.5 ns with the mute low and
from 510.5 to 500 ns with it high, and the tone placed from the short deck's period turns 0.91 of a cycle
over the pushing deck's eight periods instead of a whole one. The other figures of this column come
from a scratch copy of benches/jitter.py with the pushing step left out, run on the same netlists.
The muted period is measured in the same unsettled window, and the design before the PTAT
hysteresis gave 0.47 % there in the same way.

Figures in bold miss their limit and stand under `crossings` in signoff/pending.

- Supply rejection at the two slow, cold cases: ss_cold_high_vdd now gives 46.8 dB (39.3 dB
  before), after the common-mode reference was cascoded (doc/failures_supply.md). ss_cold_rc_low
  misses in 12 of 20 samples (19.0 dB worst; 20.4 dB and 9 samples with 0.9 kohm of degeneration),
  and on the schematic too (30.0 dB, 6 of 20 samples, before the degeneration changed), in the
  amplifier's own path (psrr_split, 29.9 dB). The low resistors put the common-mode reference, and
  so the output common mode, at about 0.84 V, and the common-mode pair's tail then sits at 25 mV of
  drain-source voltage, in triode (operating point of schematic sample 18), so the common-mode loop
  loses its rejection. A first attempt on a scratch copy of df0bbc2 (schematic) widened the
  common-mode pair from 3 to 12 um and grew the sense capacitor ccmg from 0.29 to about 0.5 pF.
  ss_cold_rc_low then gave 54.2 dB worst of 20, but psrr at ss_cold fell from 44.1 to 34.8 dB
  (sample 9) and the startup bench at ss_cold no longer settled with the 1.7 us hold, so it was not
  kept. The attempts on the common-mode margin at fast and cold moved this case too
  (doc/failures_amplifier.md).
- Start-up at ss_cold_rc_low: with a 1.7 us hold the coupling nodes' precharge is unfinished and
  the input common mode is still 0.15 V low 4 us after the ramp. In scratch copies of the bench's
  run there, a 2.2 us hold still left it unsettled, a 2.7 us hold settled 2.92 us after the ramp and
  a 3.2 us hold 3.42 us after it. With the 1.8 kohm degeneration a 2.7 us hold settles 2.92 us after the
  ramp, as before. The datasheet's minimum reset time covers this case.
- np density at the two low-resistor cases stays below the mirror's own row, because R_n sets the
  density and falls with the resistor corner. The jitter there meets its row.
- Count noise in mute at ss_cold_rc_low is 0.255 reference cycles, against 0.2 at the three
  corners of the row. V_H is lowest there (52.3 mV), with the low resistors at -40 C.
- The ring runs 10 to 11 % above its 107 MHz at tt at the fast crossings, inside the +-15 % of
  the plan.
