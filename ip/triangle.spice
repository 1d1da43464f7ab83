.subckt triangle vdd vss ib rst up dn t4 t3 t2 t1 t0 ap an sp sn

* unit current
* thirteen fingers against one-finger units, so a unit is ib/13 (77 nA) and tt lands near code 10
xm1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=4 nf=13 as=3.77 ad=3.77 ps=26.58 pd=26.58

* trim dac
* fixed 16 units set ip at code 0, long l for unit matching
xm2 isum ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
* 1 unit, lsb
xm3 b0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 2 units
xm4 b1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 4 units
xm5 b2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 8 units
xm6 b3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
* 16 units, msb
xm7 b4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=16 as=4.64 ad=4.64 ps=32.58 pd=32.58

* bit switches
* isum sits near 0.6 V, so these see about 1 V of gate drive at 1.62 V
xm8 b0 t0 isum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as xm8
xm9 b1 t1 isum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as xm8
xm10 b2 t2 isum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as xm8
xm11 b3 t3 isum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as xm8
xm12 b4 t4 isum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pump current mirrors
* the sink is one mirror from isum and the source two. weak inversion keeps isum low for the bit
* switches, and the large area holds the up and down currents matched
* diode, 4 uA at most
xm13 isum isum vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
* copy to the pmos diode, same size
xm14 pdiode isum vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
* pump sink, same size
xm15 nsink isum vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
* wide for low vsg at 1.62 V
xm16 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
* pump source, same size
xm17 psource pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 as=4.64 ad=4.64 ps=32.58 pd=32.58

* steering
* up high sends the source to tp and the sink to tn
* small, low charge injection
xm18 psource dn tp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
* small, as above
xm19 psource up tn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
* small, as above
xm20 tn up nsink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* small, as above
xm21 tp dn nsink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* integrating capacitors
* 5 pF a side
xc1 tp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 5 pF a side
xc2 tn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* summing network
* xr1 and xr3 sit in n-wells tied to tp and tn. their poly capacitance then couples the ramp forward
* instead of loading sp and sn, which removes about 5 ns of ramp lag at ss_cold, while ap and an
* are filtered as before
* 500 kohm, 2 r c of 5 us
xr1 tp sp tp sky130_fd_pr__res_high_po w=0.35 l=502
* matched to xr1
xr2 ap sp vss sky130_fd_pr__res_high_po w=0.35 l=502
* matched to xr1
xr3 tn sn tn sky130_fd_pr__res_high_po w=0.35 l=502
* matched to xr1
xr4 an sn vss sky130_fd_pr__res_high_po w=0.35 l=502

* precharge
* transmission gates, because an nmos alone barely conducts at 0.9 V from a 1.62 V supply. the pump
* keeps running into them during reset, so the mirrors are settled at release, and the gates are
* wide so that ip times their resistance stays well inside the hysteresis
* minimum inverter
xm22 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* minimum inverter
xm23 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* a few kohm with xm25
xm24 tp rst ap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* own n-well on tp, so no body effect at ss_cold, where a well on vdd left about 200 k
xm25 tp rstb ap tp sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 as=4.64 ad=4.64 ps=36.64 pd=36.64
* as xm24
xm26 tn rst an vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* as xm25, well on tn
xm27 tn rstb an tn sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 as=4.64 ad=4.64 ps=36.64 pd=36.64

.ends
