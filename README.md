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

Every figure below is from the schematic, with junction areas and estimated wire loads, because no
block is drawn yet. Each was made by `signoff sim signoff/trng.toml BENCH --corner CORNER` on the
bench named, and `signoff run` in .ci/run reproduced them. Mismatch figures use the fixed seeds of
the sign-off tool. The psrr row of `signoff run` holds the 20 samples at tt; the figures at ss_cold
and ff_hot come from `signoff sim` with `--samples 20` at those corners. The jitter figures are estimates from .noise, because ngspice has no periodic
noise analysis and its devices are silent in a transient.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| raw-bit edges in the 16 slow periods after ready | at least 2 | 8 | 10 | 6 | whole |
| slow periods from reset release to ready | at most 14 | 13 | 13 | 13 | whole |
| slow clock after trim | 1.8 to 2.2 MHz | 2.00 | 2.00 | 1.93 | whole |
| supply power of the core | at most 2.0 mW at tt | 0.47 | 0.42 | 0.53 | whole |
| four mismatch samples at tt: edges, periods to ready, slow clock | 2, 14, 1.8 to 2.2 | 4 to 8, 13 to 14, 1.87 to 2.10 MHz | | | whole |
| slow-period jitter over the fast period | at least 1.0 (stretch 1.5) | 1.66 | 1.30 | 2.29 | jitter |
| slow-period jitter | | 15.4 ns | 13.2 ns | 19.5 ns | jitter |
| phase margin, differential loop | at least 55 deg | 85.0 | 86.3 | 83.7 | loop |
| phase margin, common-mode loop | at least 55 deg | 79.6 | 82.0 | 77.5 | loop |
| supply rejection at 2 MHz, worst of 20 mismatch samples | at least 40 dB | 44.9 | 40.6 | 43.4 | psrr |
| noise chain settled after the supply ramp | at most 2.0 us | 8.0 | 7.5 | 8.0 | startup, unmet |
| raw-bit entropy, model period error | | not built | | | model |
| logic bench, reset test, flow slack | | not built | | | logic, flow |

The start-up row is not met. The noise chain needs reset held for 3.8 us after the supply ramp before
the coupling capacitors of the noise amplifier and the mirror outputs have settled, and the whole
bench holds reset for 4 us after the ramp. The jitter at ff_hot is above the 17 ns that keeps the
count noise of the calibration windows small, although every run calibrated in 13 periods there.
The open rows and parts are listed in `signoff/pending`.

## Commands

    make whole        # the whole circuit on transistors with the logic in d_cosim, typical corner
    make test         # what CI runs: unit tests, then signoff run on every configuration

`make test` installs the Python packages of `requirements.txt`, compiles the calibration logic for
Icarus, runs the pytest cases, runs `signoff run signoff/trng.toml` and prints `signoff/pending`.
Other targets run one bench at one corner, for example `make jitter CORNER=ss_cold` or
`make psrr SAMPLES=20`. The benches of single blocks (`make ring`, `make slowloop`,
`make mirror_noise`, `make sampler`, `make bias`, `make slow_vh`, `make cal_cosim`) use the design
configuration `benches/blocks.toml`, which holds no rows.

The project needs the sign-off command `signoff`, which is installed on the design machines and in
CI. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason. The other tools are ngspice with
d_cosim, Icarus Verilog and Python 3 with NumPy and pytest.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and trng_core above them |
| rtl/ | trng_cal.sv, the calibration logic |
| benches/ | ngspice decks and the bench scripts |
| signoff/ | trng.toml, the locked limits trng.limits.toml, and pending |
| tests/ | pytest cases of the measurement code |
| doc/ | design review, design notes and failures |
