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

## Jitter below the row with slow transistors at 1.98 V

The supply-following part of V_H balanced the three corners, where the supply and the process move
together, but the ring runs from a fixed bias current and does not speed up with the supply. Slow
transistors at 1.98 V took the larger V_H without the faster ring. The jitter bench's search also
kept a bit only while the period was 500 ns or more, one code below the one that trng_cal reaches
where the next code's window still counts 32 at some reference phases. With the search counting
as trng_cal does, on the muted loop, the bench gave 0.954, 0.979 and 0.994 fast periods with slow
transistors at 1.98 V and 85, 27 and -40 C (codes 29, 26 and 24), against at least 1.0, and 1.20,
1.28 and 1.25 at tt, ss_cold and ff_hot (`signoff sim benches/blocks.toml jitter`, drawn cells
extracted, on ec58421 with the counting search).

The supply-following part was replaced by a PTAT loop (doc/hysteresis.md), sized on the slow_vh
bench against the jitter that each corner needs. Four attempts were made:

| attempt | result |
|---|---|
| PTAT loop with 40 nA of start-up current, l = 1 nmos and l = 4 pmos, the 190 kHz filter (r3, m29) kept on m28's gate | the loop came up over several microseconds, the period drifted from 491 to 515 ns over the jitter bench's loop deck at tt, the muted period missed its row (0.54 %) and the tone step read 0.031 % per mV |
| l = 0.5 nmos, l = 2 pmos, 0.15 uA of start-up current, filter kept | the loop itself was up within 0.5 us, but through r3 the filter capacitor held pg back, and the period still drifted by 1.5 % at ff_hot_rc_high |
| filter removed, a 21 um m28 on pg | 1.13 to 1.45 fast periods at nine corners, but in the whole bench (`bash .ci/run` on a clean clone of 21d8b6f) only 3, 3 and 4 of the 16 bits after ready were ones at tt, ss_cold and ff_hot, and ss_cold gave 1 bit change against at least 2. The comparator alone passed 5.3 uA/V of supply into I_H at 100 MHz and 4.3 uA/V at 10 MHz, against 1.1 and 0.12 uA/V for the earlier design, so the ring's supply ripple moved the threshold and, most likely, pulled the trips toward one ring phase |
| kept: mnc copies the loop's current into its own small diode, the filter (now 250 kohm, 375 kHz) drives a 4.5 um m28 | 1.25 and 0.16 uA/V at 100 and 10 MHz; 1.11 to 1.53 fast periods at the nine corners of doc/hysteresis.md, and outside ss_cold_rc_low the muted period within 0.23 % and the tone step at most 0.0101 % per mV |

The pair's mismatch and the copy widen V_H's spread. Eight fixed-seed samples of the slow_vh bench
at tt give V_H from 60.5 to 74.4 mV, a standard deviation of 4.3 mV, against 1.5 mV for the
supply-following design and 2.0 mV without the copy. mnc copies mna in weak inversion on 2.5 um2 of
gate, which is most of it. One sample needed a ramp of +-250 mV, because with the bench's +-130 mV
it started on the wrong side of its threshold.

## Ready too late for the bit window in the whole bench

With the period fixed, one mismatch sample at tt (sample 4) searched at slow periods of 0.55 to
0.69 us and was ready only at 11.2 us, so the 20 us transient held 16 slow edges after ready
where the bench needs 17, and the sample gave no figure (`signoff sim signoff/trng.toml whole
--corner tt`). The transient now runs 23 us, enough for 14 periods to ready and 17 after it at
0.6 us periods.
