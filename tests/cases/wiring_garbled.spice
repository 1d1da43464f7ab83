* wiring with a capacitor whose value is missing
.subckt small outp outn
Cw0 outp vss 2.5f
Cw1 outn vss
.ends
