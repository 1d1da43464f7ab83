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
* 3 k, with the 12 k chain a fifth of the filter resistance while the fast copies draw five times the current
rfilterfast vdd ffilter vss sky130_fd_pr__res_high_po w=1.4 l=12
* wide, 20 ohm against 2.4 k
mfiltersw vf rstb ffilter vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 as=6 ad=6 ps=50 pd=50

xa vf vss ib_a rst rstb np side
xb vf vss ib_b rst rstb nn side
.ends

.subckt side vf vss ib rst rstb out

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
* unity-gain buffer, so the 0.25 ua sink settles the pin alone and the capacitors hold its
* final level, to within the buffer offset, when reset is released
* powered from vf in reset only, so its idle wells carry no raw supply ripple onto the pin
mfolsw ftop rstb vf vf sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 15 k tail, 0.7 to 4 ua, since the pair has little headroom under vf at ff_hot
rfoltail ftop ftail vss sky130_fd_pr__res_high_po w=0.35 l=15
* l of 0.5 against the drain-voltage offset of a short pair, wide and in its own well for a low vsg
mfolin fdiode ib ftail ftail sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 as=6.53 ad=6.53 ps=51.16 pd=51.16
* matched to mfolin
mfolfb follow follow ftail ftail sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 as=6.53 ad=6.53 ps=51.16 pd=51.16
* long l for matching
mfoldiode fdiode fdiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 as=0.87 ad=0.87 ps=8.58 pd=8.58
* matched to mfoldiode
mfolload follow fdiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 as=0.87 ad=0.87 ps=8.58 pd=8.58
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
* four copies of rload in parallel, so the reset level matches to the contact resistance
rfast1 out fbottom vss sky130_fd_pr__res_high_po w=0.35 l=80
* same as rfast1
rfast2 out fbottom vss sky130_fd_pr__res_high_po w=0.35 l=80
* same as rfast1
rfast3 out fbottom vss sky130_fd_pr__res_high_po w=0.35 l=80
* same as rfast1
rfast4 out fbottom vss sky130_fd_pr__res_high_po w=0.35 l=80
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
