# Crossing corners

Each block's shortest bench was run once outside CI at the four crossings that the ranges allow,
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
| jitter, fast periods | at least 1.0 | 1.14 | 1.48 | 1.23 | **0.93** |
| jitter, final trim code | 4 to 27 | 20 | **1** | 21 | 13 |
| loop, pm_diff / pm_cmfb (deg) | at least 55 | 118.3 / 85.4 | 73.0 / 89.4 | 114.7 / 86.6 | 71.1 / 111.0 |
| loop in reset, pm_diff / pm_cmfb (deg) | at least 55 | 98.3 / 68.6 | 102.2 / 70.5 | 100.2 / 67.6 | 95.8 / 101.3 |
| psrr, worst of 20 samples (dB) | at least 40 | **37.2** | **39.9** | **39.7** | **36.0** |
| startup with a 4 us hold, settled after the ramp (us) | | 5.54 | 5.72 | 5.27 | 9.22 |
| amp_gain, gain (dB) | at least 19 | 19.57 | 19.39 | 19.55 | 19.39 |
| mirror_density, np at 1 MHz (nV/rtHz) | at least 225 | 282.8 | **212.0** | 294.1 | **204.2** |
| ring, frequency (MHz) / duty (%) | 100 to 110 +-15 %, 50 +-2 % | 97.8 / 50.3 | 117.3 / 50.4 | 118.8 / 50.3 | 95.7 / 50.5 |
| sampler, setup plus hold / clock to output (ps) | 200 / 1000 | 61 / 284 | 53 / 269 | 42 / 193 | 88 / 443 |
| slow_vh, V_H (mV) | | 75.6 | 58.4 | 86.1 | 47.9 |

Figures in bold miss their limit. They are not mended yet and stand under `crossings` in
signoff/pending:

- ss_cold_rc_low: the jitter falls to 0.93 fast periods, because V_H no longer follows the low
  resistor while sigma at sp - sn falls to 4.30 mV with it.
- ff_hot_low_vdd: the search ends at code 1, because the hysteresis current falls with the supply
  while the ring and the pump do not.
- Supply rejection misses at every crossing, as it does at the main corners (signoff/pending).
- The mirror's noise density falls below its own row at the two cases with low resistors and the
  ring runs 17 to 19 % above 100 MHz at the fast crossings.
- With the 4 us hold every case settles within 1.8 us of the release except ss_cold_rc_low,
  which takes 5.2 us, so the minimum reset time after the ramp is about 9 us there.
