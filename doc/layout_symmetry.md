# Layout symmetry

Both halves of every differential structure in the drawn cells are drawn as mirror images and
routed alike, so that supply and substrate coupling lands equally on the p and n nets and the
amplifier rejects it as common mode. 1 fF of unbalanced supply coupling onto xp, np or inp alone
costs about 40 dB of supply rejection at 2 MHz. The table gives the extracted wiring capacitance
(the Cw elements of build/extracted/CELL.spice, device capacitance excluded) of each pair. It is
printed by `python3 doc/wiring_table.py` after `make extract`, and the copy below was made on
e2597f5.

| cell | nets | p (fF) | n (fF) | p - n (fF) |
|---|---|---|---|---|
| noise_amp_core | outp / outn | 55.57 | 57.24 | -1.67 |
| noise_amp_core | inp / inn | 12.89 | 12.06 | +0.83 |
| noise_amp_core | firstp / firstn | 48.09 | 46.96 | +1.13 |
| noise_amp_core | foldp / foldn | 43.04 | 40.72 | +2.33 |
| noise_amp_core | drainp / drainn | 24.64 | 26.99 | -2.35 |
| noise_amp_core | sinkp / sinkn | 20.39 | 16.34 | +4.04 |
| noise_amp_core | zerop / zeron | 10.84 | 10.68 | +0.16 |
| noise_amp_core | mutecp / mutecn | 22.34 | 22.16 | +0.18 |
| noise_amp_core | nullcp / nullcn | 21.35 | 21.17 | +0.18 |
| noise_amp_network | np / nn | 1159.63 | 1160.42 | -0.80 |
| noise_amp_network | xp / xn | 1464.80 | 1465.33 | -0.53 |
| noise_amp_network | inp / inn | 14.55 | 14.51 | +0.04 |
| noise_amp_network | fbp9 / fbn9 | 16.60 | 16.58 | +0.02 |
| noise_amp_network | outp / outn | 43.76 | 40.46 | +3.29 |
| noise_amp_network | ap / an | 1.16 | 1.16 | +0.00 |
| noise_mirror | np / nn | 9.83 | 9.83 | +0.00 |
| noise_mirror | ib_a / ib_b | 40.32 | 40.32 | +0.00 |
| noise_mirror | xa_own / xb_own | 29.23 | 29.19 | +0.04 |
| noise_mirror | xa_gate / xb_gate | 23.34 | 23.34 | +0.00 |
| noise_mirror | xa_cg / xb_cg | 53.73 | 53.73 | +0.00 |
| noise_mirror | xa_drain / xb_drain | 88.12 | 88.12 | +0.00 |
| noise_mirror | xa_hold / xb_hold | 57.20 | 57.20 | +0.00 |
| noise_mirror | xa_bin / xb_bin | 106.40 | 106.42 | -0.02 |
| noise_mirror | xa_bout / xb_bout | 148.94 | 148.92 | +0.02 |
| noise_mirror | xa_follow / xb_follow | 84.63 | 84.64 | -0.01 |

np/nn and xp/xn carry the coupling array and its shield, 1.16 and 1.46 pF a side, and differ by
under 0.1 %. The network's outp/outn differ by 3.3 fF in the long lines to the common-mode sense
bank, which hang on the low-impedance outputs. In the core the largest differences, 2 to 4 fF on
the fold, drain and sink nodes, sit on cascode nodes inside the first stage. The mirror's two
sides match within 0.04 fF on every net. Each switch gate near ap, an, xp and xn is driven from
the filtered rail, and pass couples equally onto inp and inn (0.017 fF each) and onto xp and xn
(1.10 fF each). How each cell was drawn, and what failed on the way, is in
doc/failures_layout.md.
