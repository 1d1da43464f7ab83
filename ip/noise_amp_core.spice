.subckt noise_amp_core vdd vss ib rst mute outp outn inp inn cms pre

* pmos bias from the 5 ua sink
* wide, so the pin stays near 0.47 v at ss_cold for the sink's cascode, and matched to the copies
mbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 as=5.22 ad=5.22 ps=38.61 pd=38.61
* 1.5 pf to vdd
cbypass1 ib vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* 1.5 pf to vdd
cbypass2 ib vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* filtered gate of the copies
* the pin does not follow vdd closely at 2 mhz, so the copies hang off it through 280 k and 3 pf.
* the resistor sits over an n-well on vdd, so its own capacitance does not pull the gate to vss
rpfilter ib pbias vdd sky130_fd_pr__res_high_po w=0.35 l=300
* shorts the filter in reset, so the bias is up at once
mpfast ib rst pbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* pmos half, since the nmos passes 1 v poorly and left pbias 0.1 v behind the pin
mpfastp ib rstb pbias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 1.5 pf to vdd
cpbypass1 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* 1.5 pf to vdd
cpbypass2 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* start-up kick
* the supply ramp leaves the pin and its 6 pf of bypass near vdd, and the 5 ua sink alone takes
* about 1 us to pull them down, while the 5 pf of nmos gates on nbias charge at 10 ua. in reset a
* sink on the pin and a follower on nbias help until a copy on the pin carries its share
* about 100 ua while the kick runs
mkick ib kickon vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* lifts nbias past its level, and mndiode brings it back within the reset
mnkick vdd kickon nbias vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* twice mbias, lifts kickgate once the pin is close to its level
mkickdet kickgate ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 as=9.86 ad=9.86 ps=72.93 pd=72.93
* about 6 ua against the copy's 10 ua, in reset only. l of 20 failed the first time step at ss_cold
mkickdown kickgate rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* minimum inverter, kickon is high while the kick runs and low outside reset
mkickinvp kickon kickgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum inverter
mkickinvn kickon kickgate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* nmos bias
* twice mbias, 10 ua, so the nmos gates charge within the reset
mncopy ncopyd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 as=9.86 ad=9.86 ps=72.93 pd=72.93
* cascode keeps vdd off nbias
mncopycas nbias pcas ncopyd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 as=2.9 ad=2.9 ps=21.45 pd=21.45
* long l, master of every nmos source
mndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 as=2.9 ad=2.9 ps=21.45 pd=21.45
* 190 k with mnbypass, 500 khz
rnfilter nbias nbf vss sky130_fd_pr__res_high_po w=0.35 l=200
* shorts the filter in reset
mnfast nbias rst nbf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 1.7 pf
mnbypass vss nbf vss vss sky130_fd_pr__nfet_01v8 w=40 l=5 nf=4 as=7.25 ad=7.25 ps=51.45 pd=51.45

* cascode gate biases
* nbias needs pcas and pcas needs nbf, so pcas is pulled low while the kick runs, to leave no
* zero-current state. it is released before the end of reset, so pcas does not step at release
mpckick pcas kickon vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* start-up outside reset
* a copy on pbias against a copy of mndiode twice as strong. with nbias low the copy on pbias lifts
* starton and pcas is pulled down until nbias carries its current, then starton falls to vss and
* the pull-down is off. without it the bias can rest with nbias near 0.2 v when no reset comes
* 0.6 ua, an eighth of mbias
mstartref starton pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 1.25 ua at the nbias level, an eighth of mndiode
mstartdet starton nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* as mpckick
mpcstart pcas starton vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 5 ua for the pmos cascode gate
mpcsink pcas nbf vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 as=1.74 ad=1.74 ps=12.87 pd=12.87
* narrow long diode, pcas 0.18 v at ss_cold, where the trims keep 0.15 v of margin
mpcdiode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 1.5 pf, so the fold nodes follow vdd
cpcbypass pcas vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* same as mbias, 5 ua
mnccopy nccopyd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 as=5.22 ad=5.22 ps=38.61 pd=38.61
* cascode keeps vdd off ncas
mnccopycas ncas pcas nccopyd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 as=1.74 ad=1.74 ps=12.87 pd=12.87
* narrow long diode, sinks 0.2 v above vdsat at ss_cold
mncdiode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
* 0.3 pf
mncbypass vss ncas vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 as=4.35 ad=4.35 ps=30.87 pd=30.87

* common-mode reference and input cascode gate
* same as mbias, 5 ua
mrefcopy refcopyd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 as=5.22 ad=5.22 ps=38.61 pd=38.61
* same as mnccopycas. without it the reference moved with vdd by the 230 k over the copy's own
* output resistance, -22 db, and the common-mode loop carried that to the outputs
mrefcas icas pcas refcopyd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 as=1.74 ad=1.74 ps=12.87 pd=12.87
* 45 k, icas 0.22 v above vref, so the input pair keeps its drain margin as the common mode moves.
* more leaves mrefcopy in triode at ss_cold when the bias current runs 10 % high
rcasshift icas vref vss sky130_fd_pr__res_high_po w=0.35 l=48
* 170 k, 0.9 v at tt, tracks the resistor corner like r_n
rref vref vss vss sky130_fd_pr__res_high_po w=0.35 l=180
* 0.3 pf, small enough to settle within the reset
mibypass vss icas vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 as=4.35 ad=4.35 ps=30.87 pd=30.87
* 0.3 pf
mrefbypass vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 as=4.35 ad=4.35 ps=30.87 pd=30.87

* first stage, folded cascode
* wide, moderate inversion for gm, l of 0.5 for offset
min1 drainn inp tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 as=9.42 ad=9.42 ps=68.77 pd=68.77
* matched to min1
min2 drainp inn tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 as=9.42 ad=9.42 ps=68.77 pd=68.77
* the fold nodes follow vdd, and without these cascodes their swing reaches the input gates through
* the pair's gate-drain capacitance
mincasn foldn icas drainn vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 as=7.54 ad=7.54 ps=55.77 pd=55.77
* matched to mincasn
mincasp foldp icas drainp vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 as=7.54 ad=7.54 ps=55.77 pd=55.77
* 60 ua tail, six times mndiode, wide for 0.18 v margin at ss_cold
mtail tail nbf vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=24 as=14.5 ad=14.5 ps=107.2 pd=107.2
* the whole top current comes from the cmfb. with the pair off the sinks then win and pull the
* first stage down, which breaks the latch at the rail that a fixed top current would allow
* 45 ua, 4.5 times mcmdiode
mtrimn foldn pcm vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=9 as=5.8 ad=5.8 ps=42.9 pd=42.9
* matched to mtrimn
mtrimp foldp pcm vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=9 as=5.8 ad=5.8 ps=42.9 pd=42.9
* wide, low vsg, so the fold nodes sit high enough for the trims at ss_cold
mpcasn firstn pcas foldn vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 as=9.86 ad=9.86 ps=72.93 pd=72.93
* matched to mpcasn
mpcasp firstp pcas foldp vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 as=9.86 ad=9.86 ps=72.93 pd=72.93
* moderate inversion, 0.26 v margin at ff_hot
mncasn firstn ncas sinkn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=2.9 ad=2.9 ps=21.45 pd=21.45
* matched to mncasn
mncasp firstp ncas sinkp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=2.9 ad=2.9 ps=21.45 pd=21.45
* 15 ua, 1.5 times mndiode
msinkn sinkn nbf vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 as=4.06 ad=4.06 ps=30.03 pd=30.03
* matched to msinkn
msinkp sinkp nbf vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 as=4.06 ad=4.06 ps=30.03 pd=30.03

* output stage
* the load gate comes from a diode of its own, since the 40 um load devices on pbias pulled that
* filtered node off vdd through their gate-drain capacitance
* 20 ua, twice mndiode
mloadsink pload nbf vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 as=5.22 ad=5.22 ps=38.61 pd=38.61
* 20 ua diode, low impedance at 2 mhz
mloaddiode pload pload vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 as=5.22 ad=5.22 ps=38.61 pd=38.61
* 40 ua, gm near 0.7 ms, output common mode near 0.9 v
mdrvn outn firstp vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 as=3.62 ad=3.62 ps=26.45 pd=26.45
* matched to mdrvn
mdrvp outp firstn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 as=3.62 ad=3.62 ps=26.45 pd=26.45
* 40 ua, twice mloaddiode
mloadn outn pload vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 as=9.86 ad=9.86 ps=72.93 pd=72.93
* matched to mloadn
mloadp outp pload vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 as=9.86 ad=9.86 ps=72.93 pd=72.93
* miller compensation, 0.15 pf. it sets both loops, so a larger value narrows the closed-loop band
* and a smaller one lifts the common-mode crossover into the second pole
ccompn outn zeron sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* 13 k, zero in the left half plane
rzeron zeron firstp vss sky130_fd_pr__res_high_po w=1 l=40
* matched to ccompn
ccompp outp zerop sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* matched to rzeron
rzerop zerop firstn vss sky130_fd_pr__res_high_po w=1 l=40

* compensation in mute
* the mute shunts rf, so the feedback factor rises from about 0.09 to 0.5 and the loop would cross
* inside the phase dip of the input node. more miller capacitance is switched in with the shunts
* compoff is low while mute is high outside reset, as the network's shunts
* minimum nand
mcompgatem compoff mute vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum nand
mcompgater compoff rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum nand
mcompgatemn compoff mute complow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum nand
mcompgatern complow rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* well on the output, since only a pmos conducts near 1 v at ss_cold. about 7 k there
mcompswn outn compoff mutecn outn sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 as=2.9 ad=2.9 ps=21.45 pd=21.45
* 0.29 pf
ccompmuten mutecn nullcn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* 6.5 k. the 13 k of rzeron would raise the loop gain above 100 mhz to near 0 db once the feedback
* factor is 0.5, and none leaves a zero in the right half plane
rnullcn nullcn firstp vss sky130_fd_pr__res_high_po w=1 l=20
* matched to mcompswn
mcompswp outp compoff mutecp outp sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 as=2.9 ad=2.9 ps=21.45 pd=21.45
* matched to ccompmuten
ccompmutep mutecp nullcp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* matched to rnullcn
rnullcp nullcp firstn vss sky130_fd_pr__res_high_po w=1 l=20
* the capacitors' switch-side plates would float outside mute, and a floating node there made the
* operating point fail to converge in one mismatch sample at ss_cold. keepers tie each plate to its
* other side while the switches are open
mkeepn mutecn compoff nullcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* matched to mkeepn
mkeepp mutecp compoff nullcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* common-mode feedback, 20 ua
* the second stage inverts, so cms drives the side whose diode sets the trims
* narrow, vgs near 0.8 v, so the pair stays saturated under the 0.42 v diode drains at ss_cold
mcmref cmd vref cmsrcr vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
* matched to mcmref
mcmsense pcm cms cmsrcs vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
* 1.8 k. the pair's gm, and with it the common-mode crossover, rises at -40 c, which left 55
* degrees with fast transistors; this holds 57. more lowers the supply rejection with the low
* resistors at -40 c, where the tail already sits in triode. at ss_cold the tail keeps 45 mv
* above its vdsat
rcmdegr cmsrcr cmtail vss sky130_fd_pr__res_high_po w=0.35 l=2
* matched to rcmdegr
rcmdegs cmsrcs cmtail vss sky130_fd_pr__res_high_po w=0.35 l=2
* 20 ua
mcmtail cmtail nbf vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=9 as=5.8 ad=5.8 ps=42.9 pd=42.9
* matched to mcmdiode
mcmload cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 as=1.74 ad=1.74 ps=12.87 pd=12.87
* l of 0.5 keeps the pcm pole high
mcmdiode pcm pcm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 as=1.74 ad=1.74 ps=12.87 pd=12.87

* precharge buffer of the sensed common mode, on in reset only
* the input common mode equals the output common mode, so the coupling nodes are charged to cms.
* they are not tied to the outputs, because that makes a unity-gain buffer of the amplifier
* weak pull-up, so the buffer shuts down a few ns after the precharge switches have opened. the
* other order lets the buffer output jump toward vdd and carries the jump onto the coupling nodes
mbufinvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
* minimum inverter
mbufinvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* passes nbf to the tail in reset
mbufonn bufgate rst nbf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* pmos half
mbufonp bufgate rstb nbf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* holds the tail off outside reset
mbufoff bufgate rstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* 100 ua, up to 50 ua into each 24 pf coupling node
mbuftail buftail bufgate vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=40 as=23.8 ad=23.8 ps=175.9 pd=175.9
* small gate on cms, which sets the common-mode loop in reset
mbufin bufd cms buftail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 as=2.61 ad=2.61 ps=20.61 pd=20.61
* matched to mbufin, output tied back to its gate
mbuffb pre pre buftail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 as=2.61 ad=2.61 ps=20.61 pd=20.61
* load diode
mbufload bufd bufd vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 as=7.54 ad=7.54 ps=55.77 pd=55.77
* matched to mbufload
mbufout pre bufd vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 as=7.54 ad=7.54 ps=55.77 pd=55.77
.ends
