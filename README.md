# komora-jitter

komora-jitter is a jitter-based true random number generator hard macro on SKY130 for a Bluetooth
Low Energy radio SoC. A relaxation oscillator near 2 MHz samples a ring oscillator near 100 MHz and
delivers one raw bit on each rising edge of the slow clock, 2 Mb/s in all. The triangle of the slow
oscillator carries amplified device noise from a high-noise current mirror, so the period jitter of
the slow clock exceeds one period of the ring. Calibration logic on the 32 MHz reference trims the
charge-pump current after reset so that the slow clock lands at 2 MHz.

```
ibias 1 uA -> trng_bias --> cascoded bias currents to every block
                  |
   noise_mirror (np, nn) -C_c-> noise_amp (gain 10, CMFB) -> (ap, an)
                                                                 | R_sum
   trng_cal - trim[4:0] -> triangle (charge pump, 5 pF, tp/tn) -R_sum-> (sp, sn)
      ^                        ^ up / dn                             |
      | slow                   +-------- comparator (hysteresis) <---+
      +------------------------------------- slow -> sampler clock
   ring (5 stages, divided by 2) -- fast -> sampler D -> bit
```

## Results

The [datasheet](doc/datasheet.md) gives the pins, the operating conditions, the calibration timing, the
minimum reset time, the rule for ready drops and every result with the run that made it.

The noise amplifier's two leaves and the high-noise mirror are drawn, and every bench simulates
them from their extracted netlists (capacitance only, fingers merged by layout/merge_fingers.py).
The triangle, the comparator, the ring, the sampler and trng_bias are schematics with junction
areas and estimated wire loads. The amplifier is a two-stage folded cascode with its mute inside
the loop: while mute is high a PMOS shunt across nine tenths of each feedback resistor drops the
gain from 10 to about 1, and the core switches in Miller capacitance to keep its margin. In reset
the coupling capacitors are precharged to the sensed output common mode and the mirror's ports
follow its own node through a buffer, so the capacitors hold their operating charge when reset and
mute fall. The jitter figures are estimates from .noise, because ngspice has no periodic noise
analysis and its devices are silent in a transient. `signoff run` in .ci/run repeats every row and
prints the figures it judged.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| slow-period jitter over the fast period | at least 1.0 (stretch 1.5) | 1.34 | 1.24 | 1.45 | jitter (2) |
| slow-period jitter | | 12.5 ns | 12.7 ns | 12.3 ns | jitter (2) |
| final trim code of the search | 4 to 27 | 13 | 17 | 11 | jitter (2) |
| muted noiseless period against the unmuted one | at most 0.3 % | 0.118 | 0.040 | 0.116 | jitter (2) |
| count noise in mute, sqrt(7) E_mute | at most 0.2 reference cycles | 0.171 | 0.160 | 0.171 | jitter (2) |
| slow-period modulation by a supply tone near 2 MHz (peak) | at most 0.02 % per mV | 0.0024 | 0.0072 | 0.0033 | jitter (2) |
| dc supply pushing of the slow period, final code, +-50 mV | | 0.0073 % per mV | 0.0002 % per mV (3) | 0.0112 % per mV | loop (3) |
| phase margin, differential / common-mode loop | at least 55 deg | 90.9 / 68.8 | 114.4 / 76.6 | 72.2 / 59.8 | loop (4) |
| the same in reset, mute low or high | at least 55 deg (own rows) | 96.6 / 69.3 | 115.8 / 77.2 | 86.2 / 61.4 | loop (4) |
| the same with mute high | at least 55 deg (own rows) | 89.4 / 78.5 | 91.4 / 87.3 | 72.8 / 71.6 | loop (4) |
| the same at -40 C, worse of 1.62 and 1.98 V | at least 55 deg (own rows) | 94.5 / 67.1 | 114.4 / 76.6 | 73.8 / 57.4 | loop (4) |
| step of ap - an at mute release, worst of 20 samples | at most 1 of the output noise rms | 0.93 | | | release (4) |
| supply rejection at 2 MHz, worst of 20 samples | at least 40 dB | 48.3 | 32.7, unmet | 47.2 | psrr (4) |
| noise chain settled after the supply ramp, reset held 1.7 us | at most 2.0 us | 1.92 | not settled, unmet | 1.935 | startup (4) |
| closed-loop gain of the noise amplifier | at least 19 dB (own row) | 19.84 | 19.83 | 19.84 | amp_gain (4) |
| noise density at np, 1 MHz | at least 225 nV/rtHz (own row) | 242.0 | 254.6 | 236.7 | mirror_density |
| whole circuit: bit edges in 16 periods after ready | at least 2 | 10 | 9 | 8 | whole (1) |
| whole circuit: slow periods from reset release to ready | at most 14 | 13 | 13 | 13 | whole (1) |
| whole circuit: slow clock after trim (final code) | 1.8 to 2.2 MHz | 2.03 (15) | 1.97 (15) | 2.07 (15) | whole (1) |
| whole circuit: supply power | at most 2.0 mW at tt | 0.60 | 0.52 | 0.69 | whole (1) |
| whole circuit: windows after ready that drop ready | | 0 of 8 | 0 of 8 | 0 of 8 | whole (1) |
| raw-bit entropy, 20 mV supply tone at 1.99 MHz | at least 0.997 bits (stretch 0.999) | 0.99998 | 0.99997 | 0.99997 | model |
| calibrated slow period, model against transistors | at most 5 % | 0.56 | 1.16 | 1.15 | model |
| resets ready within 14 slow periods, of 10,000 | at least 99 % (own row) | 100 | 100 | 100 | model |
| two-period windows after ready that drop ready | | 1.25 % | 2.08 % | 0.67 % | model |
| trng_cal testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic |
| trng_cal setup slack (slow), hold slack (fast), 5 % derate | at least 0 ns | 23.98, 0.225 | | | flow |
| trng_cal routing violations | 0 | 0 | | | flow |

Every figure comes from `bash .ci/run` on a clean clone of ebe223d with an empty HOME, which runs
`signoff run` on signoff/trng.toml, signoff/noise_amp.toml and signoff/noise_mirror.toml with the
drawn cells extracted, except the rows marked (2), (3) and (4), whose notes name their runs. The planted faults of the noise amplifier were caught in the same run.

(2) From the jitter bench in `bash .ci/run` on a clean clone of c65a032, with the PTAT hysteresis
of the comparator (doc/hysteresis.md) and 1.8 kohm of common-mode degeneration. The whole-circuit
and model rows are still those of the CI run of ebe223d, which had the supply-following hysteresis
and 0.9 kohm.

(3) Noiseless runs of benches/jitter_loop.sp at the final code, mute low, with the supply 50 mV
below, at and above the corner's, on scratch copies of the decks of the jitter runs of b3495a5; the
slope is that of the two outer runs (doc/hysteresis.md, Supply). At ss_cold the middle run lies
0.18 % off their line, so the slope there is within the scatter of the runs.

(4) From `signoff sim signoff/trng.toml BENCH --corner CORNER` (psrr and release with `--samples
20`) and `signoff sim signoff/noise_amp.toml amp_gain` at each corner, on the commit that brought in
the 1.8 kohm degeneration of the common-mode pair and the loop bench biased from trng_bias
(doc/failures_amplifier.md).

(1) The four mismatch samples at tt gave 1.97 to 2.02 MHz at codes 14 to 18, 13 periods to ready,
4 to 8 bit edges and no ready drop. Over the seven runs ready dropped in none of the 56 windows
after ready, where the model's shares expect 0.72 drops (`python3 benches/drop_share.py --run
build/signoff/trng`, p = 0.65), so the two agree.

The unmet rows and the open parts are listed in `signoff/pending`. Supply rejection misses at
ss_cold in one sample of 20, in the amplifier's own path (doc/failures_supply.md). At ss_cold the
extracted precharge of the coupling nodes needs about 1.8 us of reset after the ramp, and settles
2.06 us after it, so the start-up row misses there. The datasheet asks for 3.2 us of reset, which
covers the slowest crossing (doc/crossings.md). The jitter is held near its floor rather than at
the 1.5 stretch, because the count noise of a calibration window is sqrt(7) times the period
jitter and the ready window is 30 to 35 counts.

| drawn cell | area (um2) | wiring (fF) | layout |
|---|---|---|---|
| noise_amp_core | 20,485 | 2,440 | doc/layout_noise_amp_core.png |
| noise_amp_network | 61,977 | 3,321 | doc/layout_noise_amp_network.png |
| noise_mirror | 154,692 | 7,024 | doc/layout_noise_mirror.png |

The areas and wiring capacitances are CELL.area_um2 and CELL.wiring_fF of `signoff run` on
signoff/noise_amp.toml and signoff/noise_mirror.toml. The pictures are made by
`$PYTHON_EXE doc/layout_plots.py` (`make plots`) from the built GDS. The p and n wiring of every
differential net is compared in doc/layout_symmetry.md.

## Commands

    make whole        # the whole circuit on transistors with the logic in d_cosim, typical corner
    make test         # what CI runs: unit tests, GDS and extraction, then signoff run on every configuration

`make test` installs the Python packages of `requirements.txt`, compiles the calibration logic for
Icarus, runs the pytest cases, builds the GDS of the drawn cells into build/gds with their Magic
scripts, extracts and merges their netlists, runs `signoff run` on signoff/trng.toml,
signoff/noise_amp.toml and signoff/noise_mirror.toml, prints the run time of every bench and prints
`signoff/pending`. On the 8-core design machine `bash .ci/run` took about 20 minutes and 107.5 minutes of CPU on a
clean clone of ebe223d, within the budget of about 200 core-minutes. The seven whole runs are most
of it (85 minutes, doc/failures_extraction.md, Run time). On the later 8-core machine a clean clone
of c65a032 took 38 minutes and 261 minutes of CPU, the seven whole runs 181 of them, which is over
that budget.
Other targets run one bench at one corner, for example `make jitter CORNER=ss_cold`,
`make model CORNER=ff_hot` or `make psrr SAMPLES=20`. `make logic` runs the testbench of trng_cal in
Icarus and `make flow` the OpenROAD flow, each once. `make curves` draws the datasheet's curves from
the run folders of the last `signoff run` in build/signoff. The benches of single blocks (`make ring`, `make slowloop`,
`make mirror_noise`, `make sampler`, `make bias`, `make slow_vh`, `make cal_cosim`, `make amp_gain`,
`make mirror_density`) use the design configuration `benches/blocks.toml`, which holds no rows of
its own and also defines the crossing corners, for example
`signoff sim benches/blocks.toml loop --corner ff_hot_low_vdd`.

The project needs the sign-off command `signoff`, which is installed on the design machines and in
CI. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason. The other tools are ngspice with
d_cosim, Icarus Verilog, Magic, Netgen, KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts
(found through FLOW_HOME), and Python 3 with NumPy, SciPy, Matplotlib and pytest.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and noise_amp and trng_core above them |
| layout/ | Magic scripts of the drawn cells, and the finger merge of their extracted netlists |
| rtl/ | trng_cal.sv, the calibration logic |
| benches/ | ngspice decks, the bench scripts and the testbench of trng_cal |
| model/ | the jitter model, the calibration model and the statistics of the raw bits |
| flow/ | OpenROAD flow configuration, constraints and scripts of trng_cal |
| signoff/ | trng.toml, noise_amp.toml, noise_mirror.toml, the locked limits and pending |
| tests/ | pytest cases of the measurement code, and tests/faults/ with the planted faults |
| doc/ | datasheet, design review, design notes and failures |
