# Supply rejection, supply pushing and mute failures

The figures below come from `signoff sim signoff/trng.toml BENCH --corner CORNER --schematic`, with
`--samples 20` where a row holds mismatch samples, on the schematic of fe92423 (the mute behind rsp
and rsn in noise_amp_network). The benches were those of 3fb9b0a (psrr_split) and 8b5a5c1 (jitter,
release, loop, psrr). The supply pushing is mended in the comparator (5c55fd8). The other failures
are not, because each fix lies in a cell that is being changed elsewhere. The extracted figures
will differ.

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

With the old comparator the row (at most 0.02 % per mV) was missed at tt and ss_cold. The trials were made on scratch copies
of the pushing deck in each corner's run folder, with each block on its own supply (the deck's
tone_NAME parameters). At tt, the tone on the triangle alone (pump current) gave 0.005 % per mV, on
the amplifier alone (output common mode) 0.005, on trng_bias alone 0.005 and on the mirror alone
0.008, small against the comparator's 0.031. Within the comparator, a quiet supply on the four later
inverters of the output chain left 0.029 % per mV, while a quiet supply on the first inverter's PMOS
(m18) alone took it to 0.002 to 0.005. A hysteresis current held constant by an ideal 5.57 uA
source in place of m6 and m28 (509.8 ns at code 14) still gave 0.027 % per mV with the tone on the
comparator, so the hysteresis current moved the period little at 2 MHz, where the r3 and m29 filter
of that design kept the ripple out of m28.

The cause was the first inverter's trip point. It followed the supply, and the output stage (gain
of about 25) brings out through it slowly, so a supply ripple shifted the comparator's threshold as
seen from sp - sn, and the slow ramp (0.52 to 0.66 mV/ns) turned that shift into time. Both
thresholds moved together, by -21.5, -29.8 and -17.0 mV per volt of supply at tt, ss_cold and
ff_hot on the model bench's comparator deck. Such an offset enters each period through the second
difference of three successive crossings, about 3.85 times the offset over S for a tone at 9/8 of
the slow frequency, which accounts for the 0.028 % per mV at tt. A change of V_H enters with the
sum of the crossings instead and is about 25 times smaller there.

### Attempts

The trials below ran on scratch copies of the run folders of 1f41d30: the model bench's comparator
and delay decks (benches/model_comparator.sp and benches/model_delay.sp at the slope of codes 15,
15 and 14), and the pushing deck at the jitter bench's final code. The delay t_d of the old
comparator was 6.16, 8.34 and 5.71 ns at tt, ss_cold and ff_hot on those decks.

| change to the stage after out | offset per volt, tt (mV/V) | pushing, tt (% per mV) | t_d, tt / ss_cold / ff_hot (ns) | why it was not kept |
|---|---|---|---|---|
| m18 a 2 uA PMOS source from the ib diode | +0.4 | 0.0074 | 10.8 at tt | outb lags out |
| the same at 4 uA | -0.8 | | 11.5 at tt | outb lags out |
| m18 weakened to 0.42/0.5 | -19.0 | 0.020 | 8.0 at tt | the trip point still follows the supply |
| m18 on a rail behind 200 kohm and 1.7 pF | | 0.0082 | fails | the static and dynamic thresholds part |
| m18 gated from d1, 2/0.3 | +3.2 | 0.0075 | 7.1 / 6.7 / 8.0 | 2.3 ns slower at ff_hot |
| m18 gated from d1, 0.84/0.15 | +0.2 | 0.0061 | 5.5 / 5.9 / 5.0 | 64.4 uA at tt, over budget |
| m18 from d1, 0.42/0.15, and m17 0.42/0.3 | +0.4 | 0.0072 | 6.3 / 6.3 / 6.5 | kept |

A current source in place of the inverter's PMOS sets the trip point against vss, as out's balance
is, but it leaves outb a high-impedance node that a minimum NMOS drives against a few microamperes,
and outb then lags out by its own time constant. A larger source was slower still, because its
drain loads outb and its trip point sits higher. On the filtered rail the inverter's crossbar current
flows through the resistor while out passes the trip point, so the rail droops by an amount that
depends on how slowly out moves. The thresholds read on the static ramp (0.05 mV/ns) then lay above
those at the loop's slope, slow switched before the delay deck's ramp reached them, and the model
bench could not read t_d. A weaker PMOS lowers the trip point but leaves it on the supply.

### Fix

The first stage after out is now a current comparator. m17 takes out, and m18 takes the load
diode d1 and copies about 2.5 times its current. Both gate drives are independent of the
supply, so outb switches where the two currents meet and not at half the supply. The steering
keeps d1's current low while out is high, so m18 conducts about 7 uA in that state, and it adds its
pull to the rise of outb once the hysteresis current moves. m17 has m16's length, so the switching
point follows out's balance over the corners. A 0.84 um m18 was faster at every corner but drew
64.4 uA, over the comparator's 60 uA budget.

| figure | run | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pushing (% per mV), before / after | jitter | 0.028 / 0.0053 | 0.033 / 0.0080 | 0.016 / 0.0048 |
| jitter (fast periods), before / after | jitter | 1.263 / 1.263 | 1.282 / 1.330 | 1.289 / 1.244 |
| final code, before / after | jitter | 14 / 14 | 16 / 15 | 13 / 14 |
| V_H (mV), before / after | model | 71.4 / 71.7 | 60.0 / 60.1 | 81.6 / 82.3 |
| t_d (ns), before / after | model | 6.16 / 6.06 | 8.34 / 6.13 | 5.71 / 6.54 |
| threshold offset per volt of supply (mV/V), before / after | model | -21.5 / +1.2 | -29.8 / +1.3 | -17.0 / +1.3 |
| V_H (mV), before / after | slow_vh | 71.2 / 71.5 | 59.3 / 59.5 | 82.0 / 82.6 |
| supply current (uA), before / after | slowloop | 52.3 / 56.5 | | |

The runs were `signoff sim signoff/trng.toml jitter --corner CORNER --schematic` and the same for
model, and `signoff sim benches/blocks.toml slow_vh --corner CORNER --schematic` and slowloop, on
1f41d30 (before) and 5c55fd8 (after). The shorter delay at ss_cold moves the final code from 16 to
15, and the lower slope there raises the jitter to 1.33 fast periods, inside the 1.05 to 1.35 band. With the
input common mode at 0.85 V instead of 0.9 V on a scratch copy of the slow_vh deck at ss_cold, V_H
fell from 59.5 to 56.5 mV, as it did with the old comparator (59.3 to 56.4 mV). The worst of 20
psrr samples at tt stayed at 46.3 dB (sample 3).

At the crossings (`signoff sim benches/blocks.toml jitter --corner CORNER --schematic`) the
pushing fell from 0.024 to 0.0060 % per mV at ss_cold_high_vdd, from 0.029 to 0.0039 at
ff_hot_low_vdd and from 0.021 to 0.0027 at ff_hot_rc_high, with the same final codes (23, 7 and 25)
and jitter (1.024, 1.595 and 1.196 fast periods). The jitter at ff_hot_low_vdd lies above the 1.05
to 1.35 band before and after. At ss_cold_rc_low the bench stops in its pushing
read with the old comparator and the new one alike, because the loop has not settled: without a
tone the noiseless period falls from 490 to 333 ns over 17 us at code 6, while the common mode of
ap and an drifts from 1.0 to 0.78 V and takes tp and tn from about 1.38 to 0.76 V. The trim search
at that crossing reads the same unsettled 4 us loop, so its code (6) and its jitter (1.38 fast
periods, from a scratch copy of the bench that reads the tone 20 periods later) are not figures of
the settled loop.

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

## Common-mode reference following the supply

With the shunt mute and the bias start-up (193c356), psrr at ss_cold had one sample at 33.1 dB
(sample 9) and the rest from 47.9 dB up, and psrr_split put it in the amplifier path (32.9 dB).
An ac sweep of that sample showed ap - an at -41 dB already at 100 kHz, with the output common mode
at -25 dB and the common-mode reference vref at -23 dB. The reference is the copy mrefcopy into
230 k, so it moved with vdd by the resistor over the copy's own output resistance, and the
common-mode loop carried it faithfully to the outputs. A cascode on the copy (mrefcas, gate on
pcas, as mnccopycas) brought sample 9 to 41.7 dB in a scratch deck. A cascode under the output
stage's load diode, tried next, gave 39.9 dB and was not kept, and 1 nF from pcas, pload, pbias,
icas or nbf to its rail moved sample 9 by less than 1 dB.

Split by path on f6ffe67, schematic, worst psrr sample of each corner
(`signoff sim benches/blocks.toml psrr_split --corner C --schematic --samples 20`):

| corner, worst psrr sample | amplifier (dB) | mirror (dB) | bias, triangle, comparator (dB) | total (dB) | in phase (dB) | amplifier output common mode (dB) |
|---|---|---|---|---|---|---|
| tt, sample 1 | 59.1 | 76.0 | 86.1 | 58.2 | 57.6 | -23.9 |
| ss_cold, sample 9 | 43.3 | 66.4 | 75.9 | 44.1 | 42.6 | -22.0 |
| ff_hot, sample 9 | 59.7 | 63.0 | 74.3 | 55.8 | 54.3 | -33.5 |
| budget | 54 | 57 | 57 | 46 | | |

The amplifier path meets its budget at tt and ff_hot and misses it by 10.7 dB in sample 9 at
ss_cold, whose conversion of the output common mode is far above that of the other samples (the
next is 56.6 dB). The psrr rows at ss_cold and ff_hot are judged extracted.

With the three drawn cells extracted (layouts of e2597f5, `signoff sim benches/blocks.toml
psrr_split --corner C --samples 20`), worst psrr sample of each corner:

| corner, worst psrr sample | amplifier (dB) | mirror (dB) | bias, triangle, comparator (dB) | total (dB) | in phase (dB) | amplifier output common mode (dB) |
|---|---|---|---|---|---|---|
| tt, sample 2 | 50.3 | 61.7 | 79.2 | 48.3 | 48.0 | -17.6 |
| ss_cold, sample 10 | 31.7 | 62.5 | 70.1 | 32.0 | 31.4 | -17.1 |
| ff_hot, sample 2 | 49.7 | 59.6 | 77.1 | 47.4 | 47.0 | -21.0 |
| budget | 54 | 57 | 57 | 46 | | |

The mirror and bias paths meet their budgets. The amplifier's path misses its 54 dB at every corner,
and the extracted output common mode follows the supply 4 to 7 dB more than on the schematic. At
ss_cold one sample in 20 converts it far more than the rest (the next is 48.8 dB in the psrr
bench). The core's layout notes (doc/failures_layout.md) trace most of the extracted loss in the
worst ss_cold sample to the pbias bypass capacitors' perimeter capacitance to the substrate.

## Headroom of the common-mode loop

The core's netlist was read against the plan's headroom budget (100 mV of saturation margin at
ss_cold, 1.62 V), and the margins were taken at the operating point of psrr sample 9 at ss_cold on
the schematic of f6ffe67 with the psrr decks of 37c3dbe. The input pair's tail has 158 mV and the
common-mode reference copy 161 mV, but the common-mode pair's tail (mcmtail) has only 43 mV and
the new reference cascode (mrefcas) 92 mV. Neither carries the differential noise, so the budget,
written for the noise path, does not bind them, but the first is what fails at ss_cold_rc_low, where
the lower reference drops that tail into triode (doc/crossings.md). More margin there needs a wider
common-mode pair with more common-mode compensation, or a reference that holds its level over the
resistor corner, and the cell redrawn. The one attempt so far is in doc/crossings.md.
