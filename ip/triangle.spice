.subckt triangle vdd vss ib rst up dn t4 t3 t2 t1 t0 ap an sp sn

* unit current
* ten fingers against one-finger units, so a unit is ib/10 (100 nA) and tt lands near code 14
m1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 nf=10 as=2.9 ad=2.9 ps=20.58 pd=20.58

* trim dac
* fixed 14 units set ip at code 0, so the 31 codes span more than three to one for the crossings
* of supply and process, long l for unit matching
m2 isum ib vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=4 nf=14 as=4.06 ad=4.06 ps=28.58 pd=28.58
* 1 unit, lsb
m3 b0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 2 units
m4 b1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 4 units
m5 b2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 8 units
m6 b3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
* 16 units, msb
m7 b4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=16 as=4.64 ad=4.64 ps=32.58 pd=32.58

* bit switches
* isum sits near 0.6 V, so these see about 1 V of gate drive at 1.62 V
m8 b0 t0 isum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as m8
m9 b1 t1 isum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as m8
m10 b2 t2 isum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as m8
m11 b3 t3 isum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as m8
m12 b4 t4 isum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pump current mirrors
* the sink is one mirror from isum and the source two. weak inversion keeps isum low for the bit
* switches, and the large area holds the up and down currents matched
* diode, 4.5 uA at most
m13 isum isum vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
* copy to the pmos diode, same size
m14 pdiode isum vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
* pump sink, same size
m15 nsink isum vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
* wide for low vsg at 1.62 V
m16 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
* pump source, same size
m17 psource pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 as=4.64 ad=4.64 ps=32.58 pd=32.58

* steering
* up high sends the source to tp and the sink to tn
* small, low charge injection
m18 psource dn tp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
* small, as above
m19 psource up tn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
* small, as above
m20 tn up nsink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* small, as above
m21 tp dn nsink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* integrating capacitors
* 5 pF a side
c1 tp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 5 pF a side
c2 tn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* summing network
* rtp and rtn sit in n-wells tied to tp and tn. their poly capacitance then couples the ramp forward
* instead of loading sp and sn, which removes about 5 ns of ramp lag at ss_cold, while ap and an
* are filtered as before. each resistor is ten segments, since the kit lumps a resistor's
* capacitance at its ends
* 500 kohm, 2 r c of 5 us
rtp1 tp tp1 tp sky130_fd_pr__res_high_po w=0.35 l=50.2
rtp2 tp1 tp2 tp sky130_fd_pr__res_high_po w=0.35 l=50.2
rtp3 tp2 tp3 tp sky130_fd_pr__res_high_po w=0.35 l=50.2
rtp4 tp3 tp4 tp sky130_fd_pr__res_high_po w=0.35 l=50.2
rtp5 tp4 tp5 tp sky130_fd_pr__res_high_po w=0.35 l=50.2
rtp6 tp5 tp6 tp sky130_fd_pr__res_high_po w=0.35 l=50.2
rtp7 tp6 tp7 tp sky130_fd_pr__res_high_po w=0.35 l=50.2
rtp8 tp7 tp8 tp sky130_fd_pr__res_high_po w=0.35 l=50.2
rtp9 tp8 tp9 tp sky130_fd_pr__res_high_po w=0.35 l=50.2
rtp10 tp9 sp tp sky130_fd_pr__res_high_po w=0.35 l=50.2
* matched to rtp
rap1 ap ap1 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
rap2 ap1 ap2 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
rap3 ap2 ap3 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
rap4 ap3 ap4 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
rap5 ap4 ap5 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
rap6 ap5 ap6 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
rap7 ap6 ap7 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
rap8 ap7 ap8 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
rap9 ap8 ap9 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
rap10 ap9 sp vss sky130_fd_pr__res_high_po w=0.35 l=50.2
* matched to rtp
rtn1 tn tn1 tn sky130_fd_pr__res_high_po w=0.35 l=50.2
rtn2 tn1 tn2 tn sky130_fd_pr__res_high_po w=0.35 l=50.2
rtn3 tn2 tn3 tn sky130_fd_pr__res_high_po w=0.35 l=50.2
rtn4 tn3 tn4 tn sky130_fd_pr__res_high_po w=0.35 l=50.2
rtn5 tn4 tn5 tn sky130_fd_pr__res_high_po w=0.35 l=50.2
rtn6 tn5 tn6 tn sky130_fd_pr__res_high_po w=0.35 l=50.2
rtn7 tn6 tn7 tn sky130_fd_pr__res_high_po w=0.35 l=50.2
rtn8 tn7 tn8 tn sky130_fd_pr__res_high_po w=0.35 l=50.2
rtn9 tn8 tn9 tn sky130_fd_pr__res_high_po w=0.35 l=50.2
rtn10 tn9 sn tn sky130_fd_pr__res_high_po w=0.35 l=50.2
* matched to rtp
ran1 an an1 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
ran2 an1 an2 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
ran3 an2 an3 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
ran4 an3 an4 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
ran5 an4 an5 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
ran6 an5 an6 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
ran7 an6 an7 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
ran8 an7 an8 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
ran9 an8 an9 vss sky130_fd_pr__res_high_po w=0.35 l=50.2
ran10 an9 sn vss sky130_fd_pr__res_high_po w=0.35 l=50.2

* precharge
* transmission gates, because an nmos alone barely conducts at 0.9 V from a 1.62 V supply. the pump
* keeps running into them during reset, so the mirrors are settled at release, and the gates are
* wide so that ip times their resistance stays well inside the hysteresis
* minimum inverter
m22 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* minimum inverter
m23 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* a few kohm with m25
m24 tp rst ap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* own n-well on tp, so no body effect at ss_cold, where a well on vdd left about 200 k
m25 tp rstb ap tp sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 as=4.64 ad=4.64 ps=36.64 pd=36.64
* as m24
m26 tn rst an vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* as m25, well on tn
m27 tn rstb an tn sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 as=4.64 ad=4.64 ps=36.64 pd=36.64

.ends
