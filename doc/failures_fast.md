# Design failures: ring, sampler and calibration logic

## Starved inverter ring slowed down at the fast corner

The first ring starved each of five inverters with its own PMOS and NMOS current source copied from the 5 uA bias. It ran at 110 MHz at tt and ss_cold but only near 71 MHz at ff_hot (ring bench). The starved inverters conduct from both rails while their input ramps between the two thresholds, and at ff_hot with 1.98 V this overlap is widest, so much of the starving current is lost between the rails and the edges slow down. Widening the source devices to keep them saturated did not change the result. The ring now runs five plain inverters on a rail vr that a single PMOS source feeds with 1.25 times the bias current. Its frequency is set by the current and by the rail voltage that the inverters settle to, which no longer depends on the supply. Inverters with l = 0.3 um keep vr well above the thresholds, which narrowed the spread from 1.17 to 1.11 between ff_hot and tt.

## Ring stayed at its dc balance point

With the supply present at time zero, the ring at ff_hot sat at its operating point (every node at 1.05 V) for the whole transient. ngspice adds no noise in a transient, so an exactly balanced ring never starts. The ring bench therefore ramps the supplies from 0 to vdd in 5 ns. Any deck that holds the ring at a fixed supply from time zero needs a similar start, such as a ramped supply or bias.

## Duty cycle of the direct ring output

The first ring, taken straight through two inverters, gave a duty of 51.8 % at tt (ring bench at 250 MHz). That duty depends on the buffer threshold against the slow ring edges, which moves with the corner. The ring therefore runs near 210 MHz and a true single phase toggle flop divides it by two, so both output edges follow the rising divider clock. The level shifter between the low-swing rail vr and the divider needs no duty control for the same reason.

## Sampler bench measured nothing

In the ngspice control language `<` and `>` are read as file redirections, so the first sampler bench wrote its comparisons to files and the searches ran blind. The bench uses `lt`, `gt`, `le` and `eq`. A B-source written as `{mode}*v(a) + {1-mode}*v(b)` also evaluated to a wrong level, and the parameters are now named inside the expression without braces.

## d_cosim cannot be reset

A deck that ran two calibration cases with `alterparam` and `reset` failed because the Icarus runtime behind d_cosim can run only once in a process ("This VVP simulation has already run and can not be reused"). The calibration deck runs one 18 us transient and asserts reset a second time, with the slow clock model parked high instead of low.
