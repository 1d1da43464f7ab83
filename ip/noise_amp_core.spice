.subckt noise_amp_core vdd vss ib rst outp outn inp inn cms pre

* bias from the 5 ua sink
* long l, master of the top sources
mbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 as=1.74 ad=1.74 ps=16.58 pd=16.58
* same as mbias, 5 ua into the nmos master
mncopy nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 as=1.74 ad=1.74 ps=16.58 pd=16.58
* 3 pf, ties the pmos bias to vdd at 2 mhz so wire load on ib does not move the top currents
mbypass vdd ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
* long l, nmos master
mndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 as=1.74 ad=1.74 ps=16.58 pd=16.58

* cascode gate biases
* 5 ua for the pmos cascode bias
mpcsink pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 as=1.74 ad=1.74 ps=16.58 pd=16.58
* narrow long diode, cascode gates about 0.3 v inside the rail
mpcdiode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 5 ua for the nmos cascode bias
mnccopy ncas ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 as=1.74 ad=1.74 ps=16.58 pd=16.58
* narrow long diode, sinks get 0.1 v above vdsat at ss_cold
mncdiode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 as=0.17 ad=0.17 ps=1.78 pd=1.78

* common-mode reference
* 5 ua into rref
mrefcopy vref ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 as=1.74 ad=1.74 ps=16.58 pd=16.58
* 180 k, 0.9 v at tt, tracks the resistor corner like r_n
rref vref vss vss sky130_fd_pr__res_high_po w=0.35 l=180
* 0.8 pf, small enough to settle in 0.2 us
cref vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* input pair, 40 ua a side
* wide, moderate inversion for gm, l of 0.5 for offset
min1 foldn inp tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 as=9.42 ad=9.42 ps=123.48 pd=123.48
* matched to min1
min2 foldp inn tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 as=9.42 ad=9.42 ps=123.48 pd=123.48
* 80 ua tail, wide for 0.1 v margin at ss_cold
mtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=32 as=19.14 ad=19.14 ps=265.28 pd=265.28

* top sources, 60 ua fixed and 10 ua from the cmfb
* twelve times mbias
mtopn foldn ib vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=24 as=14.5 ad=14.5 ps=198.96 pd=198.96
* twelve times mbias
mtopp foldp ib vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=24 as=14.5 ad=14.5 ps=198.96 pd=198.96
* same as mcmdiode, small share keeps the cmfb loop slow
mtrimn foldn pcm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 as=1.74 ad=1.74 ps=16.58 pd=16.58
* same as mcmdiode
mtrimp foldp pcm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 as=1.74 ad=1.74 ps=16.58 pd=16.58

* folded cascodes, 30 ua a side
* wide, low vsg for headroom at ss_cold
mpcasn outn pcas foldn vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 as=7.83 ad=7.83 ps=98.32 pd=98.32
* matched to mpcasn
mpcasp outp pcas foldp vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 as=7.83 ad=7.83 ps=98.32 pd=98.32
* moderate inversion, 0.5 v margin
mncasn outn ncas sinkn vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 as=3.77 ad=3.77 ps=30.5 pd=30.5
* matched to mncasn
mncasp outp ncas sinkp vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 as=3.77 ad=3.77 ps=30.5 pd=30.5
* six times mndiode
msinkn sinkn nbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 as=7.54 ad=7.54 ps=99.48 pd=99.48
* six times mndiode
msinkp sinkp nbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 as=7.54 ad=7.54 ps=99.48 pd=99.48

* cmfb amplifier, 20 ua
* small, low gm keeps the cm crossover near 40 mhz
mcmsense cmd cms cmtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* matched to mcmsense
mcmref pcm vref cmtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* four times mndiode
mcmtail cmtail nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 as=5.22 ad=5.22 ps=66.32 pd=66.32
* matched to mcmdiode
mcmload cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 as=1.74 ad=1.74 ps=16.58 pd=16.58
* l of 0.5 keeps the pcm pole above 150 mhz
mcmdiode pcm pcm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 as=1.74 ad=1.74 ps=16.58 pd=16.58

* precharge buffer of the common-mode reference, on in reset only
* the coupling nodes are charged from here and not from the outputs, because an output tied back
* to an input makes the amplifier a unity-gain buffer with 35 degrees of phase margin
* minimum inverter
mbufinvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum inverter
mbufinvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* passes nbias to the tail in reset
mbufonn bufgate rst nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* pmos half
mbufonp bufgate rstb nbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* holds the tail off outside reset
mbufoff bufgate rstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* 40 ua, slews 48 pf by 0.9 v in about 1 us
mbuftail buftail bufgate vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 as=9.57 ad=9.57 ps=132.64 pd=132.64
* twice mcmsense, 20 ua a side
mbufin bufd vref buftail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 as=1.74 ad=1.74 ps=16.58 pd=16.58
* matched to mbufin, output tied back to its gate
mbuffb pre pre buftail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 as=1.74 ad=1.74 ps=16.58 pd=16.58
* load diode
mbufload bufd bufd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 as=2.32 ad=2.32 ps=20.64 pd=20.64
* matched to mbufload
mbufout pre bufd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 as=2.32 ad=2.32 ps=20.64 pd=20.64
.ends
