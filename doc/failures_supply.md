# Supply rejection, supply pushing and mute failures

The figures below come from `signoff sim signoff/trng.toml BENCH --corner CORNER --schematic`, with
`--samples 20` where a row holds mismatch samples, on the schematic of fe92423 (the mute behind rsp
and rsn in noise_amp_network). The benches were those of 3fb9b0a (psrr_split) and 8b5a5c1 (jitter,
release, loop, psrr). None of the failures below has been mended yet, because each fix lies in a
cell that is being changed elsewhere. The extracted figures will differ.

## Supply rejection by path

The psrr_split bench is the psrr bench with three supplies at the same dc level: the amplifier
(noise_amp_core and noise_amp_network), the mirror, and trng_bias with the triangle and the
comparator. Each is rippled alone at 2 MHz, so the three responses add up to the psrr figure of the
same sample, and the bench prints each path, the total, and the sum of the three magnitudes as if
they were in phase. Sample N has the seed of psrr sample N, so the split of a psrr sample is read
from `signoff sim benches/blocks.toml psrr_split --corner CORNER --schematic --samples 20` in the
folder of that sample. One corner of 20 samples takes about 28 s of CPU.

| corner, worst psrr sample | amplifier (dB) | mirror (dB) | bias, triangle, comparator (dB) | total (dB) | in phase (dB) | amplifier output common mode (dB) |
|---|---|---|---|---|---|---|
| tt, sample 3 | 50.8 | 68.2 | 53.6 | 46.3 | 45.4 | -26.4 |
| ss_cold, sample 3 | 45.5 | 68.7 | 52.2 | 42.3 | 41.8 | -18.1 |
| ff_hot, sample 17 | 48.5 | 64.6 | 56.1 | 45.2 | 44.5 | -26.9 |
| budget | 54 | 57 | 57 | 46 | | |

The mirror path meets its budget by 7 dB or more. The amplifier path misses its 54 dB at every
corner and by 8.5 dB at ss_cold, where its output common mode follows the supply at -18.1 dB and
mismatch turns that into a differential output. The bias path misses 57 dB by 1 to 5 dB, so it is
now the second path, and it has not been split further. The psrr rows at ss_cold and ff_hot (40 dB)
are met on the schematic with 42.3 and 45.2 dB. The previous extraction of the drawn core gave
36.5 dB at ss_cold, so that row stands in signoff/pending.

## Supply pushing of the slow clock

The jitter bench puts a 20 mV tone on every supply of the slow loop at the final code, at
(1 + 1/8) times the trimmed slow frequency. The tone then steps by an eighth of a cycle from one
period to the next, and the eight periods read after two periods of settling see it at eight evenly
spaced phases. Each period is fitted to its mean and the cosine and sine of the tone's phase at its
middle. pushing_pct_per_mv is the peak deviation over the mean period per mV of tone. A fit with a
drift term as well gave 0.024 to 0.032 % per mV on the same waveform at tt, depending on which eight
periods were read, against 0.026 to 0.028 without it, so the drift term was dropped. Tones at
(1 + 1/16), (1 - 1/8) and (1 - 1/16) times the slow frequency, read over 16, 8 and 16 periods, gave
0.027 to 0.030 % per mV at tt, so the figure does not depend on the choice of offset. The pushing deck adds about 30 s of CPU a
corner to the jitter bench.

| corner | pushing (% per mV) | tone on the comparator alone | tone on every other block | tone on the comparator with m18 on a quiet supply |
|---|---|---|---|---|
| tt | 0.028 | 0.031 | 0.005 | 0.002 |
| ss_cold | 0.033 | 0.039 | 0.001 | 0.005 |
| ff_hot | 0.016 | 0.024 | 0.006 | 0.005 |

The row (at most 0.02 % per mV) is missed at tt and ss_cold. The trials were made on scratch copies
of the pushing deck in each corner's run folder, with each block on its own supply (the deck's
tone_NAME parameters). At tt, the tone on the triangle alone (pump current) gave 0.005 % per mV, on
the amplifier alone (output common mode) 0.005, on trng_bias alone 0.005 and on the mirror alone
0.008, small against the comparator's 0.031. Within the comparator, a quiet supply on the four later
inverters of the output chain left 0.029 % per mV, while a quiet supply on the first inverter's PMOS
(m18) alone took it to 0.002 to 0.005. A hysteresis current held constant by an ideal 5.57 uA
source in place of m6 and m28 (509.8 ns at code 14) still gave 0.027 % per mV with the tone on the
comparator, so the hysteresis current moves the period little at 2 MHz, where the r3 and m29 filter
keeps the ripple out of m28 (doc/hysteresis.md).

The cause is the first inverter's trip point. It follows the supply, and the output stage (gain of
about 25) brings out through it slowly, so a supply ripple shifts the comparator's threshold as
seen from sp - sn, and the slow ramp (0.52 to 0.66 mV/ns) turns that shift into time. The ramp is
slowest at ss_cold, where the pushing is largest. This is a
design failure of the comparator, which is not part of this work. Possible fixes, none tried: more
gain ahead of the first inverter, or an out node whose level follows the inverter's trip point, or
the first inverter on a filtered rail.

## Noiseless period with the mute

The jitter bench runs the noiseless slow loop once more at the final code with mute high. The
muted period lies 1.36 % (tt), 0.65 % (ss_cold) and 1.87 % (ff_hot) from the unmuted one, against
0.3 %. The mute shorts ap to an behind rsp and rsn, so the summing network sees a short in mute and
the amplifier's closed-loop output impedance out of it. The period moves by about Z/(2 R_sum), and
at ss_cold the weaker transmission gate shorts less. A 16 us run of each state at tt (code 14)
gave 511.0 ns unmuted and 518.2 ns muted, as the bench's two-period reading does (511.1 and 518.1
ns), so the 4 us deck is long enough. The fix is the low-impedance output stage inside the loop with
the mute behind it.

## Count noise in mute

count_noise_mute_cycles is sqrt(7) times the jitter estimate with mute high, over the 31.25 ns
reference period, with the slope and band of the jitter estimate. It is 0.13 at tt and 0.11 at
ff_hot, where the summing resistors' own noise sets the floor (0.63 and 0.61 mV at sp - sn), and
0.66 at ss_cold, where 2.90 of the 4.84 mV remain. The transmission gate across ap and an is too
weak there. At the operating point of the muted noise deck, with ap and an at 0.98 V, its NMOS half
is off (33 nS) and its PMOS half gives 22 uS, about 45 kohm in all, against about 2 kohm at tt.
A wider gate, or a mute that does not rely on a gate at mid-rail, is needed.

## Step at mute release

The release bench holds reset high from the operating point, releases it at 1 us and the mute at
7.5 us, and compares the mean of ap - an over 0.2 us after the mute release with that over 0.2 us
before. The same deck takes the rms of ap - an from .noise, 200 kHz to 100 MHz, out of reset with
the mute low. At tt the step is 8 to 159 mV in the 20 samples, against 9.2 to 12.7 mV of noise, a
ratio of up to 14.4 (sample 17), and 19 samples exceed 1. The 20 samples take about 55 s of CPU.

In sample 17, run to 30 us, outp - outn (the amplifier's own outputs, ahead of rsp and rsn) sat at
24 mV just before the release and jumped to 171 mV when the short opened, then decayed to 1.1 mV
by 25 us. The folded-cascode outputs cannot hold their loop gain into rsp, rsn and the gate, so in
mute the amplifier keeps most of the reset error at its inputs and shows it when the short opens.
The loop bench agrees: with mute high the differential loop has 4.9 dB of dc gain at tt and none
above 0 dB at ff_hot. The low-impedance output stage is again the fix, and this bench then also
bounds the reset error at np - nn.

## Loop margins with the mute

With mute high the loop bench gives 131.7 and 128.7 degrees for the differential loop at tt and
ss_cold, on a dc loop gain of 4.9 and 29.2 dB, and no crossover at ff_hot. In reset with mute high
no corner has a crossover, with a dc loop gain of -32.2, -3.0 and -38.5 dB at tt, ss_cold and
ff_hot. The loop deck then voids its common-mode figure too. Its log still holds the common-mode
margin, 72.8, 77.4 and 74.0 degrees in reset with mute high, and 82.4 degrees at ff_hot with mute
high out of reset (81.8 and 82.9 degrees at tt and ss_cold, judged). These rows stand in signoff/pending until
the amplifier keeps its loop gain in mute.
