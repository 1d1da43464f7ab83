* wiring of a small extracted cell
.subckt small vdd vss outp outn
X0 outp inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 outp vss 2.5f
Cw1 outn vss 1.5e-15
Cw2 outp outn 0.25f
Cw3 inp inn 3.0e-16
C9 outn vss 4f
.ends
