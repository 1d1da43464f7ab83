# Calibration failures

## Slow clock above 2.2 MHz after the mute

The first whole run with the noise mute calibrated in 13 periods but left the slow clock at 2.23 to
2.29 MHz over the corners and 2.25 to 2.33 MHz over the four samples at tt (`signoff run
signoff/trng.toml` in .ci/run on a clean clone of fc9ebb9), above the 2.2 MHz limit. The mute
switch shorted the two amplifier paths 100 k into the 500 k summing resistors. While it was on, the
shorted node held sp - sn to 400/900 of tp - tn instead of 1/2, so the triangle needed 12 % more
swing to reach the hysteresis, and the search trimmed the current 12 % high. Once the mute fell
the period was 11 % short. The switch now shorts ap to an at the amplifier outputs, where the ramp
sees the same divider in both states. It still takes sigma at sp - sn from 4.74 to 0.60 mV at tt,
and what remains is the thermal noise of the summing resistors, which the mute cannot remove.

## Unsettled amplifier in the jitter bench

The slow-loop deck of the jitter bench was changed to start from zero supply with `uic` to skip a
slow operating point. At ss_cold the noise chain then had not settled when the period and the
slope were measured, and the triangle's swing read 447 mV. The deck again starts from the
operating point in reset, as in the first cut, and klu keeps that operating point short.
