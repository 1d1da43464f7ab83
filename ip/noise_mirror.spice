* noise_mirror
.subckt noise_mirror vdd vss ib_a ib_b rst np nn

* supply filter
* two 9 k sections, about 0.2 v drop at ss_cold, about 50 db at 2 mhz. 6 k sections left the mirror
* half of the supply coupling at the amplifier outputs with the drawn cells extracted
rfilter1 vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=9
rfilter2 vmid vf vss sky130_fd_pr__res_high_po w=0.35 l=9
* 27 pf of gate cap, six to a section
mfilter11 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=160 l=20 nf=8 as=26.1 ad=26.1 ps=330.3 pd=330.3
* same as mfilter11
mfilter12 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=160 l=20 nf=8 as=26.1 ad=26.1 ps=330.3 pd=330.3
* same as mfilter11
mfilter13 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=160 l=20 nf=8 as=26.1 ad=26.1 ps=330.3 pd=330.3
* same as mfilter11
mfilter14 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=160 l=20 nf=8 as=26.1 ad=26.1 ps=330.3 pd=330.3
* same as mfilter11
mfilter15 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=160 l=20 nf=8 as=26.1 ad=26.1 ps=330.3 pd=330.3
* same as mfilter11
mfilter16 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=160 l=20 nf=8 as=26.1 ad=26.1 ps=330.3 pd=330.3
* same as mfilter11, second section
mfilter21 vss vf vss vss sky130_fd_pr__nfet_01v8 w=160 l=20 nf=8 as=26.1 ad=26.1 ps=330.3 pd=330.3
* same as mfilter11, second section
mfilter22 vss vf vss vss sky130_fd_pr__nfet_01v8 w=160 l=20 nf=8 as=26.1 ad=26.1 ps=330.3 pd=330.3
* same as mfilter11, second section
mfilter23 vss vf vss vss sky130_fd_pr__nfet_01v8 w=160 l=20 nf=8 as=26.1 ad=26.1 ps=330.3 pd=330.3
* same as mfilter11, second section
mfilter24 vss vf vss vss sky130_fd_pr__nfet_01v8 w=160 l=20 nf=8 as=26.1 ad=26.1 ps=330.3 pd=330.3
* same as mfilter11, second section
mfilter25 vss vf vss vss sky130_fd_pr__nfet_01v8 w=160 l=20 nf=8 as=26.1 ad=26.1 ps=330.3 pd=330.3
* same as mfilter11, second section
mfilter26 vss vf vss vss sky130_fd_pr__nfet_01v8 w=160 l=20 nf=8 as=26.1 ad=26.1 ps=330.3 pd=330.3

* reset control
* minimum inverter, fed from vf because rstb drives switches on the pin and a raw supply would ride in on their gates
minvp rstb rst vf vf sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum inverter
minvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* follower and filter power, its own inverter on vdd. the weak pull-up lets power rise about
* 5 ns after reset falls, so the follower's gates open first
mpowerp power rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
* minimum inverter
mpowern power rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* about 1 k to both filter nodes in reset, so vf settles within 0.3 us of the ramp and stands
* still while the pins settle; a moving vf drags the small pin away from its level
rfilterfast vdd ffilter vss sky130_fd_pr__res_high_po w=4.2 l=12
* wide, 20 ohm; the gate swings to vdd outside reset so the switch does not leak past the filter
mfiltersw vf power ffilter vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 as=6 ad=6 ps=50 pd=50
* same as mfiltersw, for the first section
mfiltersw1 vmid power ffilter vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 as=6 ad=6 ps=50 pd=50

xa vf vdd vss ib_a rst rstb power np side
xb vf vdd vss ib_b rst rstb power nn side
.ends

.subckt side vf vdd vss ib rst rstb power out

* reference
* short l, two 1 um fingers, weak inversion at 0.25 ua for the most noise per current
mref rdrain gate vf vf sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.44 ad=0.44 ps=3.74 pd=3.74
* one finger of mcas, so the reference drain sits at the copy's drain voltage
mrefcas gate cg rdrain rdrain sky130_fd_pr__pfet_01v8 w=2 l=0.18 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 1 meg in ten segments, 0.25 v shift that keeps the pin above 0.35 v at ss_cold and mref out of
* triode at ff_hot
rshift1 gate shift1 vf sky130_fd_pr__res_high_po w=0.35 l=100
rshift2 shift1 shift2 vf sky130_fd_pr__res_high_po w=0.35 l=100
rshift3 shift2 shift3 vf sky130_fd_pr__res_high_po w=0.35 l=100
rshift4 shift3 shift4 vf sky130_fd_pr__res_high_po w=0.35 l=100
rshift5 shift4 shift5 vf sky130_fd_pr__res_high_po w=0.35 l=100
rshift6 shift5 shift6 vf sky130_fd_pr__res_high_po w=0.35 l=100
rshift7 shift6 shift7 vf sky130_fd_pr__res_high_po w=0.35 l=100
rshift8 shift7 shift8 vf sky130_fd_pr__res_high_po w=0.35 l=100
rshift9 shift8 shift9 vf sky130_fd_pr__res_high_po w=0.35 l=100
rshift10 shift9 ib vf sky130_fd_pr__res_high_po w=0.35 l=100

* pin bypass
* 4.8 pf, feeds the pin's wire load and the sink's ripple from vf rather than through mref
mbypass vf hold vf vf sky130_fd_pr__pfet_01v8 w=48 l=12 nf=4 as=10.44 ad=10.44 ps=73.74 pd=73.74
* wide, a few k in series with 16 k of bypass at 2 mhz
mholdn hold rstb ib vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 as=1.74 ad=1.74 ps=13.16 pd=13.16
* pmos half for the high pin at ff_hot
mholdp hold rst ib vf sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 as=2.9 ad=2.9 ps=25.16 pd=25.16

* output
* fifteen times mref at the same vds, so the ratio holds over the corners
mcopy drain gate vf vf sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=30 as=4.64 ad=4.64 ps=41.28 pd=41.28
* fifteen times mrefcas, own well
mcas out cg drain drain sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=15 as=4.64 ad=4.64 ps=36.69 pd=36.69
* r_n, 80 k in four segments for matching
rload1 out load1 vss sky130_fd_pr__res_high_po w=0.35 l=20
rload2 load1 load2 vss sky130_fd_pr__res_high_po w=0.35 l=20
rload3 load2 load3 vss sky130_fd_pr__res_high_po w=0.35 l=20
rload4 load3 vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* cascode gate
* the cascode gates hang off the pin through 100 k and their own 2 pf, so out's swing through the
* cascode's gate-drain capacitance stays off rshift and the reference gate
rcg1 ib cg1 vf sky130_fd_pr__res_high_po w=0.35 l=10
rcg2 cg1 cg2 vf sky130_fd_pr__res_high_po w=0.35 l=10
rcg3 cg2 cg3 vf sky130_fd_pr__res_high_po w=0.35 l=10
rcg4 cg3 cg4 vf sky130_fd_pr__res_high_po w=0.35 l=10
rcg5 cg4 cg5 vf sky130_fd_pr__res_high_po w=0.35 l=10
rcg6 cg5 cg6 vf sky130_fd_pr__res_high_po w=0.35 l=10
rcg7 cg6 cg7 vf sky130_fd_pr__res_high_po w=0.35 l=10
rcg8 cg7 cg8 vf sky130_fd_pr__res_high_po w=0.35 l=10
rcg9 cg8 cg9 vf sky130_fd_pr__res_high_po w=0.35 l=10
rcg10 cg9 cglink vf sky130_fd_pr__res_high_po w=0.35 l=10
* opens in reset, so the follower driving cg does not pull on the pin through rcg
mcglinkn cg rstb cglink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* pmos half
mcglinkp cg rst cglink vf sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 2 pf
mcgbypass vf cg vf vf sky130_fd_pr__pfet_01v8 w=20 l=12 as=5.8 ad=5.8 ps=40.58 pd=40.58

* precharge follower
* during reset the bypass and cascode-gate capacitors leave the pin and follow it through a
* unity-gain buffer, so the 0.25 ua sink settles the small pin alone and the capacitors hold its
* final level, to within the buffer offset, when reset is released. the buffer runs from vdd in
* reset only and slews the 6.8 pf with its whole tail of 17 to 30 ua. both pair drains sit on
* matched nmos diodes, since a short pair's drain-voltage offset is tens of mv
* off outside reset; its gate swings to vdd so that nothing leaks into the tail
mfolsw ftop power vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 12 k tail, the pin sits at 1.3 v in reset at ff_hot
rfoltail ftop ftail vss sky130_fd_pr__res_high_po w=0.35 l=13
* short l for a low vsg, own well, wide against mismatch
mfolin fd1 fin ftail ftail sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 as=6.53 ad=6.53 ps=51.16 pd=51.16
* matched to mfolin
mfolfb fd2 follow ftail ftail sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 as=6.53 ad=6.53 ps=51.16 pd=51.16
* long l for matching
mfold1 fd1 fd1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 as=1.16 ad=1.16 ps=12.64 pd=12.64
* matched to mfold1
mfold2 fd2 fd2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 as=1.16 ad=1.16 ps=12.64 pd=12.64
* sinks the input side's current from the output
mfolsink follow fd1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 as=1.16 ad=1.16 ps=12.64 pd=12.64
* turns the feedback side's current up to the pmos mirror
mfolturn fp fd2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 as=1.16 ad=1.16 ps=12.64 pd=12.64
* l of 0.18, the lowest vsg at ss_cold that still mirrors well
mfolpd fp fp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=8 as=6.53 ad=6.53 ps=51.16 pd=51.16
* sources the feedback side's current into the output
mfolsrc follow fp vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.18 nf=7 as=5.8 ad=5.8 ps=44.66 pd=44.66
* the buffer input joins the pin through a small transmission gate that opens at release, before
* the buffer powers down, so the input pair's channel charge never reaches the pin
mfolsensen fin rst ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* pmos half
mfolsensep fin rstb ib vf sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* transmission gates onto the follower output in reset
mfolholdn hold rst follow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* pmos half
mfolholdp hold rstb follow vf sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* same as mfolholdn, for the cascode gate
mfolcgn cg rst follow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* same as mfolholdp
mfolcgp cg rstb follow vf sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* fast settling during reset
* four copies of the output stage drive four copies of r_n in parallel, so the reset level equals
* the normal one while the r_n times c_c settling runs five times faster
* four times mcopy
mfast fdrain fgate vf vf sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=120 as=17.69 ad=17.69 ps=157.38 pd=157.38
* four times mcas
mfastcas out fcas fdrain fdrain sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=60 as=17.69 ad=17.69 ps=145.98 pd=145.98
* four copies of rload in parallel, four segments each, so the reset level matches
rfast11 out f11 vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast12 f11 f12 vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast13 f12 f13 vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast14 f13 fbottom vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast21 out f21 vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast22 f21 f22 vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast23 f22 f23 vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast24 f23 fbottom vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast31 out f31 vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast32 f31 f32 vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast33 f32 f33 vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast34 f33 fbottom vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast41 out f41 vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast42 f41 f42 vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast43 f42 f43 vss sky130_fd_pr__res_high_po w=0.35 l=20
* same as rload1
rfast44 f43 fbottom vss sky130_fd_pr__res_high_po w=0.35 l=20
* wide, 0.1 % of r_n / 4
mfastsw fbottom rst vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 as=6 ad=6 ps=50 pd=50
* the fast copy's gate joins the reference only in reset, to keep the mirror pole free
* transmission gates, since the reference gate sits near 0.7 v at ss_cold and 1.5 v at ff_hot
mgatesw fgate rstb gate vf sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* nmos half
mgateswn fgate rst gate vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* holds the fast copy off outside reset
mgateoff fgate rst vf vf sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* the fast cascode gate leaves cg outside reset, so turning the fast copy off does not kick cg
mcassw fcas rstb cg vf sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* nmos half, the cascode gate falls to 0.4 v at ss_cold
mcasswn fcas rst cg vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* holds the fast cascode off outside reset
mcasoff fcas rst vf vf sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
