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
areas and estimated wire loads. Figures marked *extracted* come from
`signoff sim signoff/trng.toml BENCH --corner CORNER` with the drawn cells extracted; figures
marked *schematic* come from the same command before the cells were drawn. The jitter figures are
estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in
a transient. `signoff run` in .ci/run repeats every row and prints the figures it judged.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| slow-period jitter over the fast period | at least 1.0 (stretch 1.5) | 1.23 | 1.28 | 1.22 | jitter, extracted (1) |
| slow-period jitter | | 11.4 ns | 13.0 ns | 10.3 ns | jitter, extracted (1) |
| final trim code of the search | 4 to 27 | 14 | 16 | 13 | jitter, extracted (1) |
| phase margin, differential loop | at least 55 deg | 89.1 | 114.6 | 73.1 | loop, extracted |
| phase margin, common-mode loop | at least 55 deg | 86.6 | 87.1 | 87.9 | loop, extracted |
| phase margin in reset, differential / common mode | at least 55 deg (own rows) | 99.8 / 68.6 | 92.3 / 73.0 | 103.0 / 69.7 | loop, extracted |
| supply rejection at 2 MHz, worst of 20 samples | at least 40 dB (judged at tt) | 41.1 | 36.5 | 41.1 | psrr, extracted |
| supply rejection at 2 MHz, worst of 20 samples | | 45.5 | 42.2 | 44.1 | psrr, schematic |
| noise chain settled after the supply ramp | at most 2.0 us | 2.7 | 10.1 | 8.6 | startup, extracted, unmet |
| closed-loop gain of the noise amplifier | at least 19 dB (own row) | 19.50 | 19.56 | 19.41 | amp_gain, extracted |
| noise density at np, 1 MHz | at least 225 nV/rtHz (own row) | 239.3 | 251.8 | 233.1 | mirror_density, extracted |
| whole circuit: bit edges in 16 periods after ready | at least 2 | 10 | 7 | 6 | whole, extracted (1) |
| whole circuit: slow periods from reset release to ready | at most 14 | 13 | 13 | 13 | whole, extracted (1) |
| whole circuit: slow clock after trim (final code) | 1.8 to 2.2 MHz | 2.02 (15) | 2.01 (16) | 2.09 (15) | whole, extracted (1) |
| whole circuit: supply power | at most 2.0 mW at tt | 0.49 | 0.43 | 0.57 | whole, extracted (1) |
| raw-bit entropy, 20 mV supply tone at 1.99 MHz | at least 0.997 bits (stretch 0.999) | 0.99998 | 0.99998 | 0.99999 | model (2) |
| calibrated slow period, model against transistors | at most 5 % | 0.25 | 1.54 | 2.12 | model (2) |
| resets ready within 14 slow periods, of 10,000 | at least 99 % (own row) | 100 | 100 | 100 | model (2) |
| two-period windows after ready that drop ready | | 0.99 % | 2.42 % | 0.84 % | model (2) |
| trng_cal testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, RTL in Icarus (1) |
| trng_cal setup slack (slow), hold slack (fast), 5 % derate | at least 0 ns | 23.98, 0.225 | | | flow (1) |
| trng_cal routing violations | 0 | 0 | | | flow (1) |

(1) `signoff run signoff/trng.toml` in `bash .ci/run` on a clean clone of 07dd5f2, which gave the
same whole-circuit figures as the earlier run of 8ecef5f. The four
mismatch samples at tt gave 2.02 to 2.08 MHz at codes 14 to 17, 13 periods to ready and 7 to 9 bit
edges. In the 16 slow periods after ready first rose, ready dropped for one two-period window and
came back six times in the seven runs, in 6 of their 56 windows: twice at ff_hot and in tt sample
1, once in tt samples 2 and 4. The model's share of dropping windows is much lower, and the
difference is open (doc/design_review.rst, M2).

(2) `signoff sim signoff/trng.toml model --corner CORNER` on f3f7f72, one corner at a time.

The psrr row holds its 20 samples at tt in CI; `make psrr_corners` runs ss_cold and ff_hot. The
start-up row is not met: reset must stay high about 4 us after the supply ramp, and with that hold
the three corners and three of the four crossings settle within 1.8 us of the release, while
ss_cold_rc_low takes 5.2 us (doc/crossings.md), so the datasheet asks for a 10 us hold. The jitter is
held near its floor rather than at the 1.5 stretch, because the count noise of a calibration window
is sqrt(7) times the period jitter and the ready window is 30 to 35 counts. The open rows and parts
are listed in `signoff/pending`.

| drawn cell | area (um2) | wiring (fF) | layout |
|---|---|---|---|
| noise_amp_core | 5,820 | 768 | doc/layout_noise_amp_core.png |
| noise_amp_network | 43,783 | 2,930 | doc/layout_noise_amp_network.png |
| noise_mirror | 99,408 | 4,729 | doc/layout_noise_mirror.png |

The areas and wiring capacitances are CELL.area_um2 and CELL.wiring_fF of `signoff run` on
signoff/noise_amp.toml and signoff/noise_mirror.toml. The pictures are made by
`$PYTHON_EXE doc/layout_plots.py` (`make plots`) from the built GDS.

## Commands

    make whole        # the whole circuit on transistors with the logic in d_cosim, typical corner
    make test         # what CI runs: unit tests, GDS and extraction, then signoff run on every configuration

`make test` installs the Python packages of `requirements.txt`, compiles the calibration logic for
Icarus, runs the pytest cases, builds the GDS of the drawn cells into build/gds with their Magic
scripts, extracts and merges their netlists, runs `signoff run` on signoff/trng.toml,
signoff/noise_amp.toml and signoff/noise_mirror.toml, prints the run time of every bench and prints
`signoff/pending`. On the 8-core design machine `bash .ci/run` took 33 minutes and 193 minutes of
CPU on a clean clone of 07dd5f2, within the budget of about 200 core-minutes. The seven whole runs
are most of it (doc/failures_extraction.md, Run time).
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
