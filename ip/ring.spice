* ring
.subckt ring vdd vss ib fast

* ring supply from the external sink
* wide, low gate voltage leaves pin compliance at 1.62 V
mpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
* 1.25 times the diode, sets the ring frequency
mps vr ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* five inverters on the starved rail vr
x1 vr vss n5 n1 ring_inverter
x2 vr vss n1 n2 ring_inverter
x3 vr vss n2 n3 ring_inverter
x4 vr vss n3 n4 ring_inverter
x5 vr vss n4 n5 ring_inverter

* level restoring shifter from opposite ring phases
* wide, the ring swings only to vr
mla la n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
mlb lb n4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* long l, loses to the low swing inputs
mpa la lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
mpb lb la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* sharpens the divider clock
mckn ck lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
mckp ck lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* divide by two, both output edges follow rising ck so the duty stays near 50 %
* true single phase toggle flop, minimum devices
mt1p t1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
mt2p ta ck t1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
mt1n ta q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
mt3p tb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
mt2n tb ta t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
mt3n t2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
mt4p q tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
mt4n q ck t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
mt5n t3 tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output, drives the sampler input
mon fast q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
mop fast q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=4.94 pd=4.94
.ends

.subckt ring_inverter vr vss in out
* l above minimum, rail vr sits well above threshold
mp out in vr vr sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
mn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends
