# Design failures: trng_core and the whole-circuit bench

## Noise at the comparator input cancelled by the loop

The first noise run of the whole bench took .noise on trng_core as it is and gave 0.93 mV rms at sp - sn
instead of about 4 mV. At the operating point the comparator sits in its linear region with slow and
slowb near 0.87 V, so the relaxation loop acts as a closed negative-feedback loop. The triangle then
follows the amplifier output in antiphase and cancels the noise at the sum, while ap - an still
carried the full noise. The noise run now instantiates the leaf blocks with the pump steering held
by the bench and the comparator only as a load, and gives 3.95 mV at tt.

## d_cosim cannot run twice in one ngspice process

An operating point or noise analysis before the transient starts the Icarus runtime, and the
transient then fails with "This VVP simulation has already run and can not be reused". The whole
bench is therefore a command that runs two ngspice processes: the noise run sizes the injected
currents, and the transient with the logic follows in a fresh process.

## Vector connection on a digital inverter

XSPICE d_inverter takes scalar ports only, and a vector of five trim bits stopped the deck with
"Scalar connection expected". With five scalar inverters the transient then stopped at 226 ns with
"Timestep too small" at a dac_bridge output that drove a transistor gate directly. The cause was not
isolated. The logic outputs now go through one dac_bridge, a 1 kohm resistor and two minimum
inverters on the bench rail, which is closer to a real driver, and the transient runs.

## Bias start-up held back by its gate area

The first trng_bias used mirror units of W = 1 um and L = 8 um, about 4 pF of gate on the common
node, which the 1 uA input charges in about 3 us. The units are now W = 0.5 um and L = 4 um, a quarter
of the area, with the same current density, so the gate charges four times faster. The bias bench
gives the same output currents within 10 % at tt and ss_cold.

## Reset released before np settled

With reset released 1 us after the supply ramp, np was still charging the coupling capacitors
through R_n, the amplifier inputs left their common mode after release and the outputs went to a
rail. The whole bench holds reset until 4 us, 3.8 us after the end of the ramp, which is the
minimum reset time that this first cut needs. The mirror's reset mode that charges np five times
faster is the start of a shorter reset.

## Whole run that never ended

One of the seven whole runs of `signoff run signoff/trng.toml` in a working folder (integration
commit 54a39a4, tt sample 1) took 1 s of CPU and then slept for 45 minutes without writing its log.
A backtrace of the ngspice process showed both threads of the Icarus shim of d_cosim waiting on a
condition variable, the simulator thread in run_vvp and the main thread in cr_yield_to_sim, so each
waited for the other. The folder had never run `make rtl`, so build/rtl/trng_cal.vvp was missing.
The other six whole runs went through with a shim of no ports ("mismatched XSPICE/co-simulator input
counts: 3/0"), which the deck runner's failure pattern caught. The hung process was stopped by its
id. A deadlock with the compiled logic present has not been seen.

The whole bench now fails at once when the compiled logic is missing. benches/decks.py also watches
every ngspice run: a run whose CPU time does not grow for 120 s is stopped and started again, at
most three times in all, and each restart is printed in the bench's output. A running ngspice never
goes 10 s without CPU time, and the restarted run is the same fixed-seed run, so a restart changes no
figure. Three stalls in a row fail the bench.
