# OpenROAD flow of trng_cal

trng_cal is synthesised, placed and routed by the stock OpenROAD flow for sky130hd, as configured
in flow/config.mk and constrained by flow/trng_cal.sdc. The die is 70 x 70 um with a fixed core of
50 x 50 um. The flow repairs timing at two Liberty corners, slow (ss, -40 C, 1.60 V) for setup and
fast (ff, 100 C, 1.95 V) for hold, with a hold margin of 0.1 ns. These are the Liberty views nearest
to the ss_cold and ff_hot corners of the specification. Every cell and net delay is derated by 5 %,
early 0.95 and late 1.05. `slow` and `rst_n` carry false paths, for the reason given in the SDC.

The flow bench (`make flow`, which runs `signoff sim signoff/trng.toml flow`) calls flow/run.sh
through `finish` in its own run folder. It then loads the final database, its SPEF and one Liberty
view at a time into OpenROAD, and reads the worst slack, the power, the cells and the unrouted nets.
The routing violations are those left by the last iteration of detailed routing. The power is
computed with the typical Liberty view (tt, 25 C, 1.80 V) and the default switching activity of
OpenSTA, because the flow's own power report covers only its slow and fast corners (0.058 and
0.092 mW).

| figure | value | limit |
|---|---|---|
| setup_slack_ns, slow | 23.98 | at least 0 |
| hold_slack_ns, fast | 0.225 | at least 0 |
| violations | 0 | at most 0 |
| power_mw, typical | 0.077 | printed only |
| cells | 107 | printed only |
| area_um2 | 1,309 | printed only |

The cell count and area leave out tap and filler cells. The flow also writes pictures of the
placed, clocked and routed layout into the reports folder of the run (final_routing.webp.png and
others under orfs/reports/sky130hd/trng_cal/base). `make lvs` is not run, because it fails as
installed.

## Failures

No run of the flow has failed. The first run warned in check_setup that `slow` and `rst_n` had no
input delay. Both are false paths, so the warning changed no slack, but the SDC now gives every
input that is not a clock the same 5 ns delay as the outputs.

## Run time

`/usr/bin/time make flow` took 196 s of CPU (182 s user, 14 s system) and 2.5 minutes of wall
time. Pin access is most of it, because it runs both in global routing and in detailed routing
and took 35 and 49 s of CPU there. The first run of the flow alone, before the input delays were
added, took 231 s of CPU with 58 and 55 s in pin access, so the bench stays close to its budget of
about 4 CPU-minutes.
