# Slow loop design failures

These are the problems met while the triangle generator and the hysteresis comparator were brought up on the slowloop bench (benches/slowloop.sp), with their causes and the fixes taken.

## Cross-coupled comparator load latched

The first comparator loaded its degenerated input pair with a PMOS diode and a cross-coupled PMOS at 0.8 of the diode, to raise the gain. After each reversal the input sits 2 V_H past the new threshold, so one diode turned off and the cross-coupled device held that drain near vdd. The load then behaved as a latch of its own. The static hysteresis came out at 36 mV instead of 50 mV and the loop delay was about 70 ns. The loads are now plain diodes, which stay on over the whole input swing.

## Load current sources slowed the recovery

A second version let PMOS current sources carry two thirds of the load current, so that the diode current and its mirrored copy swung by the whole signal. About 50 mV before each threshold the diode current reached zero and the drain rose to vdd, and it came back only through a diode in weak inversion. The delay was 25 ns at tt. Plain diode loads removed the problem.

## Body effect widens the hysteresis

The threshold is set by the hysteresis current steered into one source of the degenerated pair, which gives n I_H R/2 rather than I_H R/2, because the two sources sit at different voltages and the input devices share the substrate. The factor measured on benches/slow_vh.sp is 1.16 at tt and ss_cold and 1.15 at ff_hot, so the resistor was cut from 12.5 kohm to 10.7 kohm. The ratio of V_H to I_H R/2 stays within 1 % over the three corners, so V_H still follows the resistor corner.

## Trim bits starved at ss_cold

The NMOS bit switches of the trim DAC sat between the PMOS units and a 4/4 NMOS diode near 0.8 V. At ss_cold (1.62 V, -40 C) the switches had about 0.8 V of gate drive against a threshold raised by the body effect, so the switched units left saturation. The slope at code 10 fell 18 % more than the capacitor corner explains. The diode and its two mirrors are now 40/2 in weak inversion, which puts the summing node near 0.6 V, and the switches are 1 um wide.

## Hysteresis steered too late from slow

The steering pair first took its gates from slow and slowb. The output stage has a gain of only about 25, so its out node crosses the first inverter's threshold slowly, and two inverters and the loaded slow node added 8 ns before the hysteresis current moved. Driving the gates from out directly was tried next and failed at ss_cold, because a gate near mid-supply lifted the common source of the steering pair to 1.46 V, the I_H source left saturation and V_H fell to 47.6 mV. The gates now come from outb and from a dedicated minimum inverter (outbb), so both swing rail to rail and the feedback acts one inverter after out.

## Mirrors held off during reset

The first precharge grounded the pump mirror gate during reset, so that the precharge gates carried no pump current. At release the DAC current had to charge about 2 pF of mirror gate, and the first slow edge came 372 ns after reset instead of about a quarter period. The pump now runs into the precharge gates during reset, and the gates were widened so that the pump current times their resistance stays well inside the hysteresis. The first edge now comes 125 ns after release at tt.

## Reading the thresholds on the bench

When the hysteresis current steers, the source nodes of the input pair jump and kick sp and sn by up to 28 mV for a few nanoseconds through the 250 kohm of the summing network. A threshold read at the pins at the slow edge picked up this kick, so the bench reads the ideal ramp source of the copy comparator instead. For the same reason the loop delay is taken by extrapolating the sp - sn ramp from 30 ns before each edge.

## Open items

The delay as it enters the period, (T - 4 V_H/S)/4, is 8.5 ns at tt, 14.6 ns at ss_cold and 5.9 ns at ff_hot, against a 10 ns budget. The comparator alone takes 2.6, 7.0 and 1.3 ns from its pins. The rest is the lag of the sum nodes, whose 250 kohm source impedance drives the end capacitance of the four 500 kohm poly resistors and the input gates. The target is still reached with codes to spare at ss_cold (code 20 of 31), but the budget row is not met there.

In four fixed-seed mismatch samples at tt the comparator offset spread up to 21 mV (sigma 8.6 mV). It moves the triangle's centre but not its period, and every sample stayed inside 0.81 to 0.97 V at tp and tn and trimmed to within 1.5 % of 2 MHz.

At ss_cold with the input common mode at 0.8 V instead of 0.9 V, the tails of the input pair approach the edge of saturation and V_H drops from 54 mV to 49 mV. The loop still trims to 1.97 MHz at code 17.
