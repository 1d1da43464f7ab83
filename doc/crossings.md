# Crossing corners

Each block's shortest bench was run outside CI at the four crossings that the ranges allow,
with the drawn cells extracted, by `signoff sim benches/blocks.toml BENCH --corner CORNER` (loop
also with `--at reset=1`, startup with `--at trst=5u`, which holds reset 4 us after the supply
ramp as the whole bench does, and psrr with `--samples 20`). The corners are defined in
benches/blocks.toml.

| corner | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold_high_vdd | ss | 1.98 V | -40 C | high |
| ff_hot_low_vdd | ff | 1.62 V | 85 C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |

| bench, figure | limit | ss_cold_high_vdd | ff_hot_low_vdd | ff_hot_rc_high | ss_cold_rc_low |
|---|---|---|---|---|---|
| jitter, fast periods | at least 1.0 | 1.02 | 1.50 | 1.15 | 1.42 |
| jitter, final trim code | 4 to 27 | 23 | 7 | 25 | 5 |
| loop, pm_diff / pm_cmfb (deg) | at least 55 | 117.1 / 85.1 | 72.6 / 89.2 | 113.8 / 86.3 | 70.7 / 110.6 |
| loop in reset, pm_diff / pm_cmfb (deg) | at least 55 | 98.3 / 68.6 | 102.2 / 70.5 | 100.2 / 67.6 | 95.8 / 101.3 |
| psrr, worst of 20 samples (dB) | at least 40 | **39.3** | 41.4 | 40.1 | **37.7** |
| startup with a 4 us hold, settled after the ramp (us) | | 5.50 | 5.59 | 5.06 | 9.23 |
| amp_gain, gain (dB) | at least 19 | 19.57 | 19.39 | 19.55 | 19.39 |
| mirror_density, np at 1 MHz (nV/rtHz) | at least 225 | 280.9 | **210.2** | 291.1 | **203.1** |
| ring, frequency (MHz) / duty (%) | 100 to 110 at tt, +-15 % over corners; 50 +-2 % | 97.8 / 50.3 | 117.3 / 50.4 | 118.8 / 50.3 | 95.7 / 50.5 |
| sampler, setup plus hold / clock to output (ps) | 200 / 1000 | 61 / 284 | 53 / 269 | 42 / 193 | 88 / 443 |
| slow_vh, V_H (mV) | | 80.1 | 61.9 | 91.3 | 50.9 |

The jitter, loop, psrr, startup, mirror_density and slow_vh rows were run again on the present
design: the trim of Ip = I_u (14 + code) with I_u = ib/10, the 22 kohm hysteresis resistor, the
mute switch at the amplifier outputs and the 9 k sections of the mirror's supply filter. The
amp_gain, ring and sampler rows come from the first crossing run; those cells have not changed
since. The jitter rows were taken while the jitter bench read the slope of one ramp, before it
averaged a rising and a falling ramp (doc/failures_extraction.md, Slope of one ramp). That change
moved the figure at ff_hot by 0.7 %. Run again with it, the jitter bench gave 1.022 fast periods at
ss_cold_high_vdd (`signoff sim benches/blocks.toml jitter --corner ss_cold_high_vdd` on 07dd5f2),
and the other three crossings have not been run again.

What the first crossing run missed, and how it was mended:

- ss_cold_rc_low gave 0.93 fast periods, because V_H followed the low resistor while sigma at
  sp - sn fell with it, and ff_hot_low_vdd ended the search at code 1. V_H now has a part that
  follows the supply (comparator), and the trim was widened to I_u (14 + code) with I_u = ib/10,
  so the 31 codes span more than three to one (doc/failures_calibration.md). Every crossing now
  has at least 1.02 fast periods and a final code from 5 to 25. The jitter at ff_hot_low_vdd,
  1.50 fast periods, lies above the 1.05 to 1.35 band that the review asks for, and that at
  ss_cold_high_vdd, 1.02, just below it; neither is a limit.
- Supply rejection missed at all four. With the longer filter in the mirror it misses at the two
  slow, cold cases only. The psrr row is judged at tt.

Figures in bold still miss their limit and stand under `crossings` in signoff/pending:

- Supply rejection: 39.3 dB at ss_cold_high_vdd and 37.7 dB at ss_cold_rc_low. What remains is
  the amplifier core's own coupling, as at ss_cold (doc/failures_extraction.md).
- The mirror's noise density falls below its own row at the two cases with low resistors, because
  R_n sets the density and falls with the resistor corner. The jitter at those cases still meets
  its row.
- The ring runs 10 to 11 % above its 107 MHz at tt at the fast crossings, inside the +-15 % of
  the plan.
- With the 4 us hold every case settles within 1.8 us of the release except ss_cold_rc_low,
  which takes 5.2 us, so the minimum reset time after the ramp is about 9 us there.
