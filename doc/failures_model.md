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
read at dc.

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
moved by -23.2 mV/V but the lower one by only -1.1 mV/V. The hysteresis part, which then followed
the supply behind a 190 kHz filter, was much smaller at these frequencies than at dc (56 mV/V), but
the offset at 2 MHz was not settled by these two runs, and a bench reading of it waits until the
difference is understood.

The planted fault is a ring output pull-up drawn at ten times its length, which moves the duty, and
the summing fault is not kept.

## Search muted, windows after ready unmuted

The model now runs trng_cal's search and first verification on the muted loop and the windows
after ready on the unmuted one. Every loop run of the search is made with mute high, from an
initial solution taken with mute high in reset, as after power-up. At the final code the loop is
run once more muted and once unmuted, each over two periods. The unmuted run starts from the same
muted reset state with mute low, and also gives the pump's supply sensitivity. The muted slopes of
the simulated codes are fitted by a straight line in the code as before, and the unmuted loop at
every code is that line scaled by the ratio of the two slopes at the final code, so only one loop
run is added. The .noise run at sp - sn is made in both states. In mute the crossings carry the
muted spectrum (the summing resistors' noise and what the mute switch lets through) and no tone
through the amplifier.

A separate short run (benches/model_release.sp) holds reset and mute high, releases reset and,
13 periods later, the mute, with the triangle held still as the load. The change of ap - an from
its mean over the 0.5 us before the release is recorded for 4 us. Half of it is applied as an
offset at sp - sn from the reference edge on which the model's mute falls, read at each crossing's
time since the release and held at its last value after the record. An offset that jumps past
the threshold trips the comparator at once. The tone and the offset are now read at the time
where the noiseless ramp would trip at the present slope, where the tone was read half a period
of the start code after the turn.

The figures below are from `signoff sim signoff/trng.toml model --corner CORNER --schematic` on
8a65ba0, with the drawn cells as schematics. The slow periods are those of the transistor loop at
the final code, in the first two periods after reset release.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| final code | 15 | 16 | 15 |
| muted slow period (ns) | 499.61 | 505.07 | 488.76 |
| unmuted slow period (ns) | 493.51 | 501.12 | 479.78 |
| muted against unmuted | +1.24 % | +0.79 % | +1.87 % |
| noise at sp - sn muted, unmuted (mV rms) | 0.63, 4.86 | 2.85, 4.85 | 0.62, 5.09 |
| count noise in mute (reference cycles) | 0.13 | 0.65 | 0.11 |
| step of ap - an at release (mV) | 3e-7 | 8e-8 | 7e-7 |
| resets ready within 14 periods | 100 % | 99.39 % | 100 % |
| windows after ready that drop ready | 2.50 % | 3.94 % | 2.96 % |
| calibrated period, model against transistors | 0.51 % | 1.66 % | 1.26 % |
| CPU time of the bench | 58 s | 85 s | 65 s |

The CPU time varies with the load of the machine. An earlier run of the same code took 61 s at
ss_cold and 49 s at ff_hot. At tt the bench before the change (ca4f654) gave 1.17 % of windows
dropping ready in 52 s. The search now
aims at the muted period, and the unmuted period after ready is 1.2 % shorter, so the windows
after ready count about 0.4 cycles low. At ss_cold the mute gate lets 2.85 mV through (count noise
0.65 cycles against 0.2), so the muted search is no longer exact, and 0.6 % of resets miss ready
within 14 periods.

The release step is zero at every corner, because a corner run has no mismatch and the
amplifier is symmetric. The step that the whole bench's mismatch samples see at tt (6 to
320 mV in the review's draw, with the mute then in the triangle) is therefore not in the model.
The model's shares hold for the nominal corners, and a comparison with the mismatch samples counts
that step against the model.

Two longer runs of the noiseless loop at tt and code 15 outside the bench (14 us unmuted, 5 us
muted, both from the bench's reset state) show that the period is not steady after reset release.
Unmuted it wanders between 493.1 and 495.0 ns, and muted it rises from 499.6 to about 501 ns over
the first 2 us. The triangle's common mode falls from 0.918 to 0.887 V over the 14 us. The model
reads the first two periods, so its muted periods are about 0.2 % short of those late in the
search.

## Ready drops from the whole bench

benches/whole_post.py now prints ready_drops, the number of the eight two-period windows after
the first ready whose count left 30 to 35. It reads ready half a period after the edge that closes
each window, which catches a count above 35 (ready falls inside the window) as well as one below
30 (ready falls at the close), and counts two dropping windows in a row as two.
benches/drop_share.py compares the drops of the whole runs with the model's window_drop_pct at each
run's corner: the expected count, and the probability of a count at least as far from it as the
one observed, with each window dropping on its own at its corner's share (Poisson-binomial). It
reads command.log of every whole and model run in a sign-off folder, or the figures from its
arguments:

    python3 benches/drop_share.py --run build/signoff/trng
    python3 benches/drop_share.py --whole tt=0/8 ss_cold=0/8 ff_hot=2/8 tt_sample_1=2/8 \
        tt_sample_2=1/8 tt_sample_3=0/8 tt_sample_4=1/8 --model tt=2.50 ss_cold=3.94 ff_hot=2.96

The second line, with the drops of the CI run of 07dd5f2 (mute in the triangle) and the model's
shares above, expects 1.55 drops in 56 windows against 6 seen, p = 0.0045, so the two still
disagree at the 5 % level. The old shares (0.99, 2.42 and 0.84 %) gave 0.66 and p = 5e-5. Four of
the six drops came in the mismatch samples, where the release step is largest. Adjacent windows
share a crossing, so their counts are not quite independent, and the test takes them as such.
