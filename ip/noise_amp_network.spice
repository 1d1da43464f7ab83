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

* 20 ff, closed-loop band near 9 mhz, and the lead that keeps the loop stable against the
* capacitance along rf
cfbp outn inp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* 20 ff
cfbn outp inn sky130_fd_pr__cap_mim_m3_1 w=3 l=3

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

* 34 ff, keeps the sense pole out of the cmfb loop
ccmp outp cms sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* 34 ff
ccmn outn cms sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* precharge during reset
* both coupling nodes are tied to the buffered common-mode reference
* minimum inverter for the switch gates
minvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum inverter
minvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* transmission gates, since neither half alone conducts well at mid rail at 1.62 v
* 2 um, charges 24 pf within 1 us
mprenp xp rst pre vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 8 um in its own well on pre, since the nmos half is nearly off at 0.9 v at ss_cold and a well
* at vdd would turn this half off too
mprepp xp rstb pre pre sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
* 2 um
mprenn xn rst pre vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* same as mprepp
mprepn xn rstb pre pre sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16

* noise mute, behind the loop
* the summing network sees the amplifier through these, so a short across ap and an mutes the
* noise while the loop keeps its feedback from outp and outn
rsp outp ap vss sky130_fd_pr__res_high_po w=1 l=3
* matched to rsp
rsn outn an vss sky130_fd_pr__res_high_po w=1 l=3
* minimum inverter
mmuteinvp muteb mute vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum inverter
mmuteinvn muteb mute vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* transmission gate across the outputs
mmuten ap mute an vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* pmos half
mmutep ap muteb an vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
.ends
