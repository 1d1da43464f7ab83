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

RESULTS_TABLE

## Commands

    make whole        # the whole circuit on transistors with the logic in d_cosim, typical corner
    make test         # what CI runs: unit tests, then signoff run on every configuration

`make test` installs the Python packages of `requirements.txt`, compiles the calibration logic for
Icarus, runs the pytest cases, runs `signoff run signoff/trng.toml` and prints `signoff/pending`.
Other targets run one bench at one corner, for example `make jitter CORNER=ss_cold` or
`make psrr SAMPLES=20`.

The project needs the sign-off command `signoff`, which is installed on the design machines and in
CI. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason. The other tools are ngspice with
d_cosim, Icarus Verilog and Python 3 with NumPy, SciPy and pytest.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and trng_core above them |
| rtl/ | trng_cal.sv, the calibration logic |
| benches/ | ngspice decks and the bench scripts |
| signoff/ | trng.toml, the locked limits trng.limits.toml, and pending |
| tests/ | pytest cases of the measurement code |
| doc/ | design review, design notes and failures |
