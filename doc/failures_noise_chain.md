# Design failures in the noise chain

## Mirror ratio lost to drain-induced barrier lowering

The first mirror copied 0.25 uA into only 3.4 uA with a 20-finger copy. At l = 0.15 the pfet current depends strongly on its drain voltage, and the copy sits at about 0.3 V while the reference diode sits at 0.6 V. The copy was widened to 52 fingers against 2, which gives about 16 in current at tt. The ratio still moves with the corner (6.1 uA of supply at ss_cold, 11.2 uA at ff_hot), and the np density moves with it.

## Cascode gate at vss let the supply into np

With the cascode gate tied to vss, the copy's drain was held against vss while its source followed the filtered supply vf. The short copy's output conductance then gave 0.28 V/V from vf to np at every frequency. The cascode gate now hangs 0.3 V below the reference gate through rshift, so the copy's drain follows vf. A long-l cascode does not fit: pfets of l = 0.25 and more need about 0.3 V more vsg, and at 1.62 V the bias pin would fall below its 0.35 V compliance. An l of 0.18 is used, which halves the remaining sensitivity to 0.025 V/V.

## Bias pin load multiplied by the mirror

The bias pin follows vf, so the wire load on ib_a and ib_b draws a supply-dependent current that the mirror multiplies by about 16. A pfet capacitor from the pin to vf now supplies that current. At 5 pF it set a 6 us time constant with rshift and held np away from its final value for most of the start-up, so it was cut to 1.2 pF, which costs about 6 dB of supply rejection in the worst mismatch sample.

## Resistor substrate terminal on the reference gate

The 1.25 Mohm rshift carries the kit model's poly-to-substrate capacitance on its third terminal. With that terminal at vss, it injected supply ripple straight into the reference gate. The terminal is tied to vf, so the resistor must be drawn over an n-well connected to vf.

## Supply rejection under mismatch

The psrr bench misses 40 dB in about half of the 20 mismatch samples (worst 26.8 dB at tt, 26.3 dB at ss_cold, 24.2 dB at ff_hot). The amplifier's own contribution is 46 dB or better in the samples examined; the rest comes from the mirror. The mirror mismatch is far larger than the 15 % of the mismatch budget. In the worst sample, np and nn sit at 0.448 V and 0.264 V, a 70 % current difference, so the common-mode supply path of about -49 dB at np turns into a large differential one. The 12 k, 80 pF supply filter gives 22 dB at 2 MHz. This row is open. The candidates are a longer copy and reference (less mismatch and less drain sensitivity, at the cost of pin headroom), a larger filter capacitor under the coupling capacitors, and a regulated cascode.

## Weak common-mode reference as precharge source

Precharging the coupling nodes to vref failed, because vref is 5 uA into 180 k and had to charge two 24 pF capacitors, which takes about 9 us. Each coupling node is now tied during reset to the opposite output, so the amplifier runs as a unity-gain buffer and charges the capacitors from its own output stage to its own common mode.

## Common-mode loop margin

The first common-mode loop had 34 degrees of phase margin at tt. The pole at the cmfb diode node, loaded by the gate area of l = 1 trim devices, sat near 37 MHz against a 51 MHz crossover. The trim and diode devices were shortened to l = 0.5, the cmfb pair was made smaller, and the cmfb share of the top current was cut from 20 uA to 10 uA. The loop bench now gives 77 to 82 degrees at the three corners.

## Start-up time

The startup bench misses 2.0 us: settle_us is 8.0 us at tt and ff_hot and 12.8 us at ss_cold. The input common mode can only settle once the coupling capacitors hold the difference between np and the common mode, and np reaches its level through R_n times C_c, 80 k times 24 pF, or 1.9 us. The corner limit of 100 kHz with R_n in the input resistance fixes this product. The bias from trng_bias also needs about 1 us after the supply ramp, because its gate node is charged by the 1 uA input alone. Releasing reset 1 us after the ramp left the inputs near 0.2 V, the input pair off and both outputs at the rail, and the amplifier then recovered only through Rf in about 10 us. With reset released 8 us after the ramp, the output common mode settles within 0.12 us of release at every corner. Trials at tt with release 2 to 6 us after the ramp left the input common mode settling 9 to 13 us after the ramp, so reset must stay high for at least 8 us after the supply ramp at tt. At ss_cold the input common mode still drifts afterwards with the 24 us common-mode time constant of C_c and Rf. A fast start needs np itself precharged to its final level, which needs a reset input on noise_mirror.

## Noise below target

At 0.25 uA the short pfet reaches a gm of only 4 uS, so the reference device gives less noise per current than the weak-inversion limit. R_n was raised from 50 k to 80 k and Rf to 900 k to keep the gain near 10. The np density is 193 nV/rtHz at 1 MHz at tt against the 230 nV/rtHz budget.

## Fast reset of the mirror output

noise_mirror now has a reset input (ports vdd vss ib_a ib_b rst np nn). During reset each side switches in four copies of its output stage and four copies of R_n in parallel, so np sits at its normal level while R_n times C_c settles five times faster. The supply filter gets a parallel resistor of a fifth of rfilter for the same reason. The first version tied the fast cascode gate to ib. When reset was released, the fast copy turned off and its gate capacitance pulled ib down by about 0.14 V, which raised the copy current through drain-induced barrier lowering and moved np by 0.1 V. The fast cascode gate is now switched onto ib only during reset and held at vf otherwise.

## Bias pin slewing at power-up

The slowest node is now the bias pin ib of each mirror side. The 0.25 uA sink must discharge mbypass by about 0.9 V before the reference conducts, and the rest settles through rshift times mbypass. At 1.2 pF this takes about 3 us after the supply ramp. Cutting mbypass to 0.3 pF sped the pin up but gave a worse start-up at tt (settle_us 4.5 us against 2.8 us) and a worse supply rejection (worst of 20 samples 19.3 dB at tt), so 1.2 pF was kept. With the bench releasing reset 1.5 us after the ramp, settle_us is 2.77 us at tt, 8.01 us at ss_cold and 7.08 us at ff_hot, and the input common mode is the condition that settles last at every corner. The amplifier output common mode during reset also sits about 50 mV below its final value at tt, which leaves the coupling capacitors precharged to the wrong level and costs the 24 us common-mode time constant of C_c and Rf. The row stays open. A precise start-up of the bias pin and a reset common mode equal to the final one are both still needed.

## Supply rejection paths

Splitting the supplies in a development bench showed two paths of similar size in the worst samples. The mirror path comes from vf ripple, which moves the copy's vsg by about 0.6 % of the ripple through the bias pin and its wire load, and the copy's vsd through the cascode. Four times the filter capacitance improved this path by 12 dB in the sample examined. The amplifier's own path gives an output common mode of about -21 dB at 2 MHz, and mismatch turns it into a differential output only about 10 dB lower. Its likely source is the uncascoded pmos copies (mncopy, mrefcopy) that feed nbias and vref, whose drain voltage follows the supply. A cascode on them must not depend on nbias, since that gives a zero-current state. The row is still open at 27.2 dB, worst of 20 samples at tt.

## Mirror ratio with matched drain voltages

The mirror is now a low-voltage cascode. The reference has its own cascode, mrefcas, one finger of mcas on the same gate, so the reference and the copy sit at nearly the same drain voltage and the ratio no longer moves with drain-induced barrier lowering. With 1.25 M in rshift the pin fell to 0.31 V at ss_cold, below the sink's compliance, so rshift is now 1 M. A first ratio of 20 gave 303 nV/rtHz at np at tt, and 15 brings it to 236 nV/rtHz. Cascodes of l = 0.5 were tried for their higher output resistance, but their larger vsg left mref with 35 mV of vsd at tt, and the np density fell to 187 nV/rtHz with the chain band down to 2 MHz at ff_hot. The cascodes stay at l = 0.18. Their own barrier lowering still leaves the copy 76 mV more vsd than the reference at ff_hot, which is why the mirror current there is 8 % above tt.

## Cascodes on the amplifier's bias copies

Cascoding mncopy and mrefcopy did not improve the supply rejection. The common-mode reference still moved by -26 dB at 2 MHz, because its ripple comes from ib's ripple against vdd and not from the copies' drain voltage. The lower vsd of the cascoded mncopy also lowered nbias, and the output common mode sat 42 mV above vref at tt with the common-mode loop at the edge of its range. In one mismatch sample the loop saturated at 1.08 V and the psrr bench gave 31 dB. The cascodes were removed.

## Supply rejection goes through the mirror's side mismatch

Splitting the supplies showed that the amplifier path, the mirror path and the bias path all scale with the current difference between the two mirror sides, which reaches 43 % in the worst samples. The amplifier's input common mode reaches np through the coupling capacitors and then the pin through mcas's gate-drain capacitance. The cascode gates now sit on their own node cg, tied to the pin through 100 k and bypassed by 2 pF, which gave about 7 dB in the amplifier path. The sink's ripple enters at the pin, so the pin bypass went from 1.2 pF to 4.8 pF. The supply filter now has two 6 k sections with 160 pF each and gives 45 dB at 2 MHz against 22 dB before.

## Reset switches driven from the raw supply

The first version with a switch in series with the pin bypass gave 30 dB in the mirror path. The switch's gate was rstb from an inverter on vdd, and its gate capacitance put the unfiltered supply onto the pin. The mirror's inverter now runs from vf, and the mirror path went to 57 dB, worst of 20 samples. The psrr bench gives 44.9 dB at tt, 40.6 dB at ss_cold and 43.4 dB at ff_hot, worst of 20 samples each.

## Pin bypass against start-up

The larger bypass capacitors made the pin slew for about 20 us at ss_cold, because the capacitors follow vf up during the supply ramp and the 0.25 uA sink must then discharge them. During reset the bypass and cascode-gate capacitors are now taken off the pin and driven by a small unity-gain follower of the pin, so the pin settles on its own and the capacitors hold its level when reset is released. While rcg still joined cg to the pin in reset, the follower and rcg formed a loop that dragged the pin, so rcg now opens in reset. A follower pair of l = 0.18 had a 50 mV offset at ff_hot from the unequal drain voltages of its two sides, and l = 0.5 cut it to about 10 mV.

## Pmos-only reset switches at low gate voltage

The switches that join the fast copy to the reference gate and the fast cascode to cg were single pfets. At ss_cold those nodes sit near 0.65 V and 0.37 V, the switches were nearly off, and np was 0.12 V low in reset. They are now transmission gates. The amplifier's precharge pfets had the same problem with the outputs near 1 V at ss_cold and their wells at vdd, so they are now 8 um wide in wells tied to the output side. The fast load was a single resistor of four times the width of R_n, and the contact resistance left the reset level 6 % off. It is now four copies of rload.

## Start-up time still open

With reset released 1.5 us after the supply ramp, as in the startup bench, settle_us is 8.0 us at tt, 7.5 us at ss_cold and 8.0 us at ff_hot. The input common mode is the last to settle. During reset the amplifier charges both 24 pF coupling capacitors through its common-mode loop, which settles with a time constant of about 0.6 us after vref, and vref itself follows trng_bias about 1 us after the ramp. The rising coupling nodes also lift np through the coupling capacitors until they stop. Trials with later release show that reset must stay high at least 3.8 us after the ramp. With release at 3.8 us every condition settles within 0.14 us of release at all three corners, and with release at 3.5 us ss_cold still needs 0.7 us more.
