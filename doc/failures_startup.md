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

## Mirror settled at reset release

The overshoot of np noted above does not come from the pin or the cascode gate. The amplifier's
precharge lifts the coupling nodes from 0 to about 1 V between 0.2 and 0.6 us after the ramp, and
C_c carries that step onto np, which then settles through the mirror's reset impedance. The second
round therefore gives np a much lower reset impedance at its exact level, puts vf at its operating
level during reset, and removes the steps that release put on the pins. Reset stays high 1.5 us
after the ramp. The mirror is then settled at release whenever the coupling nodes have reached
their level about 0.5 us before it, which leaves 0.5 us for the amplifier's release within the
2.0 us row.

### Design at 91d2d37

The 1 k bypass of the first round held vf 120 to 132 mV above its operating level, so after
release vf fell back through the filter's time constant of several microseconds and carried the
reference gate, the pins and both capacitors with it. The bypass is now a ladder of 32 filter
units in parallel a section, fed from vdd. In reset the ladder alone feeds the reset bank, its
diode, the master and the replica, 34 copies of the output current, while the filter feeds the
mirror's own reference and output. The two then drop the same voltage when 34 N/(N + 1) = 32 for
the output ratio N, which holds within 0.4 % for N from 16 to 17 at every corner. The ladder's
nodes join vmid and vf in reset, and vf settles through sections of about 300 ohm.

np is driven in reset by a bank of 31 output copies into 31 copies of R_n on their own node,
which joins out, so R_n times C_c settles 32 times faster than in operation. The bank has its own
gate. On the reference gate it would have to be pulled down by the 0.25 uA sink alone, which takes
microseconds for a bank of that size. A two-stage servo holds a master copy on the bank gate at
the level of a replica copy on the reference gate, both on copies of R_n, so the bank matches the
output within 0.6 % at every corner.

The follower's pmos mirror now has l = 1 and its nmos devices l = 4, which brings its offset in
reset from +3.8 mV (ss_cold) and -6.1 mV (ff_hot) to within 0.9 mV at the five corners. At
release the ladder's joins open on their own inverter as fast as the bank stops, a pmos dummy
returns the channel charge that the hold switch takes from the pin, the follower's switches open a
few ns later on the power signal turned around on vf, and the follower input is then grounded.

### Attempts

Every figure in this list comes from a scratch copy of the startup bench with more nodes saved,
or from the reset operating point of a scratch copy of the mirror_density bench (reset high
against reset low, ideal 0.25 uA sinks), on uncommitted variants of c5030e6 run one corner at a
time on the schematic.

1. Nineteen fast copies on the reference gate, loads of four wide resistors. The reset level of
   np followed the ratio of a w = 6.5 resistor to a w = 0.35 one, 19.0 at ss_cold, 19.6 at tt and
   20.3 at ff_hot instead of 19, because the kit's width bias moves with the resistor corner. The
   loads and the ladder are now copies of the narrow unit in parallel.
2. Eighteen copies with exact loads, fed from a matched ladder. The reset operating point matched
   within 1.1 mV, but the reference gate carried about 1 pF of copies and slewed at the sink
   current, so at ss_cold vf was 105 mV and np 99 mV from their operating points at release, and
   still 52 mV and 42 mV with reset held 1.8 us after the ramp. The ladder also rose ahead of vf
   during the ramp and lifted the copies' gate above vf through their gate capacitance.
3. A replica copy on the reference gate and a bleed through an nmos mirror on the ladder. The
   bleed copy's cascode drain sat at the nmos diode, 0.76 V, instead of np's 0.33 V, so the copy
   carried 7 % less than the output (4.04 against 4.33 uA at ff_hot_low_vdd) and vf sat 2.5 to
   8.8 mV high in reset.
4. The bank on its own reference, sunk by a converter of the replica's level. The bank's current
   was 17.1 and 18.8 times its reference instead of 16 at tt and ff_hot, because the reference's
   cascode drain sits at its gate near 1 V and the bank's at np, and np sat -8 to +51 mV from its
   operating level in reset. The servo of 91d2d37 compares two copies that both drive copies of
   R_n, so no drain voltage differs.
5. With 1 pF of Miller capacitance the servo rang at about 5 MHz at ff_hot and still swung 0.5 mV
   at the master's output 0.4 us before release. With 4 pF it was too slow at ss_cold, where np
   missed by 3.1 mV at release. It has 2 pF.

Release and the operating point took four more corrections. The pmos halves of the fast copies'
gate and cascode switches leaked from vf into the reference gate and cg, 1.9 and 3.4 nA at ff_hot
or 2 % of the reference, so np's reset level differed from its operating level by 1.7 %. Those
switches are nmos only. The join inverter first had a 1 um pull-up, with which vf rose 1.4 to
2.7 mV after release while the unloaded ladder still reached it. A 4 um pull-up leaves under
0.6 mV.
The hold switch took about 25 fC from the pin at ff_hot, a 4.5 mV step, before the dummy. The
follower's falling tail pulled its input to between -0.4 and -0.6 V after release, which opened
the nmos half of the input switch onto the pin (6.6 mV of drift in 3.5 us at tt in one variant),
so the input is grounded once its switch has opened. With the bank's inner nodes floating between
two off devices, the operating point at ss_cold fell into a solution with vf at 0 V, and keepers
now hold those nodes at the ladder outside reset.

### Mirror state at release

Error at reset release (1.5 us after the ramp) against the operating point with reset low, in mV.
The first five columns come from the scratch copy of the startup bench at 91d2d37, so np follows
the present amplifier's coupling nodes. The last two come from a scratch deck of trng_bias and the
mirror alone on the same ramp, with the amplifier replaced by C_c and 500 ohm to an ideal
precharge that reaches its level 0.6 us after the ramp (the budget's bias and slew) and, in the
second, 1.0 us after it.

| corner | np | pins | cascode gates | bypass capacitors | vf | np, ideal precharge | np, precharge 1.0 us |
|---|---|---|---|---|---|---|---|
| tt | +5.4 | -0.2 | -0.1 | -0.1 | 0.0 | +0.6 | +0.8 |
| ss_cold | +16.4 | -1.0 | -0.3 | -0.3 | -0.8 | +1.7 | +2.5 |
| ff_hot | +2.7 | -0.4 | -1.0 | -1.0 | -0.4 | -1.3 | -1.3 |
| ss_cold_rc_low | +5.3 | -1.2 | -1.1 | -1.1 | -1.1 | +1.9 | +1.9 |

The tolerances are 1 % of np (2.6 to 3.5 mV) and 5 mV for the pins. With the ideal precharge the
pins, cascode gates, capacitors and vf stay within 1.2 mV at release and within 3.3 mV in the
microsecond after it, and np within 2.5 mV. With the present amplifier np misses at three corners,
because the amplifier's input common mode is still 19, 153, 9 and 56 mV off at release at tt,
ss_cold, ff_hot and ss_cold_rc_low and drags np through C_c.

The startup bench (`signoff sim signoff/trng.toml startup --corner C --schematic`, and
benches/blocks.toml for ss_cold_rc_low) at 6ee3b83:

| corner | settle_us | outcm_us | incm_us | gain_us | np_us | pin_us | bias_us | np_release_mv | pin_release_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7 (not settled) | 1.59 | 7 | 1.62 | 1.55 | 0.86 | 0.57 | 5.4 | 0.16 |
| ss_cold | 7 (not settled) | 7 | 7 | 1.62 | 7 | 0.69 | 0.63 | 16.3 | 0.91 |
| ff_hot | 3.74 | 1.58 | 3.74 | 1.62 | 1.54 | 1.52 | 0.48 | 2.7 | 0.35 |
| ss_cold_rc_low | 7 (not settled) | 7 | 7 | 1.62 | 7 | 0.89 | 0.66 | 5.3 | 1.19 |

In reset the mirror draws about 0.4 to 0.5 mA from vdd. Outside reset the reset circuits draw no
current by design. Their leakage at ff_hot is about 0.2 uA, from vdd through the ladder, and the
mirror's own current there is 0.18 uA higher than before because the reference no longer loses
2 % to the old switches' leakage (mirror_density bench, 10.22 against 9.84 uA).

### Supply rejection and the other rows

Worst of 20 samples, `signoff sim benches/blocks.toml psrr_split --corner C --schematic
--samples 20`, and the whole path from `signoff sim signoff/trng.toml psrr --corner C
--schematic --samples 20`, at 91d2d37:

| corner | mirror path | bias path | whole path |
|---|---|---|---|
| tt | 67.8 dB | 74.6 dB | 46.8 dB |
| ss_cold | 67.6 dB | 75.3 dB | 45.7 dB |
| ff_hot | 65.4 dB | 74.2 dB | 46.7 dB |

The phase margins of the loop bench on the same commit are 94.9, 90.6 and 96.5 degrees for the
differential loop out of reset at tt, ss_cold and ff_hot (101.4, 99.9 and 97.9 on c5030e6) and
100.9, 84.1 and 104.1 degrees in reset. The jitter bench gives 1.264, 1.286 and 1.299 fast periods
at tt, ss_cold and ff_hot (1.286 at ss_cold on c5030e6). The whole bench at tt (`signoff sim
signoff/trng.toml whole --corner tt --schematic`, 6ee3b83) meets its rows with 3 bit edges, 13
periods to ready, 1.98 MHz and 0.50 mW, and its four mismatch samples give 4 to 8 edges, 13
periods and 2.05 to 2.08 MHz.

## np density at the low-resistor crossings

The density at np is unchanged by the reset circuits, since np carries only the bank join's
junction outside reset: 242.8, 273.3 and 228.5 nV/rtHz at tt, ss_cold and ff_hot, and 205.1 and
214.6 nV/rtHz at ss_cold_rc_low and ff_hot_low_vdd (`signoff sim benches/blocks.toml
mirror_density --corner C --schematic` at 91d2d37). The two crossings miss 225 nV/rtHz.

The density follows R_n, while the jitter does not, because V_H is a current times a resistor
matched to R_n. At ss_cold_rc_low the resistors are 25 % lower than at ss_cold, so the crossing
needs 9.8 % more density while the jitter at ss_cold may rise about 5 % (1.286 to 1.35 fast
periods). Three attempts, each on an uncommitted variant of 91d2d37:

| attempt | ss_cold_rc_low | ff_hot_low_vdd | ss_cold | jitter at ss_cold |
|---|---|---|---|---|
| 91d2d37 | 205.1 | 214.6 | 273.3 | 1.286 |
| output copies 34 um instead of 30, ratio 17 | 229.2 | 237.1 | 305.0 | 1.427 |
| reference 1 um and copies 15 um, twice the flicker noise | 219.7 | 199.8 | 295.8 | not run |
| level shift of 0.7 M instead of 1 M | 197.3 | 224.4 | 265.6 | not run |

A larger ratio raises every corner alike, and the crossings pass only with the jitter 6 % above
its ceiling. The smaller reference shifts the ratio with the corner and loses 7 % at ff_hot and
ff_hot_low_vdd. A smaller level shift adds its thermal noise but loads the reference gate more,
and loses at the cold crossing. The densities come from the mirror_density bench and the jitter
from the jitter bench at ss_cold on the schematic. The two crossings stay listed with 205.1 and
214.6 nV/rtHz. Meeting them with the jitter held needs a density that follows the resistor corner
less than R_n does, for example a reference current that scales inversely with the resistors.

## Still open after the second round

np at release still depends on the amplifier's coupling nodes, which the present precharge leaves
up to 153 mV off at ss_cold. With a precharge that settles them within 1.0 us of the ramp the
mirror meets the tolerance at release at all four corners above. The drawn cell does not have the
reset circuits of 91d2d37 yet. They add, a side, a bank of 930 um of output copies with 31 copies
of R_n, three single copies, a servo with 2 pF and two more copies of R_n, and 64 filter units and
the joins in common.

## Third round: the amplifier's reset

With reset released 1.5 us after the ramp, the startup bench on d8a7b91 never settled at tt, ss_cold or
ff_hot. A scratch copy of the bench with the amplifier's nodes saved showed four causes, in the order
in which they act:

1. The switch-driver rail quiet charges through two 190 k sections with 3.4 pF each, so it stood at
   0.87 V 0.5 us after the ramp and 1.29 V at release. The mute switches, whose gates it drives, then
   left the coupling capacitors' plates 0.19 V above np, and at release those plates pulled the
   coupling nodes down by about 0.23 V. quiet is now shorted to vdd in reset by a pmos with its own
   inverter on vdd. With its gate on rstb, which hangs on quiet, the operating point at ss_cold
   found a second solution with quiet at 0 V.
2. The amplifier's bias pin and its 6 pF of bypass follow the ramp up to vdd, and the 5 uA sink
   alone brought the nmos bias up only 0.8 us after the ramp. The nmos pass switch across the pin
   filter also left pbias 0.1 V behind the pin. A reset-only kick now sinks about 100 uA from the pin
   and lifts nbias through a follower until a copy of mbias on the pin carries twice its share, and
   the filter switch has a pmos half. The bias is up about 0.5 us after the ramp at every corner.
3. pcas was pulled to 0 V for the whole reset and stepped to its level at release, which pulled the
   output common mode down to 0.48 V at tt. It is now pulled down only while the kick runs. Two
   versions failed first: a pmos pull-down gated by nbf stopped as soon as the kick had lifted nbf,
   and one with its gate on vss stopped near its threshold, 0.8 V at ss_cold, where the cascodes
   stay off. A pull-down of w 0.42 and l 20 in the kick's detector failed the first time step of the
   ramp at ss_cold, so it has l 15.
4. The precharge buffer shut down a few ns before its switches opened, and its output jumped toward
   vdd while the switches still conducted. The buffer's inverter now has a weak pull-up and the
   switches' inverter is four times wider.

np stood 1 % high in reset at every corner, so the reset bank is two thirds of a copy smaller. The
precharge buffer leaves the coupling nodes 3 mV low at tt and 7 to 9 mV low at ss_cold. Longer pair
and load devices did not reduce that offset and twice threw the operating point at ss_cold into a
wrong solution, so they were not kept. Together with np's error at release the input common mode at
ss_cold starts 9 to 10 mV low after release, against the bench's 10 mV tolerance, and settles only
with the 24 us common-mode time constant.

Reset is now held 1.8 us after the ramp (trst = 2.8 us in the bench). `signoff sim
signoff/trng.toml startup --corner C --schematic` on c1f0600:

| hold after the ramp | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.5 us (d8a7b91) | not settled | not settled | not settled |
| 1.7 us (`--at trst=2.7e-6`) | 1.87 us | 3.72 us | 1.87 us |
| 1.75 us (`--at trst=2.75e-6`) | 1.91 us | 2.73 us | 1.90 us |
| 1.8 us | 1.96 us | 2.01 us (missed) | 1.95 us |

At the 1.8 us hold np is within 0.02, 2.5 and 1.3 mV of its level at release and the bias is up
0.57, 0.63 and 0.49 us after the ramp at tt, ss_cold and ff_hot. The drawn cells do not have these
changes yet. Outside reset the new devices are off and draw no current.

## Fourth round: np reset from a buffer of the own node

The reset bank matched the output copy only to its own mismatch, so np - nn at release differed
from its operating value by -68 to +46 mV over 20 samples at tt, and that error reached ap - an at
mute release (doc/failures_amplifier.md, Release step). In 58c558e the bank, its servo and its
copies of R_n are gone. In reset each port np, nn leaves the mirror's own node (the output copy,
its cascode and R_n) through a switch and follows it through a unity-gain buffer of about 15 uA, so
the own node settles through R_n and a fraction of a picofarad and the 24 pF of coupling capacitors
take the own node's level within the buffer's offset. The buffer's input joins the own node through
a small transmission gate that opens as reset falls, before the port switch closes and the buffer
shuts down, so the input pair's channel charge never reaches the own node. The reset ladder takes
its load level from a copy of the own node's level. The cell has 27 fewer instances.

With the shunt mute of the amplifier (193c356), the release bench gives a step of 4.1 to 4.9 mV
against 9.0 to 12.5 mV of output noise, 0.079 to 0.47 of the noise rms in the 20 samples at tt
(`signoff sim signoff/trng.toml release --corner tt --schematic --samples 20`). The start-up bench
prints np - nn one tone period before release against its operating value (diff_release_mv). It was
run on the nominal device only, where the two sides are equal, so the release bench is what shows
the error in mismatch samples.

The hold after the ramp was chosen from the startup bench on the same design, schematic:

| hold after the ramp | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| 1.6 us | 1.87 us | 3.47 us (missed) | 1.87 us | 193c356 |
| 1.7 us | 1.87 us | 1.90 us | 1.87 us | 193c356 scratch (ss_cold), then f6ffe67 |
| 1.75 us | | 1.95 us | | 193c356 scratch |
| 1.8 us | | 2.00 us (missed) | | 193c356 scratch |

At ss_cold a 1.6 us hold leaves the precharge of the coupling nodes unfinished, so the input common
mode starts more than 10 mV off and settles with the 24 us common-mode time constant. With a longer
hold the output common mode settles about 0.2 us after release, so the figure grows with the hold.
Reset is now held 1.7 us after the ramp (trst = 2.7 us), which meets the start-up row at the three
corners on the schematic: 1.8725, 1.905 and 1.8725 us at tt, ss_cold and ff_hot on f6ffe67
(`signoff sim signoff/trng.toml startup --corner C --schematic`). These are the first, second and
third recorded attempts of the start-up row with this design (1.6, 1.8 and 1.7 us). The datasheet's
minimum reset time and the whole bench's hold, 2.2 us after the ramp, add 0.5 us to it.
