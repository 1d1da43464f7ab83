# Failures met once the noise core was extracted

Each entry is a row or a run that the extracted netlists broke, with its cause and its fix or its
state. Figures name the `signoff sim signoff/trng.toml BENCH --corner CORNER` run that made them.

## Differential phase margin at ff_hot

With the two amplifier leaves extracted, pm_diff_deg fell from 91.0 to 55.6 deg at ff_hot (loop
bench) and from 102.5 to 67.3 deg at tt. Removing groups of extracted capacitors from the run
showed the cause: the wiring capacitance along the feedback resistor segments (the internal nodes
of Rf and of the sense resistors, about 1.8 fF each) took 58 to 76 deg by itself, and that of the
coupling nodes and outputs most of the rest. This is the distributed line of Rf that P2 of the
review predicted. The feedback capacitors were raised from 15 to 20 fF in the schematic and in the
network's script, which gave 73.5 deg at ff_hot and 89.7 deg at tt with all three cells extracted.
The closed-loop band stayed near 17 MHz (amp_gain bench).

## Jitter with the extracted mirror

With the mirror extracted, sigma at sp - sn fell from 5.37 to 4.73 mV at tt, because the wiring on
np and the mirror's gate node lowers the density above a few MHz (139 against 208 nV/rtHz at
8 MHz). jitter_fast_periods fell to 1.03 at tt. The hysteresis resistor of the comparator was
lowered from 25.7 to 20.6 kohm, which gave 1.27 / 1.10 / 1.26 fast periods at tt / ss_cold /
ff_hot (jitter bench).

## Run time

Magic writes every finger as its own transistor, 674 in the mirror and 247 in the amplifier core,
against about 130 in their schematics. A whole run did not finish in 25 minutes, and one trim
step of the jitter bench took three minutes. layout/merge_fingers.py merges parallel fingers
into multi-finger devices (62 and 46 transistors), and signoff simulates that netlist
(`extracted` of each drawn cell). The whole bench and the slow-loop deck also use klu, and the
whole bench a 0.4 ns step ceiling, which took a 1.5 us stretch of the whole run from 120 s to 67 s.

That was not enough. In the clean-clone CI run of fc9ebb9 a whole run took 54 minutes of CPU and
the seven runs 377 minutes, twice the CI budget. The CI run of 8cc50b6 failed after 68
minutes with only its pending list in the printed tail; a whole run at the default tolerances
beside six others here did not finish within the bench's 60-minute limit, which is the likely
cause but was not confirmed. In 3 us stretches of the whole deck at tt (`rusage all`), a fifth of
the time points were rejected by truncation error and the device load took three quarters of
the time. A relative tolerance of 3e-3 and a charge tolerance of 0.1 pC took the stretch from 385
to 201 s of CPU, a 1 ns step ceiling and 10 ns noise steps to 141 s; method gear, a larger
iteration limit and trtol did not help. The looser tolerances moved the period of the noiseless
slow loop at tt by 0.05 %.

In the clean-clone run of 25025a7 a whole run still took 28 minutes of CPU, eight in parallel, and
.ci/run 232 minutes. With the ring's time points fixed by the step ceiling, each time point takes
about nine Newton iterations, with or without the logic, the clock or the noise. ngspice's device
bypass took the 3 us stretch from 97 to 48 s, but it moved the period of the noiseless slow loop at
tt and code 14 from 509.8 to 493.8 ns with the looser tolerances, and to 350.1 ns with the default
ones, so it is not used. A charge tolerance of 1 pC or a relative tolerance of 5e-3 gave no more.

Cause and fix. 6 us stretches of the whole deck at tt were run with `rusage all`, each with one
part removed (decks from the sign-off's whole run, ngspice alone, one thread):

| deck | accepted points | Newton iterations | CPU (s) |
|---|---|---|---|
| as run | 14,620 | 169,930 | 404 |
| no injected noise | 11,156 | 147,940 | 345 |
| no logic (trim held at code 15) | 13,453 | 166,918 | 386 |
| no noise, no logic | 9,941 | 148,484 | 345 |
| no noise, no logic, no clock pulse | 7,199 | 130,097 | 243 |
| the same without the ring | 6,029 | 14,361 | 31 |
| as run, the clock a 32 MHz sine | 10,644 | 154,590 | 246 |

The ring causes nine tenths of the Newton iterations: its edges are crossed in 1 ns steps, and a
plain five-stage ring of the kit's devices alone takes 13 to 17 iterations a point too. itl4 = 4, 30
and 100 gave the same count (a copy of ngspice's source read here raises the limit to at least 100),
and smaller steps gave more iterations in all (0.2 ns: 65,286 against 53,926 for the ring alone over
2 us). Device load is three quarters of the time of an iteration. The clock pulse, though, was the
largest part that the bench itself chose: its four breakpoints a period each cut the step. The
reference is now a 32 MHz sine from 0 V, whose crossings of vdd/2 the bridge passes to the logic
within one time step; the sine took the stretch from 404 to 246 s. A counter of slow edges in the
bench's own XSPICE gates ends the run after the last edge that the figures read, at about 19 us in
place of 23. The whole run at tt (`signoff sim signoff/trng.toml whole --corner tt --samples 0`)
took 821 s of CPU alone on the machine, where a whole run in the CI runs of 25025a7 and c895ac8 took
1,600 to 1,700 s of wall time beside the other runs, stopped at 19.18 us, and gave code 15, 13
periods to ready, 2.02 MHz, 10 bit edges and 0.49 mW, against 15, 13, 2.02 MHz, 9 edges and 0.49 mW
in the CI run of c895ac8.

In the clean-clone CI run of 8ecef5f .ci/run took 34.7 minutes and 194 minutes of CPU, and the seven
whole runs 157 minutes of wall time against 187 before, 22 minutes each beside the other runs
against 14 alone. The first counter was cleared whenever ready went low, and in the 16 slow periods
after ready first rose it dropped for one two-period window six times in the seven runs: twice at
ff_hot (13.6 and 17.4 us) and in tt sample 1 (11.4 and 15.2 us), once in tt samples 2 and 4. ff_hot
and sample 1 went on to 23 us, and samples 2 and 4 stopped at 20.9 and 20.2 us. The counter now
starts at the first ready after reset and keeps counting, and stops the run 30 ns after the 18th
slow edge, one past the last edge read. The whole run at ff_hot with it stopped at 19.26 us, took
822 s of CPU and gave the figures of the CI run of 8ecef5f. The dropped windows belong to the count
noise of P1 and C2, which the model now counts (doc/design_review.rst, M2).

The model, logic and flow benches and their two faults took CI to 31.7 minutes and 200 minutes of
CPU in the clean-clone run of 803643a, at the budget. The jitter bench was the next largest cost.
Its slow loop keeps oscillating in reset, so each of its runs found the operating point by
ngspice's transient op of 10 us, as the model bench's did (doc/failures_model.md). Stopping each
slow-loop run at 4.0 us in place of 5.8 us, one rise past the last one read, left the jitter bench
at tt at 258 s of CPU run alone (`signoff sim signoff/trng.toml jitter --corner tt`), and a 4 us
transient op then took it to 144 s. The figure moved from 1.23343 to 1.23342 and then 1.23323 fast
periods, and the period at code 14 from 509.76 to 509.70 ns.

## Slope of one ramp

The jitter bench took the slope from the first full ramp after the loop had settled, whichever way
it ran. The pump's source and sink differ, so the rising and falling ramps differ by about 1.4 % at
ff_hot. With the shorter transient op the loop started in another phase, the first ramp changed
sense, and the clean-clone CI run of 3dde968 gave 1.2094 fast periods at ff_hot against 1.2258
before (slopes of 0.6601 and 0.6513 mV/ns at the same code and period). The bench now takes the mean
of the first rising and the first falling ramp, which gave 0.6557 mV/ns and 1.2175 fast periods
(`signoff sim signoff/trng.toml jitter --corner ff_hot`).

## Supply rejection

The worst of 20 samples at tt fell from 45.5 dB on the schematic to 39.1 dB extracted (sample 10,
psrr bench), 35.0 dB at ss_cold and 39.8 dB at ff_hot. On sample 10 a quiet supply on the mirror
alone gives 43.2 dB and on the amplifier core alone 44.1 dB, so both drawn cells add supply
coupling that the schematic did not have. The first attempt, four times the bypass of the core's
PMOS bias and four more picofarads on the common-mode reference, moved the figure by less than
0.4 dB. The second attempt lengthened the two sections of the mirror's supply filter from 6 k to
9 k in the schematic and in the mirror's script, which moves the filter pole from about 170 kHz to
about 110 kHz and leaves the gate capacitors as drawn. The worst of 20 samples became 41.1 dB at
tt (sample 10), 36.5 dB at ss_cold and 41.1 dB at ff_hot (psrr bench, `--samples 20` at each
corner), so the row is met at tt, where it is judged. The mirror's noise density at np stayed
233 to 252 nV/rtHz (`signoff run signoff/noise_mirror.toml`), and the filter drops about 65 mV
more at ss_cold. What remains at ss_cold is the amplifier core's own coupling.
