# Calibration logic failures

The logic bench compiles rtl/trng_cal.sv and benches/trng_cal_tb.sv with Icarus (`-g2012`) and runs
them against a behavioural model of the slow oscillator. The model's period is scale times (30 ns +
13.16 us / (14 + code)), 500 ns at code 14 and scale 1, and a trim change acts on the running half
period, as it does in the triangle. Gaussian period jitter of 11.5 ns is drawn from a fixed seed,
and 1.5 ns while mute is high. The reference clock runs at 32 MHz. In a second mode the slow edges
fall halfway between reference edges, so that each window holds an exact count. A reference model in
the testbench counts reference edges between the slow edges and gives the trim, ready and mute
expected at every reference cycle. The bench prints `failures` and `unknown_outputs`, and both rows
require 0.

`signoff sim signoff/trng.toml logic` gave 0 failures and 0 unknown outputs. The bench found no
failure in rtl/trng_cal.sv, and it takes about 3 s of CPU. The planted fault
search_compare_off_by_one, applied to a copy, gave 23 failures.

| case | stimulus | result |
|---|---|---|
| search | scales 0.5595, 1.05 and 1.535 | codes 1, 15 and 30, ready after 13 slow periods |
| release level | reset released with slow high and with slow low, model and exact windows | same codes, first decision at the third rising edge |
| stopped clock | slow held after an opening edge and after a middle edge | ready falls 38.3 to 38.7 cycles after the opening edge, mute stays low |
| no clock | slow held low or high after reset | trim 16, ready low, mute high |
| window limits | exact windows of 29, 30, 35 and 36 to 40 counts after ready | 30 and 35 keep ready, the others drop it |
| missed verification | windows of 29 and 36 counts after the search, then 31 | ready and mute wait for the window of 31 |
| saturation | windows of 160 and 200 counts | count held at 127, ready does not return |
| noisy windows | six times the jitter after ready, 60 windows | 17 drops, each checked against the reference |
| reset | slow unknown during reset, reset while ready is low | every output known, full new search |

## Ready timing

trim, ready and mute change at the third reference edge after a slow edge, so 2 to 3 reference
cycles after it. The bench measured the following over all its cases.

| event | bound (reference cycles) | measured |
|---|---|---|
| ready rises after the closing edge of a good window | 2 to 3 | 2.06 to 2.98 |
| ready falls after the closing edge of a window below 30 counts | 2 to 3 | 2.02 to 2.94 |
| ready falls after the opening edge of a window that passes 35 counts | 38 to 39 | 38.10 to 38.71 |
| ready falls after the closing edge of a window of 36 to 38 counts | 0 to 3 | 0.50 to 2.50 |

## Drops after the closing edge

A window that passes 35 counts drops ready 38 to 39 reference cycles after its opening edge. For a
window of 36, 37 or 38 counts that is after its closing edge, and only a window of 39 counts or
more drops ready before its closing edge. The host still discards every bit of the bad window,
because the last two rising edges before the fall are then its middle and closing edges, and the
bench checks this at every drop. The datasheet's rule for ready drops therefore says that a
window whose running count passes 35 drops ready 39 reference cycles after its opening edge.

## Edges on the reference edge

The model moves a slow edge that would land exactly on a rising reference edge by 1 ps, so that the
testbench's own edge count cannot race the synchroniser. Metastability of the synchroniser is not
simulated.

## Testbench races

The first runs reported failures that came from the testbench. Reset was asserted on a falling
reference edge, where the checks sample, so they saw the old mute beside the reset ready. Reset is
now asserted and released 5 ns after a falling edge. The exact windows were also listed after the
slow clock had started, so it ran default periods and the windows lost their alignment. Every
window is now listed before the clock starts.
