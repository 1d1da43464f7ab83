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
* follower power, its own inverter on vdd. the weak pull-up lets power rise about 5 ns after reset
* falls, so the followers' gates open first
mpowerp power rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
* minimum inverter
mpowern power rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* follower switches and the hold dummy, the power signal turned around on vf, so that they act a
* few ns after the hold switches have closed
mlatep late power vf vf sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum inverter
mlaten late power vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* minimum inverter
mlatebp lateb late vf vf sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum inverter
mlatebn lateb late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* ladder joins, their own inverter on vdd, sized to open the joins as fast as the ladder loads
* stop, since the unloaded ladder would otherwise lift vf
mladderp ladder rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* half of mladderp
mladdern ladder rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reset ladder
* in reset a load in each side draws seventeen times the output current from vdd through a ladder
* of sixteen filter units a section, which is the mirror's own current over one unit. the
* ladder's nodes join vmid and vf, which then settle through sections of about 500 ohm and stand
* at their operating levels, since the output current follows vf by about 6 % of its step
xladder1 vdd ladder1 vss ladder
* same as xladder1
xladder2 ladder1 supply vss ladder
* wide, since the filter capacitors charge through the joins; the gate swings to vdd outside reset
mjoinmid vmid ladder ladder1 vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 as=15.95 ad=15.95 ps=116.38 pd=116.38
* same as mjoinmid
mjoinvf vf ladder supply vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 as=15.95 ad=15.95 ps=116.38 pd=116.38
* nmos halves, so that vf and vmid follow the ladder while the supply is still too low for the pmos
mjoinmidn vmid rst ladder1 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 as=15.95 ad=15.95 ps=116.38 pd=116.38
* same as mjoinmidn
mjoinvfn vf rst supply vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 as=15.95 ad=15.95 ps=116.38 pd=116.38

* port buffer power
* late turned around on vdd, so that the buffers and loads shut down a few ns after their
* switches have opened, and the followers' weak power signal stays unloaded
mbufpowerp bufpower late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum inverter
mbufpowern bufpower late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* port join gate
* 1 meg from vf, so the joins close about 30 ns after reset falls. an inverter on rstb gave the
* operating point with reset low no solution at ss_cold, because np then hangs on a gate that the
* solver has not yet found
rlink1 vf link1 vss sky130_fd_pr__res_high_po w=0.35 l=250
rlink2 link1 link2 vss sky130_fd_pr__res_high_po w=0.35 l=250
rlink3 link2 link3 vss sky130_fd_pr__res_high_po w=0.35 l=250
rlink4 link3 link vss sky130_fd_pr__res_high_po w=0.35 l=250
* minimum, draws 1.5 ua from vf in reset
mlinkoff link rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

xa vf vdd vss ib_a rst rstb power bufpower late lateb link supply np side
xb vf vdd vss ib_b rst rstb power bufpower late lateb link supply nn side
.ends

.subckt side vf vdd vss ib rst rstb power bufpower late lateb link supply out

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
* dummy on the hold side, on in reset and off after it, so that the channel charge that mholdp
* takes from the pin at release, about 25 fc at ff_hot, is handed back
mholdpd hold lateb hold vf sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 as=2.9 ad=2.9 ps=25.16 pd=25.16

* output
* fifteen times mref at the same vds, so the ratio holds over the corners
mcopy drain gate vf vf sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=30 as=4.64 ad=4.64 ps=41.28 pd=41.28
* fifteen times mrefcas, own well
mcas own cg drain drain sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=15 as=4.64 ad=4.64 ps=36.69 pd=36.69
* r_n
xload own vss vss load

* cascode gate
* the cascode gates hang off the pin through 100 k and their own 2 pf, so the own node's swing through the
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
* final level, to within the buffer offset, when reset is released
xfollower fin follow power vdd vss follower
* the buffer input joins the pin through a small transmission gate that opens at release, before
* the buffer powers down, so the input pair's channel charge never reaches the pin
mfolsensen fin late ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* pmos half
mfolsensep fin lateb ib vf sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* grounds the buffer input after the gate has opened, since the tail's fall would pull it below
* ground and open the nmos half onto the pin
mfinoff fin lateb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* transmission gates onto the follower output in reset
mfolholdn hold late follow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* pmos half
mfolholdp hold lateb follow vf sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* same as mfolholdn, for the cascode gate
mfolcgn cg late follow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* same as mfolholdp
mfolcgp cg lateb follow vf sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* port reset
* in reset the port and its coupling capacitors leave the mirror's own node and follow it through a
* buffer, so the own node settles through r_n and a fraction of a picofarad, and np stands at the
* own node's exact level to within the buffer's offset
* a few hundred ohm in series with r_in; gate on the link resistor
mjoin out link own vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbuffer bin bout bufpower vdd vss portbuffer
* opens as reset falls, before the join closes and before the buffer shuts down, so the large
* input pair's charge never reaches the own node
mbinsw bin rst own vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* carries the buffer's slew current into 24 pf, opens as reset falls
mboutsw out rst bout vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* grounds the buffer input outside reset. nmos and long, since a pmos pull-up leaked 0.25 ua from
* vdd into the own node in reset at ff_hot
mbinoff bin lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ladder load
xladderload bin supply bufpower lateb rst vdd vss ladderload
.ends

.subckt ladderload in supply power lateb rst vdd vss

* amplifier
* off outside reset, long against leakage into the tail
mldsw ltop power vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* about 70 k, 4 to 15 ua
rldtail ltop ltail vss sky130_fd_pr__res_high_po w=0.35 l=70
* small, since 5 % of the load current moves vf by under 10 mv
mldin ld1 in ltail ltail sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* matched to mldin
mldfb ld2 level ltail ltail sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* diode
mldd1 ld1 ld1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* matched to mldd1
mldd2 ld2 ld2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* same as mldd1
mldsink lgate ld1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* same as mldd1
mldturn lp ld2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* pmos mirror, so that the gate can rise above the pair's tail to the 1.1 v the follower needs at
* ss_cold
mldpd lp lp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* same as mldpd
mldsrc lgate lp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 0.8 pf, the dominant pole, crossover near 10 mhz
mldcomp vss lgate vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
* holds the follower off outside reset
mldoff lgate lateb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* load
* nmos follower from the ladder. a pmos pass needed more gate range than the pair's tail leaves
* at ff_hot
mldpass supply lgate ldrain vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 as=13.05 ad=13.05 ps=95.22 pd=95.22
* opens outside reset, so that the pass device leaks nothing into the resistors
mldpasssw level rst ldrain vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 as=1.74 ad=1.74 ps=13.16 pd=13.16
* r_n over seventeen, one l = 83 unit each, which matches the four l = 20 segments of r_n
rlevel1 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel2 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel3 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel4 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel5 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel6 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel7 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel8 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel9 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel10 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel11 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel12 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel13 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel14 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel15 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel16 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* same as rlevel1
rlevel17 level vss vss sky130_fd_pr__res_high_po w=0.35 l=83
.ends

.subckt portbuffer in out power vdd vss
* off outside reset, long against leakage into the tail
mbufsw btop power vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 as=1.45 ad=1.45 ps=11.16 pd=11.16
* 13 k tail, 20 to 80 ua
rbuftail btop btail vss sky130_fd_pr__res_high_po w=0.35 l=13
* the input sits at 0.34 v, so the pair is pmos in its own well at l = 0.2 for a vsg that fits at
* ss_cold. 128 um2 a device for about 1 mv of offset
mbufin bd1 in btail btail sky130_fd_pr__pfet_01v8 w=640 l=0.2 nf=64 as=95.7 ad=95.7 ps=679.1 pd=679.1
* matched to mbufin
mbuffb bd2 out btail btail sky130_fd_pr__pfet_01v8 w=640 l=0.2 nf=64 as=95.7 ad=95.7 ps=679.1 pd=679.1
* both pair drains on matched diodes, long
mbufd1 bd1 bd1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 as=3.48 ad=3.48 ps=25.74 pd=25.74
* matched to mbufd1
mbufd2 bd2 bd2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 as=3.48 ad=3.48 ps=25.74 pd=25.74
* four times mbufd1, so the buffer sinks 80 ua at ss_cold while the amplifier's precharge lifts the
* coupling capacitors
mbufsink out bd1 vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=16 as=10.44 ad=10.44 ps=77.22 pd=77.22
* same as mbufd2
mbufturn bp bd2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 as=3.48 ad=3.48 ps=25.74 pd=25.74
* l = 4 for the output's drain voltage and for matching; at l = 1 the offset was 4 mv at ff_hot
mbufpd bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=8 as=6.53 ad=6.53 ps=51.16 pd=51.16
* four times mbufpd
mbufsrc out bp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=32 as=24.65 ad=24.65 ps=179.86 pd=179.86
.ends

.subckt follower in out power vdd vss
* off outside reset; its gate swings to vdd so that nothing leaks into the tail
mfolsw ftop power vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 12 k tail, 17 to 30 ua, the input sits at 1.3 v in reset at ff_hot
rfoltail ftop ftail vss sky130_fd_pr__res_high_po w=0.35 l=13
* l = 0.2 for a low vsg, own well. 32 um2, for an offset of about 1.6 mv that the pin carries
* after release; a larger input lifted the pin at power-up and held the mirror off at ss_cold
mfolin fd1 in ftail ftail sky130_fd_pr__pfet_01v8 w=160 l=0.2 nf=16 as=26.1 ad=26.1 ps=185.22 pd=185.22
* matched to mfolin
mfolfb fd2 out ftail ftail sky130_fd_pr__pfet_01v8 w=160 l=0.2 nf=16 as=26.1 ad=26.1 ps=185.22 pd=185.22
* both pair drains sit on matched diodes, since a short pair's drain-voltage offset is tens of mv.
* long l, so that the output's drain voltage costs under a millivolt of offset
mfold1 fd1 fd1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 as=3.48 ad=3.48 ps=25.74 pd=25.74
* matched to mfold1
mfold2 fd2 fd2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 as=3.48 ad=3.48 ps=25.74 pd=25.74
* sinks the input side's current from the output
mfolsink out fd1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 as=3.48 ad=3.48 ps=25.74 pd=25.74
* turns the feedback side's current up to the pmos mirror
mfolturn fp fd2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 as=3.48 ad=3.48 ps=25.74 pd=25.74
* l of 2 for the output's drain voltage and for matching, wide for a vsg that fits at ss_cold
mfolpd fp fp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2.0 nf=16 as=13.05 ad=13.05 ps=95.22 pd=95.22
* sources the feedback side's current into the output
mfolsrc out fp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2.0 nf=16 as=13.05 ad=13.05 ps=95.22 pd=95.22
.ends

.subckt load top bottom vss
* 80 k in four segments for matching
rload1 top load1 vss sky130_fd_pr__res_high_po w=0.35 l=20
rload2 load1 load2 vss sky130_fd_pr__res_high_po w=0.35 l=20
rload3 load2 load3 vss sky130_fd_pr__res_high_po w=0.35 l=20
rload4 load3 bottom vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends

.subckt ladder top bottom vss
* filter units in parallel, so that the ratio to rfilter1 holds over the resistor corners
runit1 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit2 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit3 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit4 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit5 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit6 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit7 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit8 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit9 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit10 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit11 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit12 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit13 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit14 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit15 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit16 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
.ends
