# komora-jitter datasheet

komora-jitter is a true random number generator macro for a Bluetooth Low Energy radio SoC on
SKY130. It delivers one raw bit on each rising edge of a 2 MHz relaxation clock, 2 Mb/s in all,
without post-processing. The bit is the level of a ring oscillator near 100 MHz at the instant of
the slow edge. The slow clock's triangle carries amplified device noise, so its period jitter is
more than one period of the ring and the sampled phase is random.

## Design

A high-noise current mirror (short channel, wide device, 0.25 uA reference, ratio about 20) drives
its output noise current into res_high_po loads at np and nn. A fully differential folded-cascode
amplifier with a common-source output stage and a differential-pair CMFB amplifier amplifies
np - nn by about 10 in a resistive loop, after cap_mim coupling that keeps the mirror's DC mismatch
out of the outputs ap and an. Its outputs reach ap and an through 4 kohm. While mute is high a PMOS
shunt across nine tenths of each feedback resistor drops the gain to about 1, and the core switches
in Miller capacitance, so the loop, its DC and its output impedance stay nearly the same.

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
it holds mute high, which cuts the amplified noise to about a tenth, so the search is close to
deterministic.

```
ibias 1 uA -> trng_bias --> cascoded bias currents to every block
                  |
   noise_mirror (np, nn) -C_c-> noise_amp (gain 10, CMFB) -> (ap, an)
                                                                 | R_sum
   trng_cal - trim[4:0] -> triangle (charge pump, 5 pF, tp/tn) -R_sum-> (sp, sn)
      ^        mute ---------> noise_amp (gain about 1)              |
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
precharged to its sensed output common mode and the mirror's ports follow its own node. With the
drawn cells extracted and a 1.7 us hold, the startup bench finds the chain settled 1.915 and 1.935
us after a 1 us ramp at tt and ff_hot and 1.92 to 1.99 us at three of the four crossings, while
ss_cold needs a 1.8 us hold and then settles 2.06 us after the ramp. The slowest crossing (slow
transistors, -40 C, 1.62 V, low resistors) needs a 2.7 us hold and then settles 2.92 us after the
ramp (doc/crossings.md), and the minimum adds 0.5 us to that hold. The whole-circuit runs of the
results hold reset 2.2 us.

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

The trim holds the slow clock at the supply where calibration ran, and a supply change of about
560 mV after ready (2 of 32 counts at the dc pushing of 0.0112 % per mV at ff_hot, more at tt and
ss_cold), which is beyond the 1.62 to 1.98 V range, takes the window count out of 30 to 35, so
ready drops and the host resets.

## Results

All figures below come from `bash .ci/run` on a clean clone of ebe223d, which runs `signoff run`
on signoff/trng.toml, signoff/noise_amp.toml and signoff/noise_mirror.toml, except rows that name
another run. *Extracted* means that the noise amplifier's two leaves and the high-noise mirror are
simulated from their extracted layout (capacitance only) and the triangle, the comparator, the
ring, the sampler and trng_bias from their schematics with junction areas and estimated wire loads.
*Model* means the Python jitter model of the model bench, which takes its parameters from its own
block simulations of the extracted core at the same corner. The jitter figures are estimates from
.noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.

| quantity | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| slow clock after calibration (MHz) | 1.8 to 2.2 | 2.03 | 1.97 | 2.07 | whole, extracted |
| final trim code | 4 to 27 (review R1) | 15 | 15 | 15 | whole, extracted |
| reset release to ready (slow periods) | at most 14 | 13 | 13 | 13 | whole, extracted |
| raw-bit changes in 16 slow periods after ready | at least 2 | 10 | 9 | 8 | whole, extracted |
| supply power (mW) | at most 2.0 at tt | 0.60 | 0.52 | 0.69 | whole, extracted |
| slow-period jitter over the fast period (rms) | at least 1.0, stretch 1.5 | 1.34 | 1.24 | 1.45 | jitter, extracted, estimate (3) |
| slow-period jitter (ns rms) | | 12.5 | 12.7 | 12.3 | jitter, extracted, estimate (3) |
| noise at sp - sn, 200 kHz to 100 MHz (mV rms) | | 4.92 | 4.80 | 5.23 | jitter, extracted, estimate (3) |
| muted noiseless period against the unmuted one (%) | at most 0.3 | 0.118 | 0.040 | 0.116 | jitter, extracted (3) |
| count noise in mute (reference cycles rms) | at most 0.2 | 0.171 | 0.160 | 0.171 | jitter, extracted, estimate (3) |
| slow-period modulation by a supply tone near 2 MHz (peak % per mV) | at most 0.02 | 0.0024 | 0.0072 | 0.0033 | jitter, extracted (3) |
| dc supply pushing of the slow period, final code, +-50 mV (% per mV) | | 0.0073 | 0.0002 (4) | 0.0112 | loop deck, extracted (4) |
| phase margin, differential and common-mode loop (deg) | at least 55 | 90.9, 68.8 | 114.4, 76.6 | 72.2, 59.8 | loop, extracted (5) |
| phase margin in reset, mute low or high (deg) | at least 55 | 96.6, 69.3 | 115.8, 77.2 | 86.2, 61.4 | loop, extracted (5) |
| phase margin with mute high (deg) | at least 55 | 89.4, 78.5 | 91.4, 87.3 | 72.8, 71.6 | loop, extracted (5) |
| phase margin at -40 C, worse of 1.62 and 1.98 V (deg) | at least 55 | 94.5, 67.1 | 114.4, 76.6 | 73.8, 57.4 | loop, extracted (5) |
| step of ap - an at mute release, worst of 20 samples (of the noise rms) | at most 1 | 0.93 | | | release, extracted (5) |
| supply rejection at 2 MHz, worst of 20 samples (dB) | at least 40 | 48.3 | 32.7, unmet | 47.2 | psrr, extracted (5) |
| noise chain settled after the supply ramp, 1.7 us hold (us) | at most 2.0 | 1.92 | not settled, unmet (1) | 1.935 | startup, extracted (5) |
| closed-loop gain (dB) and band (MHz) of the noise amplifier | at least 19 | 19.84, 10.2 | 19.83, 8.7 | 19.84, 12.1 | amp_gain, extracted (5) |
| noise density at np, 1 MHz (nV/rtHz) | at least 225 | 242.0 | 254.6 | 236.7 | mirror_density, extracted |
| raw-bit entropy with a 20 mV tone at 1.99 MHz (bits) | at least 0.997, stretch 0.999 | 0.99998 | 0.99997 | 0.99997 | model, 10^6 bits |
| raw-bit entropy with white noise alone (bits) | | 0.99998 | 0.99996 | 0.99997 | model, 10^6 bits |
| bias and lag-1 correlation | | 0.0027, 0.0008 | 0.0031, 0.0004 | 0.0029, -0.0022 | model, 10^6 bits |
| calibrated period, model against transistors (%) | at most 5 | 0.56 | 1.16 | 1.15 | model |
| resets ready within 14 slow periods (%) | at least 99 | 100 | 100 | 100 | model, 10,000 resets |
| resets ready within 13 slow periods (%) | | 90.6 | 90.7 | 90.5 | model, 10,000 resets |
| windows after ready that drop ready (%) | | 1.25 | 2.08 | 0.67 | model, 80,000 windows (2) |
| trng_cal testbench failures and unknown outputs | 0 and 0 | 0, 0 | | | logic, RTL in Icarus |
| trng_cal setup slack at the slow and hold slack at the fast Liberty corner, 5 % derate (ns) | at least 0 | 23.98, 0.225 | | | flow |
| trng_cal routing violations | 0 | 0 | | | flow |
| trng_cal power (mW), cells and area (um2) | | 0.077, 107, 1,309 | | | flow, typical Liberty |

(1) With a 1.8 us hold a scratch copy of the ss_cold run settles 2.06 us after the ramp. The
datasheet's 3.2 us minimum reset covers it.

(2) The seven whole runs (tt, ss_cold, ff_hot and four mismatch samples at tt) dropped ready in
none of their 56 windows after ready. The model's shares expect 0.72 drops, p = 0.65 by
benches/drop_share.py, so the two agree.

(3) From the jitter bench in `bash .ci/run` on a clean clone of c65a032, with the PTAT hysteresis
of the comparator (doc/hysteresis.md) and 1.8 kohm of common-mode degeneration. The whole-circuit
and model rows are still those of the CI run of ebe223d, which had the supply-following hysteresis
and 0.9 kohm.

(4) Noiseless runs of benches/jitter_loop.sp at the final code, mute low, with the supply 50 mV
below, at and above the corner's, on scratch copies of the decks of the jitter runs of b3495a5; the
slope is that of the two outer runs (doc/hysteresis.md, Supply). At ss_cold the middle run lies
0.18 % off their line, so the slope there is within the scatter of the runs.

(5) From `signoff sim signoff/trng.toml BENCH --corner CORNER` (psrr and release with `--samples
20`) and `signoff sim signoff/noise_amp.toml amp_gain` at each corner, on the commit that brought in
the 1.8 kohm degeneration of the common-mode pair and the loop bench biased from trng_bias
(doc/failures_amplifier.md).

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
| noise_amp_core | 20,485 |
| noise_amp_network | 61,977 |
| noise_mirror | 154,692 |
| trng_cal, routed die (70 x 70 um) | 4,900 |

## Curves

The curves are drawn by `make curves` (doc/curves.py) from the run folders of the CI run named
above. The layout pictures of the drawn cells come from `make plots` and that of trng_cal from the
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
