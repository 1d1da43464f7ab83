# Design failures of the noise amplifier with an output stage

The amplifier is a folded cascode with an NMOS common-source second stage, PMOS current-source loads
and Miller compensation with a nulling resistor. Its closed-loop output impedance is a few hundred
ohms at 2 MHz, so the summing network sees nearly the same source at ap and an whatever the mute
does. This note records what failed on the way there, with cause and fix, and the figures that are
still short. Figures are schematic. `loop`, `psrr`, `startup` and `jitter` name `signoff sim
signoff/trng.toml BENCH --corner CORNER --schematic` (with `--at mute=1` for the muted loop and
`--samples 20` for psrr), `amp_gain` names the same command on benches/blocks.toml, all on commit
74c7a80. Scratch decks were copies of the named benches run by ngspice with the header, seeds and
cell netlists that signoff writes into its run folders.

## Results

| figure | limit or goal | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| phase margin, differential / common mode | at least 65 deg on the schematic | 102.3 / 73.0 | 118.6 / 79.7 | 86.6 / 65.7 | loop |
| the same in reset | at least 65 deg | 109.2 / 73.0 | 134.0 / 80.9 | 97.5 / 65.9 | loop |
| the same with mute high | at least 65 deg | 93.9 / 72.9 | 110.3 / 79.5 | 76.4 / 65.9 | loop, --at mute=1 |
| the same with mute high, in reset | at least 65 deg | 109.2 / 73.0 | 134.0 / 80.9 | 97.5 / 65.9 | loop, --at mute=1 |
| source impedance at ap, unmuted / muted, 2 MHz | change at most 2 kohm | 4.23 / 4.21 k | 4.64 / 4.62 k | 3.77 / 3.75 k | scratch amp_gain with a current into ap and an |
| the same at 10 MHz | change at most 2 kohm | 4.32 / 4.00 k | 4.76 / 4.52 k | 3.80 / 3.39 k | the same |
| closed-loop gain | at least 19 dB | 19.75 | 19.72 | 19.76 | amp_gain |
| closed-loop band | at least 8 MHz | 10.9 | 8.7 | 14.2 | amp_gain |
| supply rejection of the amplifier path, worst of 20 | at least 54 dB | 55.7 | 54.2 | 54.5 | scratch psrr, amplifier alone on the rippled supply |
| supply rejection, whole bench, worst of 20 | at least 40 dB (46 dB budget) | 51.1 | 50.1 | 49.0 | psrr |
| output offset of ap - an, 20 samples | under 9 mV | -3.6 to 2.8 mV | -3.5 to 2.8 mV | -3.7 to 2.9 mV | psrr |
| slow period muted against unmuted, final code | within 0.3 % | +0.01 % (code 14) | +0.08 % (code 16) | +0.02 % (code 14) | scratch jitter_loop, periods 50 to 60 |
| sqrt(14) sigma_mute / S | at most 0.2 cycles of 31.25 ns | 0.178 | 0.149 | 0.190 | scratch whole_noise, mute high, S from jitter |
| jitter | at least 1.0 fast periods | 1.277 | 1.269 | 1.293 | jitter |
| supply current of noise_amp | at most 300 uA | 231 uA | | | scratch operating point |
| start-up, reset released 1.5 us after the ramp | at most 2.0 us | 10.1 (missed) | 10.3 (missed) | 9.7 (missed) | startup |

The source impedance includes the 4 kohm series resistor, so the amplifier's own closed-loop output
impedance is a few hundred ohms up to 10 MHz. The periods are means over periods 50 to 60 after
reset release, 25 to 30 us. Over periods 3 to 13 the muted period is 0.03 % long at tt, 0.32 % long
at ss_cold and 0.07 % short at ff_hot, see Start-up. Muted, sigma at sp - sn is 0.86, 0.65 and 1.06
mV against 4.85, 4.75 and 5.20 mV unmuted.

## The mute cannot sit at ap and an

The mute first shorted ap to an through a transmission gate behind series resistors. Both nodes rest
at the output common mode, 0.97 V at ss_cold, where the NMOS half has 0.65 V of gate drive against a
threshold of 0.94 V with body effect, and the PMOS half 0.98 V against 1.09 V. A gate of 48 um PMOS
and 8 um NMOS measured 8.9 kohm at ss_cold (operating point, mute high), and 20 dB of attenuation
within a 2 kohm change of source impedance needs about 450 ohm there. No width that fits does this.
The mute therefore opens the path from each mirror output to its coupling capacitors, where np and
nn sit near 0.36 V and an NMOS switch conducts well. The loop keeps its feedback from outp and outn
and its DC, and the outputs keep driving ap and an. In reset the switches stay closed, so the
coupling capacitors are precharged against the mirror.

A 2 Mohm resistor across each switch first held the open plate at the DC of np. It loaded np with
its own capacitance and let the amplifier's input noise through at a noise gain set by that
capacitance, so the muted count noise was 0.215 cycles at ff_hot (scratch whole_noise, code 14).
Without the resistor and with the feedback capacitors raised from 20 to 22 fF it is 0.190 cycles
there (0.201 with the resistor kept), and the muted phase margin at ff_hot is 76.4 deg. The plate
floats only after reset, and the switch leaks femtoamperes at zero drain-source voltage.

## Latch at the rail with an inverting second stage

With a fixed top current in the folded cascode, the operating point went to the first-stage outputs
at the rail and both outputs at 4 mV (operating point at tt). The input common mode equals the
output common mode through Rf, so with the outputs low the input pair is off, the top current has
nowhere to go but the first-stage outputs, and the inverting second stage holds the outputs low. The
whole top current now comes from the common-mode feedback devices, so with the pair off and the
outputs low the sinks win and pull the first stage down.

## Common-mode loop faster than the differential loop

The common-mode feedback must be able to remove at least the pair current, so its transconductance
is near that of the input pair while the differential loop has a feedback factor near 0.1. With 0.15
pF of Miller capacitance the common-mode loop crossed at 97 MHz with 24 deg at tt (scratch loop). A
capacitor from cms to vss (0.25 pF against 34 fF from each output) sets the sensed common mode to
about 0.4 of the output's at the crossover, and degeneration in the sources of the feedback pair takes a
few more degrees. Larger capacitors in the same ratio moved their lag toward the crossover in reset
(59.0 deg at ff_hot with 0.2 pF and 1.25 pF), so the ratio is kept with small ones.

## Common-mode margin with fast transistors at -40 C

With fast transistors, low passives, -40 C and either supply, the common-mode loop crossed at
44 MHz with 55.1 degrees (1.98 V) and 55.0 degrees (1.62 V), against 33 MHz and 58.2 degrees at
ff_hot, once benches/loop.sp took its bias from trng_bias as trng_core does (55.8 degrees with its
former ideal sinks). The feedback pair's gm rises at -40 C and the crossover with it. The loop
bench ran only at the three corners, none of them fast and cold, so it was missed; the rows
pm_diff_cold_deg and pm_cmfb_cold_deg now run it at -40 C and 1.62 and 1.98 V at each corner.

Each attempt was judged against the listed misses that the common-mode loop moves: supply
rejection at ss_cold (sample 10) and at ss_cold_rc_low, and the start-up at ss_cold, read with a
1.8 us hold where the bench's 1.7 us never settles, and as the input common-mode error 6 us after
the ramp with the bench's hold. Scratch runs on b3495a5's extraction with the sizes edited into the
merged netlists and schematics, except the last row, which is the drawn cell.

| change | margin, ff -40 C, 1.98 / 1.62 V (deg) | margin, ss_cold_rc_low (deg) | psrr ss_cold (dB) | psrr ss_cold_rc_low (dB) | start-up ss_cold, 1.8 us hold (us) / error (mV) | kept |
|---|---|---|---|---|---|---|
| none | 55.1 / 55.0 | 54.0 | 32.0 | 20.4 | 2.06 / -11.3 | |
| ccmg 0.29 to 0.34 pF | 57.9 / 57.8 | 56.8 | 30.9 | | 4.74 / -16.1 | no, start-up |
| ccmg to 0.37 pF | 59.2 / 59.2 | 58.2 | 30.3 | 20.5 | | no, psrr |
| feedback tail 12 fingers, diodes 3 | 69.6 / 69.7 | | 35.0 | 12.6 | | no, psrr at rc_low |
| the same, pair 4 um | 68.0 / 67.8 | 67.2 | 32.7 | 16.6 | | no, psrr at rc_low |
| degeneration 0.9 to 2.7 k | 59.6 / 59.6 | 59.0 | 33.0 | 17.4 | 2.07 / -14.2 | no, psrr at rc_low |
| 2.7 k, pair 3 to 4 um | 58.3 / 58.0 | 56.3 | 31.6 | 21.0 | 3.50 / -15.5 | no, start-up |
| 1.8 k, pair 4 um | 56.0 / 55.7 | 53.7 | 31.4 | 22.6 | 2.06 / -13.2 | no, margin |
| 1.8 k | 57.5 / 57.4 | 56.6 | 32.4 | 18.9 | 2.06 / -12.9 | |
| 1.8 k, drawn | 57.5 / 57.4 | 56.6 | 32.7 | 19.0 | 2.06 / -12.9 | yes |

The trims' gates on pcm make the largest of the loop's inner poles that was probed: 30 fF added
on pcm cost 2.0 degrees at fast and cold, 30 fF on each fold node 1.4 degrees. Wider diodes move
that pole out but cut the loop gain, and with more tail current or more degeneration the supply
rejection at ss_cold_rc_low fell, where the pair's tail already sits in triode (doc/crossings.md).
A larger ccmg lowers the crossover at every corner but loads cms, which the reset precharge
follows, and the start-up at ss_cold lost more. 1.8 kohm of degeneration was kept: 2.4 degrees at
fast and cold, 0.7 dB more supply rejection at ss_cold and the start-up bench's figure unchanged.
It costs 1.5 dB of supply rejection at ss_cold_rc_low, a listed crossing, and 1.6 mV more input
common-mode error at the end of the start-up run at ss_cold, which stays unsettled as before.

Operating points of the loop bench's runs, drawn cells extracted: at ss_cold the tail mcmtail has
108 mV across it against a vdsat of 63 mV (116 mV with 0.9 kohm), short of the 100 mV to spare of
the plan's headroom row, which it missed before too; at ss_cold_rc_low it has 28 mV with either
resistor, in triode, carrying 11.3 uA against 19.4 uA at ss_cold, and the sensed common mode sits
142 mV above vref (132 mV with 0.9 kohm).

## The triangle's capacitors in reset

In reset the triangle's precharge switches put its 5 pF on ap and an, and with 1 kohm series
resistors the common-mode margin in reset fell to 57.5 deg at ff_hot (scratch loop). The series
resistors are now 4 kohm, which gave 66.5 deg then and 65.9 deg in the final design.

## A zero-current state of the NMOS bias

The PMOS copies that feed nbias and ncas got cascodes on pcas, and pcas is pulled down by a sink on
nbias. At power-up pcas followed vdd, the copies stayed off and nbias stayed at 10 mV for the whole
start-up run. pcas is now pulled to vss in reset, and the bias filters are shorted in reset.

## Supply rejection of the amplifier path

The figure is the worst of 20 samples at 2 MHz with the amplifier alone on the rippled supply. Four
attempts:

1. The two-stage amplifier as first built gave 45.7 dB at ss_cold. The pcas sink was in triode
   at ss_cold, so the fold nodes missed the supply ripple by 30 %, the uncascoded copies put the
   supply on nbias at -47 dB, and the fold nodes, which follow vdd by design, sat on the drains of
   the input pair. The PMOS bias nodes got MIM capacitors to vdd, the copies a filtered
   gate (pbias) and cascodes, the pcas diode was made shorter and the input pair got NMOS
   cascodes. Their gate first came from two diodes, which left its current source in triode at
   ss_cold, and now sits 0.22 V above vref on the reference resistor. 48.4 dB at ss_cold.
2. In the worst sample the supply reached the mirror through trng_bias: the amplifier's bias pin
   follows vdd, and with the pin at 0.395 V at ss_cold the cascode in trng_bias passed that swing
   to the gate node that it shares with the mirror references. A 5 pF capacitor on that node
   (scratch, not in the design) gave 56.6 dB. The amplifier's pin diode was made four times
   wider, which lifted the pin to 0.475 V and removed that path, with the second-stage loads
   scaled to 256 um on pbias. 50.2 / 54.4 / 47.0 dB at ss_cold / tt / ff_hot.
3. Those loads pulled pbias toward vss through their gate-drain capacitance, so they now hang off
   a 20 uA diode of their own at 64 um. 51.4 / 55.6 / 50.3 dB.
4. In one sample at ss_cold vref was 10 % high, because the bias current from trng_bias was, and
   the common-mode feedback pair went into triode under its 0.42 V diode drains. A narrower pair
   with less degeneration stays saturated. 54.8 / 56.0 / 53.3 dB with the final network, and
   54.2 / 55.7 / 54.5 dB with the degeneration cut from 1.9 to 0.9 kohm, which costs about a
   degree of common-mode margin at ff_hot.

The margin is thin in the worst sample at ff_hot. There the output common mode follows the supply at
about -28 dB, the input common mode at -41 dB through Rf, and the mirror outputs of that sample load
the coupling capacitors unequally, so np - nn carries -70 dB. Making any one bias node ideal in a
scratch run (pbias, pload, pcas or vref) lowers the output common-mode ripple by at most 1.5 dB, so
it is the sum of several common-mode error currents against the common-mode loop gain at 2 MHz. With
the whole bench the worst samples are 51.1, 50.1 and 49.0 dB at tt, ss_cold and ff_hot, against
45.5, 42.2 and 44.1 dB before on the schematic.

## Start-up

With reset released 1.5 us after the supply ramp, the start-up bench settles at 10.1, 10.3 and 9.7
us at tt, ss_cold and ff_hot. The amplifier's bias arrives from trng_bias about 1.2 us after the
ramp, and the reference, the common-mode loop and the precharge need about 1 us more in reset.
Released at 1.5 us, the coupling nodes are left low, the input pair is starved and the input common
mode recovers through C_c (R_n + Rin + Rf), about 24 us. With reset released 3.5 us after the ramp
(scratch startup, trst = 4.5 us) tt settles 0.40 us and ff_hot 1.08 us after release. At ss_cold np
sits 0.1 V higher in reset than after it, which the precharge cannot see and which settles with the
same 24 us, so ss_cold settles only with reset held 7 us after the ramp (0.30 us after release,
against 0.39 us at tt and 0.65 us at ff_hot). The same mirror step is why the muted and unmuted
periods at ss_cold differ by 0.32 % over the first ten periods after reset release and by 0.08 %
after 25 us.


## Release step

The release row is missed by far: the step of ap - an at mute release is 3.0 to 60.3 times the output
noise rms over the 20 samples at tt (`signoff sim signoff/trng.toml release --corner tt --schematic
--samples 20` on c1f0600, sample 14 worst; 0.01 to 62.5 times on d8a7b91). The mute opens each
coupling capacitor's plate from np at reset release, so the plate keeps the charge that reset left
until the mute falls 6.5 us later. A scratch copy of the release deck on d8a7b91 read that charge
against the operating point: the reset bank leaves np - nn between 68 mV below and 46 mV above its
operating value (mean 17 mV high), because the bank, the master and the replica are copies whose own
mismatch (about 7 % each) differs from that of the output copy. The amplifier's offset, up to 4.3 mV
at its input, adds, since the precharge ties xp and xn together. The step is the gain of 10 times
this error, so a frozen plate needs the reset correct within about 1 mV, which no copy of the
output and no offset-bearing buffer can give.

With the mute held low in the same scratch deck, so that the plates stay on np and the error decays
through C_c (R_n + Rin) for the 6.5 us, ap - an still sat up to 35 mV off its operating value at
the moment the mute would fall. A mute that keeps the plates on np therefore also needs a reset
error under about 17 mV at np - nn. Four attempts, each an uncommitted variant of d8a7b91 (the
fourth with a scratch wrapper):

1. 100 k across each mute switch (C_c (R_n + R + Rin) about 4.6 us). The plate then passes np's
   noise at a gain of 900 k over 190 k: the muted noise at sp - sn rose from 0.86 to 2.54 mV at tt,
   0.509 reference cycles of count noise against 0.2 (scratch copy of the jitter bench's noise
   deck at the final code 15). The release bench gave up to 7.2 times the noise rms, 17 of 20
   samples above 1. A resistor that tracks np well under 6.5 us passes more noise still.
2. The mute switches removed and a shunt of one Rf segment (90 k) with a 4 um pmos switch across
   each Rf, so the gain from np falls to 0.9 while the loop keeps its dc and its low output
   impedance. Muted count noise 0.182 cycles at tt, but the muted differential loop has 60.0 deg at
   tt and 41.3 deg at ff_hot (scratch loop deck): the feedback factor rises from about 0.09 to 0.52,
   and the loop crosses at about 70 MHz inside the phase dip of the input node.
3. The same with 22, 44 or 220 fF across the shunt, to restore the lead. The feedback factor then
   stays high up to the amplifier's own second pole, and the loop crosses at 210 to 326 MHz with
   34, -12 and -53 deg at tt.
4. The same shunt with 0.45 or 0.8 pF of Miller capacitance switched in by the mute across each
   output stage in the core. The muted margins are 94.6 and 78.0 deg, or 101.1 and 88.4 deg, at tt
   and ff_hot. This needs the mute signal in noise_amp_core, a port that the wrapper and the loop
   bench do not have, and it still leaves the reset error above, so it was not committed.

A fix therefore takes a mute that keeps the plates on np (the Rf shunt of attempt 4, with its
compensation in the core) and a reset that brings np within about 17 mV of its operating value in
every sample, for example the bank servoed to the output copy's own node on a private R_n during
reset instead of to a replica.

### Fix: the shunt mute with its compensation

The mute switches between np, nn and the coupling capacitors are gone, so the capacitors' mirror
plates stay on np and nn through reset and mute, and the reset error keeps decaying through
C_c (R_n + Rin) for the whole mute. The mute is a 16 um PMOS shunt across the nine Rf segments next
to each output, gated from the filtered rail, which leaves one 90 k segment and drops the gain from
np to about 1. Its well sits on the output, since only a PMOS conducts at 1 V at ss_cold. A 65 fF
capacitor across the remaining segment lifts the feedback at the input node's pole, and the core
switches 0.29 pF of extra Miller capacitance with a 6.5 k nulling resistor across each output stage
while mute is high outside reset (attempt 4 above, now with the core's own mute port). The mirror
now resets np exactly (doc/failures_startup.md, np reset from a buffer of the own node).

On the schematic of 193c356 (`signoff sim signoff/trng.toml BENCH --corner C --schematic`):

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pm_diff / pm_cmfb (deg) | at least 55 | 97.6 / 74.0 | | |
| mute high, pm_diff / pm_cmfb (deg) | at least 55 | 83.4 / 79.0 | 89.4 / 90.5 | 69.5 / 70.0 |
| mute and reset high, pm_diff / pm_cmfb (deg) | at least 55 | 108.3 / 74.3 | 131.3 / 81.2 | 97.5 / 68.0 |
| release step, worst of 20 samples (of the noise rms) | at most 1 | 0.47 | | |

The jitter bench on f6ffe67 gave 1.24, 1.32 and 1.28 fast periods, a muted period 0.019, 0.110 and
0.021 % from the unmuted one, 0.172, 0.180 and 0.167 reference cycles of count noise in mute, and
0.0053, 0.0091 and 0.0012 % per mV of supply pushing at tt, ss_cold and ff_hot. The release step
is now the buffer offset of the mirror's reset and what is left of the coupling transient after
6.5 us, 4.1 to 4.9 mV against 9.0 to 12.5 mV of noise.

## Bias start-up without reset

The reset-only kick left a second operating point with nbias near 0.19 V and no current, which the
psrr bench, run without reset, found in most samples at ss_cold. A copy on pbias of an eighth of
mbias against a copy of mndiode of twice that lifts starton while nbias is low, and starton pulls
pcas down until nbias carries its current. starton then sits at 36 mV and the pull-down is off.
With the start-up removed from psrr_split sample 9 at ss_cold the deck fell into the zero-current
state again (nbias 0.19 V, 79 mV of offset).

## Transient operating point in the supply-rejection decks

The coupling capacitors leave the amplifier's inputs no dc path but Rf, so when the plain operating
point failed, ngspice's transient operating point took a state that had not settled: sample 15 of
psrr at ss_cold read 361 mV of offset with 450 nA still charging each coupling capacitor, and a
40 us transient still left the inputs 0.17 V below the outputs (the common mode settles with
C_c (Rf + Rin), about 24 us). Nodesets on the amplifier's outputs, inputs, coupling nodes, sense
node, first stage and bias cut the fallbacks but did not end them (sample 20 at ss_cold still fell
back, to 214 mV of offset), so psrr and psrr_split keep the nodesets and give the fallback 300 us.
Sample 20 then reads -0.66 mV, as in psrr_split where it converges directly, and the 20 samples of
psrr on f6ffe67 with these decks give offsets of -2.3 to 5.1 mV at ss_cold, -2.3 to 5.1 mV at tt
and -2.5 to 5.3 mV at ff_hot. With the drawn cells extracted the plain operating point fails in
every sample, and two 300 us transients cost 23 s of CPU a sample. The decks now try gmin and source
stepping first and give the fallback 150 us, about six time constants: 17 s a sample, and samples 1
and 10 at ss_cold (extracted, 54a39a4) read within 0.005 dB and 0.002 mV of the 300 us figures.
