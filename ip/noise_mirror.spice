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
* ladder joins, their own inverter on vdd, sized to open the joins as fast as the bank stops, since
* the unloaded ladder would otherwise lift vf
mladderp ladder rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* half of mladderp
mladdern ladder rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reset ladder
* in reset the bank, its diode, the master and the replica draw 34 copies of the output current
* from vdd through a ladder of thirty-two filter units a section, which is the mirror's own current over
* one unit to within 0.5 % at every corner. the ladder's nodes join vmid and vf, which then settle
* through sections of about 300 ohm and stand at their operating levels. the joins carry only the
* ratio error, and outside reset the ladder carries nothing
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

xa vf vdd vss ib_a rst rstb power late lateb supply np side
xb vf vdd vss ib_b rst rstb power late lateb supply nn side
.ends

.subckt side vf vdd vss ib rst rstb power late lateb supply out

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
mcas out cg drain drain sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=15 as=4.64 ad=4.64 ps=36.69 pd=36.69
* r_n
xload out vss vss load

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

* reset bank
* in reset a bank of thirty-one output copies drives thirty-one copies of r_n on its own node, which joins out,
* so r_n times c_c settles 32 times faster. the bank has its own gate, because the reference
* gate slews at the 0.25 ua sink and would take microseconds to pull a bank that size down. a
* servo holds a master copy on the bank gate at the level of a replica copy on the reference gate,
* both on copies of r_n, so that the bank matches the output to the servo's offset
* the replica gate joins the reference gate in reset only, to keep the mirror pole free. nmos only,
* as a pmos half would leak from vf into the reference gate outside reset; the reference gate is
* 0.56 v below vdd at ff_hot
mrepsw repgate rst gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* holds the replica gate at vf outside reset, 0.2 v below its source, so that the replica's drain
* stays defined while its cascode is off
mrepoff repgate rst vf vf sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* the copies' cascode gate joins cg in reset; nmos only, so that it can be held at vdd without a
* pmos half leaking into cg
mfcassw fcas rst cg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* holds the cascodes off outside reset
mfcasoff fcas rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* same as mcopy, fed from the ladder
mrep repdrain repgate supply supply sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=30 as=4.64 ad=4.64 ps=41.28 pd=41.28
* same as mcas
mrepcas level fcas repdrain repdrain sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=15 as=4.64 ad=4.64 ps=36.69 pd=36.69
* same as r_n
xrepload level vss vss load

* servo
xservo mlevel level ctl power vdd vss servo
* holds the servo output low outside reset
mctloff ctl rstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* degenerated by a copy of r_n, so that the loop gain past the amplifier stays near 1
mconvert fgate ctl sense vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 as=1.39 ad=1.39 ps=11.16 pd=11.16
* same as r_n
xsenseload sense vss vss load
* the bank gate's diode, one cascoded copy, so that the bank gate settles within about 10 ns and
* the diode draws about one copy's current from the ladder
mfgate gdrain fgate supply supply sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=30 as=4.64 ad=4.64 ps=41.28 pd=41.28
* same as mcas
mfgatecas fgate fcas gdrain gdrain sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=15 as=4.64 ad=4.64 ps=36.69 pd=36.69
* holds the bank gate at its source outside reset. it pulls from the ladder, which leaves vf at
* release, since the bank gate's 1 pc would otherwise come out of vf
mfgateoff fgate rst supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* keepers. outside reset the bank's inner nodes would float between two off devices and leave the
* operating point ill-defined at ss_cold
mbankkeep bdrain rst supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* same as mbankkeep
mboutkeep bout rst supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* same as mcopy, on the bank gate
mmaster mdrain fgate supply supply sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=30 as=4.64 ad=4.64 ps=41.28 pd=41.28
* same as mcas
mmastercas mlevel fcas mdrain mdrain sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=15 as=4.64 ad=4.64 ps=36.69 pd=36.69
* same as r_n
xmasterload mlevel vss vss load

* bank
* thirty times mmaster and two thirds, which takes out the 1 % by which np stood high in reset
mbank bdrain fgate supply supply sky130_fd_pr__pfet_01v8 w=920 l=0.15 nf=920 as=133.69 ad=133.69 ps=1189.35 pd=1189.35
* same ratio to mmastercas
mbankcas bout fcas bdrain bdrain sky130_fd_pr__pfet_01v8 w=920 l=0.18 nf=460 as=133.69 ad=133.69 ps=1055.68 pd=1055.68
* r_n each
xbankload1 fout vss vss load
* same as xbankload1
xbankload2 fout vss vss load
* same as xbankload1
xbankload3 fout vss vss load
* same as xbankload1
xbankload4 fout vss vss load
* same as xbankload1
xbankload5 fout vss vss load
* same as xbankload1
xbankload6 fout vss vss load
* same as xbankload1
xbankload7 fout vss vss load
* same as xbankload1
xbankload8 fout vss vss load
* same as xbankload1
xbankload9 fout vss vss load
* same as xbankload1
xbankload10 fout vss vss load
* same as xbankload1
xbankload11 fout vss vss load
* same as xbankload1
xbankload12 fout vss vss load
* same as xbankload1
xbankload13 fout vss vss load
* same as xbankload1
xbankload14 fout vss vss load
* same as xbankload1
xbankload15 fout vss vss load
* same as xbankload1
xbankload16 fout vss vss load
* same as xbankload1
xbankload17 fout vss vss load
* same as xbankload1
xbankload18 fout vss vss load
* same as xbankload1
xbankload19 fout vss vss load
* same as xbankload1
xbankload20 fout vss vss load
* same as xbankload1
xbankload21 fout vss vss load
* same as xbankload1
xbankload22 fout vss vss load
* same as xbankload1
xbankload23 fout vss vss load
* same as xbankload1
xbankload24 fout vss vss load
* same as xbankload1
xbankload25 fout vss vss load
* same as xbankload1
xbankload26 fout vss vss load
* same as xbankload1
xbankload27 fout vss vss load
* same as xbankload1
xbankload28 fout vss vss load
* same as xbankload1
xbankload29 fout vss vss load
* same as xbankload1
xbankload30 fout vss vss load
* same as xbankload1
xbankload31 fout vss vss load
* in series with the bank's cascoded output, so its resistance costs nothing; outside reset it
* keeps the off bank from leaking into the loads (0.3 ua a side at ff_hot)
mbanksw fout rst bout vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 as=4.35 ad=4.35 ps=31.74 pd=31.74
* a few hundred ohm, since fout stands at the level of out and the join carries only the coupling
* capacitor's current
mbankjoin out rst fout vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
.ends

.subckt servo inp inn out power vdd vss
* off outside reset, long l against the leakage into the grounded tail, 60 na at ff_hot at l = 0.15
mservosw stop power vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* grounds the tail outside reset, where it would float
mservokeep stail power vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* about 100 k, 5 to 10 ua
rservotail stop stail vss sky130_fd_pr__res_high_po w=0.35 l=95
* low inputs near 0.3 v, own well
mservop s1d inp stail stail sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 as=3.63 ad=3.63 ps=29.74 pd=29.74
* matched to mservop
mservon s1 inn stail stail sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 as=3.63 ad=3.63 ps=29.74 pd=29.74
* long l
mservod s1d s1d vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* matched to mservod
mservom s1 s1d vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* second stage, four times mservod at about four times its current, so that s1 sits near the
* diode's level and the offset stays under a millivolt
mservo2 out s1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 as=3.48 ad=3.48 ps=25.74 pd=25.74
* about 50 k load from the tail's top
rservoload stop out vss sky130_fd_pr__res_high_po w=0.35 l=47
* about 2 pf in two units, a crossover near 4 mhz, below the bank gate's and the master output's
* poles near 13 mhz
cservo1 out s1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* same as cservo1
cservo2 out s1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends

.subckt follower in out power vdd vss
* off outside reset; its gate swings to vdd so that nothing leaks into the tail
mfolsw ftop power vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 12 k tail, 17 to 30 ua, the input sits at 1.3 v in reset at ff_hot
rfoltail ftop ftail vss sky130_fd_pr__res_high_po w=0.35 l=13
* short l for a low vsg, own well, wide against mismatch
mfolin fd1 in ftail ftail sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 as=6.53 ad=6.53 ps=51.16 pd=51.16
* matched to mfolin
mfolfb fd2 out ftail ftail sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 as=6.53 ad=6.53 ps=51.16 pd=51.16
* both pair drains sit on matched diodes, since a short pair's drain-voltage offset is tens of mv.
* long l, so that the output's drain voltage costs under a millivolt of offset
mfold1 fd1 fd1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 as=3.48 ad=3.48 ps=25.74 pd=25.74
* matched to mfold1
mfold2 fd2 fd2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 as=3.48 ad=3.48 ps=25.74 pd=25.74
* sinks the input side's current from the output
mfolsink out fd1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 as=3.48 ad=3.48 ps=25.74 pd=25.74
* turns the feedback side's current up to the pmos mirror
mfolturn fp fd2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 as=3.48 ad=3.48 ps=25.74 pd=25.74
* l of 1 for the output's drain voltage, wide for a vsg that fits at ss_cold
mfolpd fp fp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1.0 nf=16 as=13.05 ad=13.05 ps=95.22 pd=95.22
* sources the feedback side's current into the output
mfolsrc out fp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1.0 nf=16 as=13.05 ad=13.05 ps=95.22 pd=95.22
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
* same as runit1
runit17 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit18 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit19 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit20 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit21 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit22 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit23 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit24 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit25 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit26 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit27 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit28 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit29 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit30 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit31 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
* same as runit1
runit32 top bottom vss sky130_fd_pr__res_high_po w=0.35 l=9
.ends
