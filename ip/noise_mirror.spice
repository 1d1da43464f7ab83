* noise_mirror
.subckt noise_mirror vdd vss ib_a ib_b rst np nn

* supply filter
* 12 k, under 0.15 v drop at ss_cold
rfilter vdd vf vss sky130_fd_pr__res_high_po w=0.35 l=12
* 80 pf of gate cap in six pieces, pole near 170 khz with rfilter
mfilter1 vss vf vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 nf=4 as=14.5 ad=14.5 ps=170.9 pd=170.9
* same as mfilter1
mfilter2 vss vf vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 nf=4 as=14.5 ad=14.5 ps=170.9 pd=170.9
* same as mfilter1
mfilter3 vss vf vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 nf=4 as=14.5 ad=14.5 ps=170.9 pd=170.9
* same as mfilter1
mfilter4 vss vf vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 nf=4 as=14.5 ad=14.5 ps=170.9 pd=170.9
* same as mfilter1
mfilter5 vss vf vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 nf=4 as=14.5 ad=14.5 ps=170.9 pd=170.9
* same as mfilter1
mfilter6 vss vf vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 nf=4 as=14.5 ad=14.5 ps=170.9 pd=170.9

* reset control
* minimum inverter
minvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum inverter
minvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* r_filter / 5 in reset, while the fast copies draw five times the current
rfilterfast vdd ffilter vss sky130_fd_pr__res_high_po w=1.75 l=12
* wide, 20 ohm against 2.4 k
mfiltersw vf rstb ffilter vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 as=6 ad=6 ps=50 pd=50

xa vf vss ib_a rst rstb np side
xb vf vss ib_b rst rstb nn side
.ends

.subckt side vf vss ib rst rstb out

* reference
* short l, two 1 um fingers, weak inversion at 0.25 ua for the most noise per current
mref gate gate vf vf sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.44 ad=0.44 ps=3.74 pd=3.74
* 1.25 meg, 0.3 v step from the reference gate to the cascode gate
rshift gate ib vf sky130_fd_pr__res_high_po w=0.35 l=1250
* 1.2 pf, the pin follows vf and its wire load is fed from vf, not through mref
mbypass vf ib vf vf sky130_fd_pr__pfet_01v8 w=12 l=12 as=3.48 ad=3.48 ps=24.58 pd=24.58

* output
* 52 fingers against 2, about 16 in current since its vds is lower than the reference's
mcopy drain gate vf vf sky130_fd_pr__pfet_01v8 w=52 l=0.15 nf=52 as=7.83 ad=7.83 ps=67.9 pd=67.9
* own well and l of 0.18, since a longer l needs more vsg than 1.62 v leaves
mcas out ib drain drain sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=20 as=6.09 ad=6.09 ps=48.7 pd=48.7
* r_n, 80 k
rload out vss vss sky130_fd_pr__res_high_po w=0.35 l=80

* fast settling during reset
* four copies of the output stage drive four copies of r_n in parallel, so the reset level equals
* the normal one while the r_n times c_c settling runs five times faster
* four times mcopy
mfast fdrain fgate vf vf sky130_fd_pr__pfet_01v8 w=208 l=0.15 nf=208 as=31.3 ad=31.3 ps=272 pd=272
* four times mcas
mfastcas out fcas fdrain fdrain sky130_fd_pr__pfet_01v8 w=160 l=0.18 nf=80 as=24.4 ad=24.4 ps=195 pd=195
* four r_n in parallel
rfast out fbottom vss sky130_fd_pr__res_high_po w=1.4 l=80
* wide, 0.1 % of r_n / 4
mfastsw fbottom rst vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 as=6 ad=6 ps=50 pd=50
* the fast copy's gate joins the reference only in reset, to keep the mirror pole free
mgatesw fgate rstb gate vf sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* holds the fast copy off outside reset
mgateoff fgate rst vf vf sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* the fast cascode gate leaves ib outside reset, so turning the fast copy off does not kick ib
mcassw fcas rstb ib vf sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* holds the fast cascode off outside reset
mcasoff fcas rst vf vf sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
