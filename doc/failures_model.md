# Model bench failures

## Operating point of the slow loop

The slow loop keeps oscillating in reset, because the pump runs into the precharge gates and the
comparator still switches. The deck therefore has no stable operating point. Newton iteration, gmin
stepping and source stepping all fail, and ngspice falls back on its transient op, which by default
runs a 10 us pseudo-transient. That took about 17 s at tt and 28 to 36 s at ff_hot, more than the
rest of a run of under 2 us, and the first cut of the model bench spent about 140 s of CPU at
ff_hot against its budget of 150 s. The model bench now runs the transient op for 4 us, which gave
the same loop at ff_hot and code 16 (periods 465.7 to 466.4 ns against 465.6 to 467.2 ns, slopes
within 0.1 %), and only the first loop run of a corner computes it. The later runs start with `uic`
from that run's initial solution, with their own trim bits.

## First period after the operating point

Started from its own operating point, the loop at tt and code 15 gave a first period of 500.7 ns
and a first ramp of 0.615 mV/ns, against 494.0 to 494.2 ns and 0.605 mV/ns over the next 3 us. The
bench read this first period and put the model 1.2 % off. Started from the held state of the first
run, the first period was 493.8 ns and every ramp was steady from the first one, so the held state
is also the better start.

## Ring bias after a supply ramp

The ring deck of the jitter bench starts from a supply ramp. The ring bias then settles for more
than a microsecond (8.97 ns at 0.3 us, 9.28 ns at 0.5 us and 9.31 ns at 1.3 us at tt), so a short
run read the period short and a supply step a few hundred nanoseconds later gave no usable
sensitivity. The model's ring deck starts from the operating point with the first two stages held
apart by `.ic`, and the ring then runs at 9.311 ns from its first period.

## Supply sensitivities

After a 50 mV supply step the ring period falls by about 1.2 % and recovers over several hundred
nanoseconds, as the bias filters catch up. The bench reads the ring over the 110 ns that follow the
step by 30 ns, and the pump slope on the first full ramp after it, which is closer to what a tone
near 2 MHz sees than a dc sweep. These sensitivities are estimates. The comparator thresholds are
read at dc, which is pessimistic, because the supply-following part of the hysteresis current is
filtered at about 190 kHz.

## Comparator stimuli short of the thresholds

The comparator decks drove sp - sn between -100 and +100 mV. At ff_hot the lower threshold sits
at -95.5 mV, and at the crossing ff_hot_rc_high (ff, 1.98 V, 85 C, high resistors) at -107.8 mV, so
there the static ramp never crossed it and the model bench failed (`signoff sim` of the model bench
on benches/blocks.toml, outside CI). The static ramp now spans +-150 mV at the same rate. The delay
triangle spanned +-100 mV at every corner, so before each turn it drove the comparator 20 to 30 mV
past its threshold at tt, where the loop's own triangle goes only S t_d, about 4 mV. It now turns
10 mV past each measured threshold. t_d at tt fell from 6.15 to 5.69 ns and the period error from
0.53 to 0.25 %. At ss_cold and ff_hot t_d moved by 0.13 ns or less, and the model bench at
ff_hot_rc_high gave 1.01 % (`signoff sim signoff/trng.toml model --corner CORNER` on f3f7f72, and
the same bench on benches/blocks.toml at the crossing).

## Ready drops against the whole bench

The model gives 1.0, 2.4 and 0.8 % of the two-period windows after ready outside 30 to 35 counts at
tt, ss_cold and ff_hot. The whole bench of the CI runs of 8ecef5f and b25ad6a saw 6 of 56 windows
drop ready, and the review's Monte Carlo gave about 2 to 5 % at E of 10 to 13 ns. The model keeps
the mean period at its noiseless value, while the transistor loop with noise ran 0.9 % long in the
review's 100 us transient. Six drops or more in 56 windows have a chance of about 0.2 % at a rate of
2.4 % and far less at 0.8 %, so the whole bench drops ready more often than the model, even
allowing that its windows are few. The cause has not been found, and the difference stands in
signoff/pending.

## Entropy with collapsed jitter

The circuit fault first tried for the model tied the first segment of the sn summing resistor to
ap, so that the amplified noise reached sp and sn as common mode. On a patched copy at tt the noise
at sp - sn fell from 4.72 to 0.57 mV and the jitter from 1.18 to 0.15 fast periods, and the entropy
of the white part alone fell to 0.970 bits. With the 20 mV tone the entropy was still 0.9975 bits
and the row was met. Trials of the model with one path of the tone left out at a time showed that
the comparator offset carries the effect. The offset moves with the supply by -21 mV/V at dc at tt,
and crossings 250 ns apart see a tone near 2 MHz in opposite phase, so every half period moves by
about 1.4 ns, with an envelope that varies at the 10 kHz alias of 1.99 MHz against the slow clock.
The first-order Markov estimate from bias and lag-1 correlation takes that slow, deterministic
modulation for randomness. The entropy row as specified therefore does not show a loss of jitter
while the tone is present, and entropy_white_bits and jitter_fast_periods are the figures that do.

The bench takes the threshold sensitivities at dc. Two trial runs of the comparator deck at tt,
outside the bench, applied a 20 mV supply tone with a triangle at the loop's slope and fitted each
trip level against the supply at that moment. At 2.1 MHz the upper and lower thresholds moved by
-21.7 and -25.8 mV/V, an offset of -24 mV/V against -21 mV/V at dc. At 1.99 MHz the upper threshold
moved by -23.2 mV/V but the lower one by only -1.1 mV/V. The hysteresis part is much smaller at
these frequencies than at dc (56 mV/V), as its filter predicts, but the offset at 2 MHz is not
settled by these two runs, and a bench reading of it waits until the difference is understood.

The planted fault is a ring output pull-up drawn at ten times its length, which moves the duty, and
the summing fault is not kept.
