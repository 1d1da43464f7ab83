# Start-up of the bias and the high-noise mirror

The startup row (settle_us at most 2.0 us after the supply ramp) is still missed. The startup
bench now judges each condition against the operating point with reset low and the gain against
the small-signal tone amplitude, so a condition that is still drifting when the 8 us run ends reads
as 7 us. The ibias pin carries 1 pF, as in the whole bench. Every figure below comes from
`signoff sim signoff/trng.toml startup --corner C --schematic` (or a scratch copy of that bench
with more nodes saved) on the schematic of the commit named in the row, run one corner at a time.

## Results

| commit | design | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| fe92423 | first cut, new bench | not settled, bias 2.2 us | | |
| 1a5a866 | bias start-up, precharge buffer | not settled, bias 0.57 us | not settled, bias 0.63 us | not settled, bias 0.48 us |

At 1a5a866 the output common mode settles at 1.65 us and 1.58 us after the ramp at tt and ff_hot,
and the gain at 1.62 us at all three corners. The input common mode and np do not settle within
the run at any corner. ss_cold_rc_low (through benches/blocks.toml) behaves the same, with the
bias up at 0.66 us.

The mirror's own state at release (reset falls 1.5 us after the ramp), against the operating point:

| corner | pin - vf error at release | hold - pin in reset | pin - vf error, 0.5 us later | np error at release |
|---|---|---|---|---|
| tt | -1.2 mV | +0.2 mV | +0.0 mV | +51 mV |
| ss_cold | -2.6 mV | +4.1 mV | +1.8 mV | +80 mV |
| ff_hot | -3.5 mV | -6.0 mV | -7.6 mV | +31 mV |

## Bias start-up through the level-shift resistor

The 1 uA input charges the ibias pin (1 pF outside, 0.6 pF of cascode gates) and the mirror gate
(1 pF) alone, so the ring and triangle currents reached 1 % of their final value 2.2 us after the
ramp at tt. A detector (a cascoded copy of four units against a weak pull-up) and an injector into
ibias brought this to 1.4 us, but the pin then overshot by 60 mV, because the mirror gate follows
ibias through the 250 k level shift with a lag of about 0.25 us, and the overshoot decayed with
(250 k + 1/gm) times the pin capacitance, about 0.4 us. Injecting into the mirror gate as well
stopped the detector before ibias was up (1.7 to 1.8 us).

Fix: the input now drives the cascoded diode directly, so the pin settles through 1/gm. The
cascode gates moved to their own node cas, which a 2 uA copy sets 0.25 V above a diode at the
reference density through 125 k. The detector sits on that branch's diode with a narrow cascode on
cas, so it releases the injectors only once the reference, the pmos mirror and cas are up. The
injectors are nmos followers, so no drain sits in a well on vdd beside the reference gate. The
bias is up 0.48 to 0.66 us after the ramp at every corner and crossing run.

## Bias supply rejection

With the supply rippled on trng_bias, the triangle and the comparator alone (scratch copy of the
psrr bench, the rest on a quiet supply), the worst of 20 samples at ss_cold was 52.2 dB at fe92423.
The cascode drains that ride vdd coupled into ibias, whose 290 k set a 53 mV/V ripple there and
10 mV/V on the mirror gate. The first version of the new reference gave 58.2 dB at ss_cold and
ff_hot: cas carried 90 mV/V from the pmos mirror and the cascodes' drains, and the detector's
triode channel put the pull-up's ripple on the reference gate. The 2 pF on cas and the detector on
the cas branch's diode give 71.5, 71.1 and 69.2 dB at tt, ss_cold and ff_hot (1a5a866). The mirror path alone gives 64.1,
64.1 and 61.2 dB there, worst of 20 samples each.

## Precharge buffer offset

A five-transistor buffer with an l = 1 pmos pair drew 0.4 uA instead of 20 uA, because the kit's
pfet needs about 1 V of vsg at l = 0.25 and above (0.2 uA at 0.9 V for w = 10, l = 1 at tt). With
l = 0.15 the pair's drain voltages differ by up to 0.6 V, and the output sat 44 mV (tt) and 62 mV
(ff_hot) off the pin. The buffer now has both pair drains on matched nmos diodes and drives the
output through an nmos copy and a pmos mirror. The remaining offset comes from the pmos mirror's
drain voltage at l = 0.18. With the output device at 35/40 of its diode it is +0.1, -6.1, +3.8,
+0.3 and -5.2 mV at tt, ff_hot, ss_cold, ss_cold_rc_low and ff_hot_low_vdd (operating point in
reset, 1a5a866). The tail is 17 to 30 uA a side from vdd in reset only.

## Pin lagging a rising vf

The pin settles through 1.25 M, and in reset it carries about 0.2 pF of wire, switches and buffer
input. vf was still rising at 0.1 V/us at release through the 3 k bypass, and the pin sat 8 mV
below its level at tt. The bypass is now 1 k to both filter sections, switched from the buffer's
power signal so that it does not leak outside reset. The pin is within 3.5 mV of its level at
release, and the capacitors, which follow vf through their own plates, carry that error on.

## Still open

np is 31 to 80 mV above its steady state at release. It overshoots to about 0.6 V while the pin
and the cascode gate come up after the bias, and then settles through R_n/5 times C_c (0.38 us),
which the 1.5 us hold does not cover at ss_cold, where the bias comes up last. After release the
amplifier's coupling nodes drift with the common-mode time constant of about 24 us and drag np
with them through C_c (np is 80 k to ground), so np and the input common mode cannot be judged
apart in this bench until the amplifier's precharge follows its sensed output common mode. The
next steps are to hold the fast copies off until the capacitors have slewed, to take the buffer's
input capacitance off the pin, and to cut the buffer's offset spread at ff_hot.

The np density is unchanged by this work: 242.6, 272.9 and 226.2 nV/rtHz at tt, ss_cold and
ff_hot, and 204.9 and 212.5 nV/rtHz at ss_cold_rc_low and ff_hot_low_vdd (mirror_density on
1a5a866), so the two low-resistor crossings still miss 225 nV/rtHz.
