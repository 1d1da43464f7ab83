# komora-jitter datasheet

komora-jitter is a true random number generator macro for a Bluetooth Low Energy radio SoC on
SKY130. It delivers one raw bit on each rising edge of a 2 MHz relaxation clock, 2 Mb/s in all,
without post-processing. The bit is the level of a ring oscillator near 100 MHz at the instant of
the slow edge. The slow clock's triangle carries amplified device noise, so its period jitter is
more than one period of the ring and the sampled phase is random.

## Design

A high-noise current mirror (short channel, wide device, 0.25 uA reference, ratio about 20) drives
its output noise current into res_high_po loads at np and nn. A fully differential folded-cascode
amplifier with a differential-pair CMFB amplifier amplifies np - nn by about 10 in a resistive
loop, after cap_mim coupling that keeps the mirror's DC mismatch out of the outputs ap and an.

The charge pump charges two 5 pF cap_mim_m3_1 capacitors (tp and tn) with Ip = I_u (14 + code),
I_u = ib/10, where code is the 5-bit trim. Four matched res_high_po resistors sum the amplified
noise onto the triangle, sp = (tp + ap)/2 and sn = (tn + an)/2. A differential hysteresis
comparator reverses the pump at +-V_H, so the slow period is T = 4 V_H/S + 4 t_d, where S is the
slope at sp - sn and t_d the comparator delay. The triangle turns where the noisy comparator
trips, so the noise of each crossing also moves the next ramp, and the edge times accumulate the
jitter. With E = sqrt(2) sigma_v/S for the noise sigma_v at sp - sn, one period carries sqrt(3) E
and a two-period calibration window sqrt(7) E.

A five-stage current-starved ring, divided by two so that its duty stays near 50 %, drives the D
input of a transistor-level master-slave flip-flop clocked by the slow clock. A bias block takes
the 1 uA input current into a long-channel diode and copies it to every block as cascoded
currents.

The calibration logic trng_cal runs on the 32 MHz reference clock. It counts reference cycles over
two slow periods and binary-searches the trim toward 32 counts, then raises ready. During the search
it holds mute high, which shorts ap to an, so the search is deterministic.

```
ibias 1 uA -> trng_bias --> cascoded bias currents to every block
                  |
   noise_mirror (np, nn) -C_c-> noise_amp (gain 10, CMFB) -> (ap, an)
                                                                 | R_sum
   trng_cal - trim[4:0] -> triangle (charge pump, 5 pF, tp/tn) -R_sum-> (sp, sn)
      ^        mute ---------> (ap to an)                            |
      | slow                   ^ up / dn                             |
      |                        +-------- comparator (hysteresis) <---+
      +------------------------------------- slow -> sampler clock
   ring (5 stages, divided by 2) -- fast -> sampler D -> bit
```

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, shared with the radio |
| vss | ground | |
| ibias | input | 1 uA bias current into the pin, from a source of at least 100 Mohm |
| clk | input | 32 MHz reference clock of trng_cal |
| rst | input | analog reset, active high, which precharges the triangle and the amplifier's coupling nodes |
| rst_n | input | reset of trng_cal, active low and asynchronous, released with rst |
| slow | output | slow clock of about 2 MHz after calibration, whose rising edge latches the raw bit |
| bit | output | raw bit, valid 1 ns after the rising edge of slow |
| ready | output | calibration done and the last count window in range |
| trim[4:0] | output | trim code found by the search, for test |

mute connects trng_cal to the core inside the macro.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| bias current ibias | | 1.0 | | uA |
| reference clock clk | | 32 | | MHz |
| reset hold after the supply ramp | 3.2 | | | us |
| supply tone at 2 MHz that the entropy figure holds | | | 20 | mV |

## Calibration timing

The trim starts at 10000 at reset release. trng_cal synchronises slow with two flip-flops and loads
the synchronised level at release, so a slow clock that is already high is not taken as an edge.
Each window runs from a rising slow edge to the second one after it and decides one bit of the
trim, most significant first, keeping the bit while the count is 32 or more. The new trim is
applied at the edge that closes a window, which also opens the next one. One more window verifies
the final code. ready, trim and mute change 2 to 3 reference cycles after the slow edge that
closes a window. Reset release to ready takes one period to the first edge, ten periods for the
search and two for the verification, 13 slow periods or about 6.5 us. Depending on where the
release falls against the slow clock, ready can come one period later, and the model gives 13
periods in about 90 % of resets and 14 in the others. mute falls when ready rises.

After ready, each window's count must lie in 30 to 35. ready falls at the close of a window whose
count is below 30, and as soon as a running count passes 35, so a slow clock that stops drops it.
The counter saturates at 127 and never wraps.

## Minimum reset time

The noise chain must settle before calibration uses the triangle, so rst and rst_n must stay
asserted at least 3.2 us after the supply ramp. In reset the amplifier's coupling nodes are
precharged to its sensed output common mode and the mirror's ports follow its own node. With a
1.7 us hold the startup bench finds the chain settled 1.87 to 1.91 us after a 1 us ramp at tt,
ss_cold and ff_hot on the schematic, and 1.92 to 1.99 us at three of the four crossings with the
drawn cells extracted. The slowest crossing (slow transistors, -40 C, 1.62 V, low resistors) needs a
2.7 us hold and then settles 2.92 us after the ramp (doc/crossings.md), and the minimum adds 0.5 us
to that hold. The whole-circuit runs of the results hold reset 2.2 us, the corners' 1.7 us plus
0.5 us.

## Ready drops

Once the noise is back, the count of a window is noisy (sqrt(7) E), so a window can leave 30 to 35
and ready drops for that window. The host must treat ready as follows:

- A raw bit is latched at every rising edge of slow. A bit counts only while ready is high.
- When ready falls, the bits latched at the last two rising edges of slow before the fall are
  discarded, as is every bit latched while ready is low. A window whose count is below 30 drops
  ready 2 to 3 reference cycles after its closing edge. A window whose running count passes 35
  drops ready 39 reference cycles after its opening edge, which for a window of 36 to 38 counts
  is just after its closing edge. Either way the two discarded bits cover the bad window.
- ready returns only at the close of a later window whose count lies in 30 to 35. Collection
  resumes with the first bit latched after ready returns.
- If ready stays low for 8 slow periods (4 us), the host asserts reset and the macro calibrates
  again. A stopped slow clock leaves ready low.

## Results

All figures below come from `bash .ci/run` on a clean clone of 07dd5f2, which runs `signoff run`
on signoff/trng.toml, signoff/noise_amp.toml and signoff/noise_mirror.toml, except the rows of the
model bench, which come from `signoff sim signoff/trng.toml model --corner CORNER` on f3f7f72
(one corner at a time), and rows that name another run. *Extracted* means that the noise amplifier's two leaves and the high-noise mirror are
simulated from their extracted layout (capacitance only) and the triangle, the comparator, the
ring, the sampler and trng_bias from their schematics with junction areas and estimated wire
loads. *Model* means the Python jitter model of the model bench, which takes its parameters from
its own block simulations of the extracted core at the same corner. The jitter figures are
estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in
a transient.

| quantity | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| slow clock after calibration (MHz) | 1.8 to 2.2 | 2.02 | 2.01 | 2.09 | whole, extracted |
| final trim code | 4 to 27 (review R1) | 15 | 16 | 15 | whole, extracted |
| reset release to ready (slow periods) | at most 14 | 13 | 13 | 13 | whole, extracted |
| raw-bit changes in 16 slow periods after ready | at least 2 | 10 | 7 | 6 | whole, extracted |
| supply power (mW) | at most 2.0 at tt | 0.49 | 0.43 | 0.57 | whole, extracted |
| slow-period jitter over the fast period (rms) | at least 1.0, stretch 1.5 | 1.23 | 1.28 | 1.22 | jitter, extracted, estimate |
| slow-period jitter (ns rms) | | 11.4 | 13.0 | 10.3 | jitter, extracted, estimate |
| noise at sp - sn, 200 kHz to 100 MHz (mV rms) | | 4.72 | 4.81 | 4.80 | jitter, extracted, estimate |
| ring period (ns) and duty at the sampler (%) | | 9.31, 50.3 | 10.21, 50.3 | 8.49, 50.3 | model bench, schematic |
| hysteresis V_H (mV) and comparator delay (ns) | | 71.4, 5.7 | 60.0, 8.7 | 81.6, 5.8 | model bench, schematic |
| phase margin, differential and common-mode loop (deg) | at least 55 | 89.1, 86.6 | 114.6, 87.1 | 73.1, 87.9 | loop, extracted |
| phase margin in reset (deg) | at least 55 | 99.8, 68.6 | 92.3, 73.0 | 103.0, 69.7 | loop, extracted |
| supply rejection at 2 MHz, worst of 20 samples (dB) | at least 40 at tt | 41.1 | 36.5 (1) | 41.1 (1) | psrr, extracted |
| noise chain settled after the supply ramp (us) | at most 2.0, unmet | 2.7 | 10.1 | 8.6 | startup, extracted |
| raw-bit entropy with a 20 mV tone at 1.99 MHz (bits) | at least 0.997, stretch 0.999 | 0.99998 | 0.99998 | 0.99999 | model, 10^6 bits |
| raw-bit entropy with white noise alone (bits) | | 0.99998 | 0.99998 | 0.99998 | model, 10^6 bits |
| bias and lag-1 correlation | | 0.0025, -0.0010 | 0.0026, -0.0026 | 0.0021, -0.0017 | model, 10^6 bits |
| calibrated period, model against transistors (%) | at most 5 | 0.25 | 1.54 | 2.12 | model |
| resets ready within 14 slow periods (%) | at least 99 | 100 | 100 | 100 | model, 10,000 resets |
| resets ready within 13 slow periods (%) | | 90.5 | 90.7 | 90.4 | model, 10,000 resets |
| windows after ready that drop ready (%) | | 0.99 | 2.42 | 0.84 | model, 80,000 windows (2) |
| trng_cal testbench failures and unknown outputs | 0 and 0 | 0, 0 | | | logic, RTL in Icarus |
| trng_cal setup slack at the slow and hold slack at the fast Liberty corner, 5 % derate (ns) | at least 0 | 23.98, 0.225 | | | flow |
| trng_cal routing violations | 0 | 0 | | | flow |
| trng_cal power (mW), cells and area (um2) | | 0.077, 107, 1,309 | | | flow, typical Liberty |

(1) The psrr row holds its 20 samples at tt. The ss_cold and ff_hot figures come from the psrr
bench with `--samples 20` at each corner on the present drawn core (doc/failures_extraction.md,
Supply rejection), and ss_cold misses 40 dB.

(2) The whole bench, with seeded noise injected at np and nn, dropped ready in 6 of the 56
two-period windows that followed the first ready over its seven runs. The model's rate would make
that outcome unlikely, and the difference is open.

The model's entropy is taken from bias and lag-1 correlation as the entropy rate of a first-order
Markov chain fitted to the stream, without post-processing. The monobit and runs tests flag the raw
stream at every corner, because a duty of 50.3 % is a real bias over 10^6 bits. Note that the
supply tone moves the comparator's offset and so modulates every half period deterministically,
which this estimate counts as randomness. With the amplified noise lost (the model bench at tt on
a copy with the sn summing resistor tied to ap), the entropy with the tone still read 0.9975 bits
while the white-noise entropy fell to 0.970 bits, so the jitter row and the white-noise entropy are
the figures that show a loss of noise (doc/design_review.rst, M1).

| drawn cell | area (um2) |
|---|---|
| noise_amp_core | 5,820 |
| noise_amp_network | 43,783 |
| noise_mirror | 99,408 |
| trng_cal, routed die (70 x 70 um) | 4,900 |

## Curves

The curves are drawn by `make curves` (doc/curves.py) from the run folders of the CI run named
above, and the model's curve from those of the model runs named there. The layout pictures of the drawn cells come from `make plots` and that of trng_cal from the
flow's own routing picture in the same run.

![Triangle at sp - sn and the slow clock at tt, final code, noiseless](triangle.png)

![Noise density at sp - sn and at np over the corners, with np loaded by the amplifier's input](noise_density.png)

![Jitter estimate and final trim code of the jitter bench over the corners](corners.png)

![Model entropy and bias over the corners](model.png)

| cell | picture |
|---|---|
| noise_amp_core | ![noise_amp_core](layout_noise_amp_core.png) |
| noise_amp_network | ![noise_amp_network](layout_noise_amp_network.png) |
| noise_mirror | ![noise_mirror](layout_noise_mirror.png) |
| trng_cal | ![trng_cal](layout_trng_cal.png) |
