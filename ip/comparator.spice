.subckt comparator vdd vss ib sp sn slow slowb

* bias
* wide at l=1 so the ib pin stays above 0.35 V at 1.62 V
xm1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* 1:1 copy into the nmos diode
xm2 nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* wide so the tails need little vds
xm3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* tails
* 10 uA each, wide because the sources sit near 0.2 V at ss_cold
xm4 s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
* as xm4
xm5 s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 as=5.8 ad=5.8 ps=40.58 pd=40.58

* hysteresis
* the threshold is n i_h r/2, with i_h = 8 uA from the bias and r of res_high_po, so it follows the resistor
* corner. the body effect of the input pair (n near 1.15) widens it, so r is 10.7 kohm and not 12.5 kohm
* 4:1 from the diode
xm6 hyst ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 as=11.6 ad=11.6 ps=80.58 pd=80.58
* the steering pair takes its gates from the first inverters and not from slow, so the feedback
* acts before the heavily loaded slow edge. both gates swing rail to rail, because a gate left
* at out would lift hyst and starve i_h at 1.62 V
* steers i_h to the sp side while slow is high, small so that outb stays light
xm7 s1 outb hyst vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* steers i_h to the sn side while slow is low, as xm7
xm8 s2 outbb hyst vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 10.7 kohm, wide for matching
xr1 s1 s2 vss sky130_fd_pr__res_high_po w=1 l=31.9

* input pair
* short l keeps the gate load on the 250 kohm sum node small. the width keeps the tails saturated
* with the input common mode down to 0.85 V at ss_cold
xm9 d1 sp s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* as xm9
xm10 d2 sn s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* loads
* plain diodes, so each stays on over the whole input swing and recovers at once
xm11 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
* as xm11
xm12 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output stage
* 2:1 from the load diodes
xm13 mirror d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* as xm13
xm14 out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* diode for 12 uA
xm15 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* as xm15
xm16 out mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output buffers
* out crosses the first threshold slowly, so outb carries only one steering gate and one minimum
* inverter, which keeps the first inverter's linear region short
* minimum, keeps the out node light
xm17 outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* minimum
xm18 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* minimum, drives the second steering gate and the predriver
xm19 outbb outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* minimum
xm20 outbb outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* minimum, drives the slow inverter only
xm21 predrive outbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* minimum
xm22 predrive outbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* drives the pump switches, the sampler clock and the logic
xm23 slow predrive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as xm23
xm24 slow predrive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* drives the pump switches
xm25 slowb slow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as xm25
xm26 slowb slow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends
