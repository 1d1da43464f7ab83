.subckt noise_amp_network vdd vss rst mute np nn outp outn ap an inp inn cms pre

* coupling, 24 pf a side
* sixteen 1.5 pf units a side, corner under 100 khz with r_n and r_in at ff_hot
ccoupp1 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp2 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp3 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp4 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp5 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp6 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp7 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp8 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp9 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp10 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp11 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp12 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp13 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp14 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp15 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp16 gatedp xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* matched to ccoupp
ccoupn1 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn2 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn3 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn4 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn5 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn6 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn7 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn8 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn9 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn10 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn11 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn12 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn13 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn14 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn15 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn16 gatedn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* gain network, 900 k over 90 k including r_n
* 10 k, small against r_n
rinp xp inp vss sky130_fd_pr__res_high_po w=0.35 l=10
* 10 k
rinn xn inn vss sky130_fd_pr__res_high_po w=0.35 l=10

* 900 k in ten segments, since the kit lumps a resistor's capacitance at its ends
rfbp1 outn fbp1 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbp2 fbp1 fbp2 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbp3 fbp2 fbp3 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbp4 fbp3 fbp4 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbp5 fbp4 fbp5 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbp6 fbp5 fbp6 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbp7 fbp6 fbp7 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbp8 fbp7 fbp8 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbp9 fbp8 fbp9 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbp10 fbp9 inp vss sky130_fd_pr__res_high_po w=0.35 l=90

* matched to rfbp
rfbn1 outp fbn1 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbn2 fbn1 fbn2 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbn3 fbn2 fbn3 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbn4 fbn3 fbn4 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbn5 fbn4 fbn5 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbn6 fbn5 fbn6 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbn7 fbn6 fbn7 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbn8 fbn7 fbn8 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbn9 fbn8 fbn9 vss sky130_fd_pr__res_high_po w=0.35 l=90
rfbn10 fbn9 inn vss sky130_fd_pr__res_high_po w=0.35 l=90

* 22 ff, closed-loop band 8.7 mhz at ss_cold, and the lead that keeps the loop stable against the
* capacitance along rf. more narrows the band and the muted noise, less widens both
cfbp outn inp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* 22 ff
cfbn outp inn sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* common-mode sense
* 2 meg in ten segments, keeps the open-loop gain above 50 db
rcmp1 outp cmp1 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmp2 cmp1 cmp2 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmp3 cmp2 cmp3 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmp4 cmp3 cmp4 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmp5 cmp4 cmp5 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmp6 cmp5 cmp6 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmp7 cmp6 cmp7 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmp8 cmp7 cmp8 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmp9 cmp8 cmp9 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmp10 cmp9 cms vss sky130_fd_pr__res_high_po w=0.35 l=200

* matched to rcmp
rcmn1 outn cmn1 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmn2 cmn1 cmn2 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmn3 cmn2 cmn3 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmn4 cmn3 cmn4 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmn5 cmn4 cmn5 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmn6 cmn5 cmn6 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmn7 cmn6 cmn7 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmn8 cmn7 cmn8 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmn9 cmn8 cmn9 vss sky130_fd_pr__res_high_po w=0.35 l=200
rcmn10 cmn9 cms vss sky130_fd_pr__res_high_po w=0.35 l=200

* 34 ff each with 0.25 pf from cms to vss: at the crossover the sensed common mode is about 0.4 of
* the output's, which brings the common-mode loop down to the differential one. the dc sense is
* the resistors' alone, so the precharge still gets the true common mode
ccmp outp cms sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* 34 ff
ccmn outn cms sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* 0.25 pf
ccmg cms vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* filtered rail for the switch drivers
* two 190 k sections with 3.4 pf each, about 37 db at 2 mhz. the drivers draw no static current
rquiet1 vdd quietmid vss sky130_fd_pr__res_high_po w=0.35 l=200
* 3.4 pf
mquietcap1 vss quietmid vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 as=7.25 ad=7.25 ps=51.45 pd=51.45
* second section
rquiet2 quietmid quiet vss sky130_fd_pr__res_high_po w=0.35 l=200
* 3.4 pf
mquietcap2 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 as=7.25 ad=7.25 ps=51.45 pd=51.45
* shorted to vdd in reset. the rail would otherwise take several microseconds to charge, and the
* mute switches would not follow np while the coupling nodes are precharged. quietmid then
* charges from both ends within about 0.3 us
mquietfast quiet fastb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* own inverter on vdd, since a gate on rstb, which hangs on quiet, gave the operating point a second
* solution with quiet at 0 v at ss_cold
mfastbp fastb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum inverter
mfastbn fastb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* switch drivers on the filtered rail
* drives the 256 um of precharge switches, so that they open within a nanosecond of release and
* before the buffer in the core shuts down
minvp rstb rst quiet quiet sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* minimum inverter
minvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* pass is low while mute is high outside reset. in reset the mute switches stay closed, so the
* coupling capacitors are precharged against np and nn themselves
* minimum nand
mpassmp pass mute quiet quiet sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum nand
mpassrp pass rstb quiet quiet sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum nand
mpassmn pass mute passlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum nand
mpassrn passlow rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* precharge during reset
* both coupling nodes are tied to the buffered sensed common mode
* at ss_cold the nmos half is off at 0.97 v and the pmos half works near threshold, so the pmos is
* wide and sits in its own well on the coupling node, which removes its body effect
* nmos half, for ff_hot
mprenp xp rst pre vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 128 um, slews 24 pf within the reset at ss_cold
mprepp xp rstb pre xp sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 as=19.7 ad=19.7 ps=140.9 pd=140.9
* same as mprenp
mprenn xn rst pre vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* same as mprepp, well on xn
mprepn xn rstb pre xn sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 as=19.7 ad=19.7 ps=140.9 pd=140.9
* holds pre at vss outside reset, so the switch drains and the buffer output stay quiet
mpreoff pre rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* noise mute at the input
* a switch at ap and an would sit near 1 v, where neither half of a transmission gate conducts at
* ss_cold and 1.62 v. the mute therefore opens the path from each mirror output to its coupling
* capacitors at 0.36 v, where an nmos switch is on. the loop keeps its feedback and its dc, and the
* outputs still drive ap and an. the open plate holds the level of np from the end of reset, since
* the switch leaks only femtoamperes at zero drain-source voltage. a resistor across the switch
* to hold the plate added noise to the muted output and loaded np with its own capacitance
* a few hundred ohms in series with 90 k
mmutep np pass gatedp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* matched to mmutep
mmuten nn pass gatedn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* series resistors to the summing network
* 4 k, isolates the output stage from the triangle's 5 pf, which the precharge switches put on ap
* and an in reset
rsp outp ap vss sky130_fd_pr__res_high_po w=1 l=12
* matched to rsp
rsn outn an vss sky130_fd_pr__res_high_po w=1 l=12
.ends
