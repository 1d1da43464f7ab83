.subckt comparator vdd vss ib sp sn slow slowb

* bias
* wide at l=1 so the ib pin stays above 0.35 V at 1.62 V
m1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* 1:1 copy into the nmos diode
m2 nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* wide so the tails need little vds
m3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* tails
* 10 uA each, wide because the sources sit near 0.2 V at ss_cold
m4 s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
* as m4
m5 s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 as=5.8 ad=5.8 ps=40.58 pd=40.58

* hysteresis
* v_h is n i_h r1/2. i_h has a fixed part from the bias and a ptat part, delta vgs over rptat, so
* that v_h rises with temperature as the ring speeds up while the supply and the resistor corner
* leave it alone
* 0.75:1 from the diode, fixed part
m6 hyst ib vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=3 as=2.18 ad=2.18 ps=16.82 pd=16.82

* ptat part, about 1 ua a branch
* long l, so the supply stays out of the loop
mpa pa pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* as mpa
mpb pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* unit, weak inversion
mna pa pa vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
* eight units
mnb pg pa ptr vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=80.58 pd=80.58
* about 60 kohm, the width of r1 so that v_h carries only their ratio
rptat ptr vss vss sky130_fd_pr__res_high_po w=1 l=180
* 0.15 ua from the bias keeps the loop out of its zero-current state
mstart pa ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=1 as=0.22 ad=0.22 ps=2.08 pd=2.08
* copy of the loop's current into its own diode, so the filter below does not load the loop
mnc pc pa vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
* small, so m28 can be small too
mpc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 250 k with the 1.7 pf of m29, a 375 khz corner that keeps supply ripple out of the copy
r3 pc hvgate vdd sky130_fd_pr__res_high_po w=0.35 l=250
* 1.7 pf to vdd
m29 vdd hvgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
* 2.25:1. small, since its drain junction on vdd couples the ring's supply ripple into hyst
m28 hyst hvgate vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=2 as=1.31 ad=1.31 ps=9.58 pd=9.58

* the steering pair takes its gates from outb and outbb and not from slow, so the feedback
* acts before the heavily loaded slow edge. both gates swing rail to rail, because a gate left
* at out would lift hyst and starve i_h at 1.62 V
* steers i_h to the sp side while slow is high, small so that outb stays light
m7 s1 outb hyst vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* steers i_h to the sn side while slow is low, as m7
m8 s2 outbb hyst vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 22 kohm, wide for matching. i_h stays under the tail current, so neither input device
* turns off at the threshold
r1 s1 s2 vss sky130_fd_pr__res_high_po w=1 l=66

* input pair
* short l keeps the gate load on the 250 kohm sum node small. the width keeps the tails saturated
* with the input common mode down to 0.85 V at ss_cold
m9 d1 sp s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* as m9
m10 d2 sn s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* loads
* plain diodes, so each stays on over the whole input swing and recovers at once
m11 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
* as m11
m12 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output stage
* 2:1 from the load diodes
m13 mirror d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* as m13
m14 out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* diode for 12 uA
m15 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* as m15
m16 out mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58

* decision stage
* m17 takes out and m18 the load diode d1, so outb switches where the two currents meet and not at
* an inverter's half-supply threshold, which the output stage's low gain would pass to the input as
* supply pushing of the slow period
* minimum width keeps out light. l as m16, so the switching point follows out's balance
m17 outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42
* about 2.5 times d1's current, short for a fast rise of outb. about 7 ua flows while out is high
m18 outb d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* output buffers
* minimum, drives the second steering gate and the predriver
m19 outbb outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* minimum
m20 outbb outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* minimum, drives the slow inverter only
m21 predrive outbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* minimum
m22 predrive outbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* drives the pump switches, the sampler clock and the logic
m23 slow predrive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as m23
m24 slow predrive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* drives the pump switches
m25 slowb slow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as m25
m26 slowb slow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends
