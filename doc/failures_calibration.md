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

## Trim range and jitter at the crossings

The first crossing run with the drawn cells extracted ended the search at code 1 at ff_hot_low_vdd
and gave 0.93 fast periods at ss_cold_rc_low (doc/crossings.md). The hysteresis current fell with
the supply while the ring and the pump did not, and V_H followed the low resistor while the noise
fell with it. The comparator's V_H gained a part that follows the supply, (vdd - vsg)/r_v, and the
trim went from I_u (30 + code) with I_u = ib/14 to I_u (14 + code) with I_u = ib/10, so that the
31 codes span more than three to one. The hysteresis resistor was set to 22 kohm against the
noise. The jitter bench then gave codes 14, 16 and 13 at tt, ss_cold and ff_hot and 5 to 25 at the
crossings, with 1.23 to 1.28 fast periods at the corners and 1.02 to 1.50 at the crossings.

## Ready too late for the bit window in the whole bench

With the period fixed, one mismatch sample at tt (sample 4) searched at slow periods of 0.55 to
0.69 us and was ready only at 11.2 us, so the 20 us transient held 16 slow edges after ready
where the bench needs 17, and the sample gave no figure (`signoff sim signoff/trng.toml whole
--corner tt`). The transient now runs 23 us, enough for 14 periods to ready and 17 after it at
0.6 us periods.
