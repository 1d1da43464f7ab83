# Slow loop design failures

These are the problems met while the triangle generator and the hysteresis comparator were brought up on the slowloop bench (benches/slowloop.sp), with their causes and the fixes taken.

## Cross-coupled comparator load latched

The first comparator loaded its degenerated input pair with a PMOS diode and a cross-coupled PMOS at 0.8 of the diode, to raise the gain. After each reversal the input sits 2 V_H past the new threshold, so one diode turned off and the cross-coupled device held that drain near vdd. The load then behaved as a latch of its own. The static hysteresis came out at 36 mV instead of 50 mV and the loop delay was about 70 ns. The loads are now plain diodes, which stay on over the whole input swing.

## Load current sources slowed the recovery

A second version let PMOS current sources carry two thirds of the load current, so that the diode current and its mirrored copy swung by the whole signal. About 50 mV before each threshold the diode current reached zero and the drain rose to vdd, and it came back only through a diode in weak inversion. The delay was 25 ns at tt. Plain diode loads removed the problem.

## Body effect widens the hysteresis

The threshold is set by the hysteresis current steered into one source of the degenerated pair, which gives n I_H R/2 rather than I_H R/2, because the two sources sit at different voltages and the input devices share the substrate. The factor measured on benches/slow_vh.sp is 1.16 at tt and 1.15 at ss_cold and ff_hot, so the resistor was cut from 12.5 kohm to 10.7 kohm (w = 1 um, l = 31.9 um since the output buffers changed). The ratio of V_H to I_H R/2 stays within 1 % over the three corners, so V_H still follows the resistor corner.

## Trim bits starved at ss_cold

The NMOS bit switches of the trim DAC sat between the PMOS units and a 4/4 NMOS diode near 0.8 V. At ss_cold (1.62 V, -40 C) the switches had about 0.8 V of gate drive against a threshold raised by the body effect, so the switched units left saturation. The slope at code 10 fell 18 % more than the capacitor corner explains. The diode and its two mirrors are now 40/2 in weak inversion, which puts the summing node near 0.6 V, and the switches are 1 um wide.

## Hysteresis steered too late from slow

The steering pair first took its gates from slow and slowb. The output stage has a gain of only about 25, so its out node crosses the first inverter's threshold slowly, and two inverters and the loaded slow node added 8 ns before the hysteresis current moved. Driving the gates from out directly was tried next and failed at ss_cold, because a gate near mid-supply lifted the common source of the steering pair to 1.46 V, the I_H source left saturation and V_H fell to 47.6 mV. The gates now come from outb and from a dedicated minimum inverter (outbb), so both swing rail to rail and the feedback acts one inverter after out.

## Mirrors held off during reset

The first precharge grounded the pump mirror gate during reset, so that the precharge gates carried no pump current. At release the DAC current had to charge about 2 pF of mirror gate, and the first slow edge came 372 ns after reset instead of about a quarter period. The pump now runs into the precharge gates during reset, and the gates were widened so that the pump current times their resistance stays well inside the hysteresis. The first edge now comes 90 ns after release at tt.

## Reading the thresholds on the bench

When the hysteresis current steers, the source nodes of the input pair jump and kick sp and sn by up to 28 mV for a few nanoseconds through the 250 kohm of the summing network. A threshold read at the pins at the slow edge picked up this kick, so the bench reads the ideal ramp source of the copy comparator instead. For the same reason the loop delay is taken by extrapolating the sp - sn ramp from 30 ns before each edge. Both delay figures use the thresholds of the copy, so they hold only when both comparators are equal. Under mismatch the copy differs from the loop comparator by several millivolts, and td_period_ns then moves by tens of nanoseconds in either direction, so the mismatch runs are read for the trim and the triangle range only.

## Sum nodes lagged the triangle

The delay as it enters the period, (T - 4 V_H/S)/4, was 14.6 ns at ss_cold against a 10 ns budget, and most of it was not in the comparator. An .ac run of the four summing resistors alone gave a group delay of 4.4 ns at tt, 5.7 ns at ss_cold and 3.1 ns at ff_hot from (tp - tn)/2 to sp - sn, and the input gates raised it to 8.7 ns at ss_cold. The poly of each 500 kohm resistor has about 19 fF to its body, and R_sum cannot be shortened below 500 kohm nor made narrower than 0.35 um. The resistors from tp and tn now have their bodies tied to tp and tn, which places them in n-wells at those nodes. The divider from tp to sp is then compensated (half the poly capacitance couples tp to sp and half loads sp), so the ramp reaches sp without lag, while the path from ap to sp and its noise bandwidth stay as they were. This removed 5.6 ns at ss_cold on a comparator bench with a 0.35 mV/ns ramp. The n-well to substrate capacitance is not in the models. It loads tp and tn by roughly 1 % of C and is not simulated.

## First inverter slowed by its load

The output stage has a gain of about 25, so out crosses the threshold of the first inverter at under 10 mV/ns. That inverter drove outbb, the slow driver and a 4 um steering gate, and an .ac run at its switching point showed a group delay of 10.4 ns from out to outb at ss_cold. outb now drives only a minimum inverter and a 1 um steering gate, and slow is driven through one more minimum inverter (predrive) from outbb. This saved 1.7 ns at ss_cold. Doubling the output stage current instead changed nothing, because the load capacitance grew with it.

## Smaller input pair

A pair of 4/0.15 devices in place of 8/0.25 cut the gate load on sp and sn and saved 1.7 ns at ss_cold, but the body effect factor then fell by 2.6 % at ff_hot against tt, so V_H no longer followed the resistor. A 4/0.25 pair tracked within 1.1 % and saved 1.4 ns, but V_H fell by 5 % at ss_cold when the input common mode dropped from 0.9 V to 0.85 V, against 1.6 % with the 8/0.25 pair, because the smaller devices need more gate voltage and push the tails toward the edge of saturation. The noise amplifier's common mode spreads that far under mismatch, so the 8/0.25 pair was kept.

## Higher gain output stage

The comparator threshold moves by about -14 mV per volt of supply, because the out node balances near the mirror diode voltage while the first inverter switches near half the supply, and the output stage gain of about 25 divides the difference. Output devices with l = 0.5 um halved this figure but raised the delay to 14 ns at every corner, and they were not kept.

## Precharge gates off at ss_cold

The precharge PMOS have their wells at vdd. At ss_cold the body effect raises their threshold so far that a gate measures about 200 kohm with the node near 0.9 V (8 kohm at tt), and the NMOS of the gate is off there as well. The pump current then drives sp - sn past the hysteresis during reset, the loop keeps running through reset, and the first edge after release falls at a random phase (first_edge_ns is 45 ns with the previous cells and 279 ns now). PMOS of 32 um in their own n-wells tied to tp and tn measured about 10 kohm at ss_cold and held sp - sn at -25 mV through reset at code 10. They were first not kept, because the noise deck of the jitter bench opened the loop with the pump charging tp to 1.77 V and discharging tn to 0 V. One well junction was then forward biased, loaded the amplifier output with about 13 kohm, and lowered sigma_sp by 3 % at ss_cold and 5 % at tt. That deck now holds both steering inputs at mid-supply, so tp and tn rest near the common mode, and the 32 um PMOS with their wells on tp and tn are in the triangle. The slowloop bench at ss_cold then gives the first edge 101 ns after release.

## Open items

The figures below come from the slowloop bench (benches/slowloop.sp) and benches/slow_vh.sp on the schematics.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| delay in the period at code 10, td_period_ns | 4.1 ns | 7.2 ns | 2.8 ns |
| delay in the period at the trimmed code, td_period_trim_ns | 4.0 ns | 7.1 ns | 1.5 ns |
| delay from the pins, td_ns | 1.9 ns | 4.4 ns | 0.9 ns |
| V_H | 49.6 mV | 54.2 mV | 43.9 mV |
| trimmed code and frequency | 9, 1.975 MHz | 18, 1.985 MHz | 3, 2.035 MHz |
| comparator supply current | 44.7 uA | 42.0 uA | 49.2 uA |
| threshold supply sensitivity, upper and lower | -13.8, -14.0 mV/V | -16.2, -17.0 mV/V | -12.7, -10.5 mV/V |

The shorter delay shortens the period, so the trimmed code moved from 10 to 9 at tt and from 20 to 18 at ss_cold and stayed at 3 at ff_hot. Code 0 runs at 1.72 MHz at ff_hot, 14 % below the target, which is the margin left at the fast end. The lower slope at the trimmed code raised the jitter bench's estimate from 1.19 to 1.29 fast periods at ss_cold and from 1.61 to 1.67 at tt.

In four fixed-seed mismatch samples at tt the comparator offset on the slow_vh bench was 14.4, -1.0, 13.8 and 11.9 mV, and V_H ranged from 49.1 to 55.0 mV. Four fixed-seed samples of the slowloop bench trimmed to codes 8 to 10 and 1.976 to 2.005 MHz, with tp and tn inside 0.82 to 0.96 V.

The supply sensitivity is a dc figure. Its value at 2 MHz, which the jitter model's supply tone needs, has not been simulated.
