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
| rst | input | analog reset, active high; precharges the triangle and the amplifier's coupling nodes |
| rst_n | input | reset of trng_cal, active low; released with rst |
| slow | output | slow clock, about 2 MHz after calibration; a raw bit is latched on each rising edge |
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
| reset hold after vdd reaches 1.62 V | 10 | | | us |
| supply tone at 2 MHz that the entropy figure holds | | | 20 | mV |

## Calibration timing

The trim starts at 10000 at reset release. trng_cal synchronises slow with two flip-flops and loads
the synchronised level at release, so a slow clock that is already high is not taken as an edge.
Each window runs from a rising slow edge to the second one after it and decides one bit of the
trim, most significant first, keeping the bit while the count is 32 or more. The new trim is
applied at the edge that closes a window, which also opens the next one. One more window verifies
the final code. ready, trim and mute change 2 to 3 reference cycles after the slow edge that closes a
window. Reset release to ready takes one period to the first edge, ten periods for the
search and two for the verification, 13 slow periods or about 6.5 us. mute falls when ready rises.

After ready, each window's count must lie in 30 to 35. ready falls at the close of a window whose
count is below 30, and as soon as a running count passes 35, so a slow clock that stops drops it.
The counter saturates at 127 and never wraps.

## Minimum reset time

The noise chain must settle before calibration uses the triangle. rst and rst_n must stay asserted
at least 10 us after vdd reaches 1.62 V. The whole-circuit runs hold reset 4 us after the supply
ramp at the three corners; the slowest crossing corner (slow transistors, -40 C, 1.62 V, low
resistors) needed 9.2 us for the noise amplifier to settle after the ramp.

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

RESULTS

## Curves

CURVES
