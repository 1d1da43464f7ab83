.subckt noise_amp_network vdd vss rst mute np nn outp outn ap an inp inn cms pre

* coupling, 24 pf a side
* sixteen 1.5 pf units a side, corner under 100 khz with r_n and r_in at ff_hot
ccoupp1 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp2 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp3 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp4 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp5 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp6 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp7 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp8 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp9 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp10 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp11 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp12 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp13 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp14 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp15 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupp16 np xp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* matched to ccoupp
ccoupn1 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn2 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn3 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn4 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn5 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn6 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn7 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn8 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn9 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn10 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn11 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn12 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn13 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn14 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn15 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
ccoupn16 nn xn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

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

* 17 ff, with the shunt switches' junctions across nine segments about the 22 ff that gives a
* closed-loop band of 8.5 mhz at ss_cold, and the lead that keeps the loop stable against the
* capacitance along rf. more narrows the band, less widens it
cfbp outn inp sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
* 17 ff
cfbn outp inn sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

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

* 34 ff each with 0.29 pf from cms to vss attenuate the sensed common mode at the crossover, which
* brings the common-mode loop down to the differential one. the dc sense is
* the resistors' alone, so the precharge still gets the true common mode
ccmp outp cms sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* 34 ff
ccmn outn cms sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* 0.29 pf, 2 degrees more common-mode margin at ff_hot than 0.25 pf, lost to the shunts' junctions
ccmg cms vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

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
* wide precharge switches, whose gates rise only to it at release, would still conduct onto pre.
* quietmid then charges from both ends within about 0.3 us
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
* pass is low while mute is high outside reset. in reset the shunts stay open, so the precharge
* sees the same loop whatever the mute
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

* noise mute
* a shunt across the nine segments of each rf next to the output leaves one segment and the switch,
* so the gain from np falls from 10 to about 1 while the loop keeps its dc, its low output
* impedance and the coupling capacitors on np and nn. the reset transient on those capacitors then
* keeps decaying through the mute. the switch sits at the output end, away from inp and inn, and
* only a pmos conducts at 1 v at ss_cold. its well is on the output, which removes its body effect
* about 7 k at ss_cold in series with one 90 k segment
mshuntp outn pass fbp9 outn sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 as=2.9 ad=2.9 ps=21.45 pd=21.45
* matched to mshuntp
mshuntn outp pass fbn9 outp sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 as=2.9 ad=2.9 ps=21.45 pd=21.45

* 65 ff across the segment next to each input. in mute it lifts the feedback at the input node's
* pole, at about 20 mhz, which the shunt otherwise leaves with about 90 k against 0.2 pf of gates
cleadp fbp9 inp sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
* matched to cleadp
cleadn fbn9 inn sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7

* series resistors to the summing network
* 4 k, isolates the output stage from the triangle's 5 pf, which the precharge switches put on ap
* and an in reset
rsp outp ap vss sky130_fd_pr__res_high_po w=1 l=12
* matched to rsp
rsn outn an vss sky130_fd_pr__res_high_po w=1 l=12
.ends
