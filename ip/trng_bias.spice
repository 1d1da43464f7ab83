* trng_bias
.subckt trng_bias vdd vss ibias ib_a ib_b ib_amp ib_tri ib_cmp ib_ring

* reference, 1 uA
* the input drives the cascoded diode directly, so the pin settles through 1/gm rather than a
* level-shift resistor, and the cascode gates hang on their own node cas
* cascode of the reference, four units
mcr ibias cas mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 as=1.16 ad=1.16 ps=9.16 pd=9.16
* four units of 0.25 uA, long l
mr mid ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=4 as=0.58 ad=0.58 ps=6.32 pd=6.32

* cascode gate
* a 2 uA copy is turned around by a pmos mirror and drops 0.25 V on rcas above a diode at mr's
* density, so cas sits 0.25 V above the mirror gate and every output needs about 0.35 V
* eight units, cascoded so the pmos diode's supply ripple stays off the reference gate
mcs xcs ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=8 as=1.16 ad=1.16 ps=12.64 pd=12.64
* cascode, eight units
mccs pd cas xcs vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 as=2.32 ad=2.32 ps=17.16 pd=17.16
* long l for matching
mpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 as=1.16 ad=1.16 ps=9.16 pd=9.16
* same as mpd
mpc cas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 as=1.16 ad=1.16 ps=9.16 pd=9.16
* about 125 k
rcas cas cd vss sky130_fd_pr__res_high_po w=0.35 l=125
* eight units
mcd cd cd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=8 as=1.16 ad=1.16 ps=12.64 pd=12.64
* 2 pf, holds cas against the supply ripple that mpc and the output cascodes' drains put on it
mccas vss cas vss vss sky130_fd_pr__nfet_01v8 w=16 l=15 as=4.64 ad=4.64 ps=32.58 pd=32.58

* noise mirror references, one unit each
* unit, 0.25 uA
ma xa ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
* cascode keeps vdd off the reference
mca ib_a cas xa vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* unit, 0.25 uA
mb xb ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
* cascode keeps vdd off the reference
mcb ib_b cas xb vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* amplifier, 5 uA
* twenty units
mamp xamp ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=20 as=2.9 ad=2.9 ps=31.6 pd=31.6
* cascode, twenty units
mcamp ib_amp cas xamp vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=20 as=5.8 ad=5.8 ps=41.16 pd=41.16

* triangle, 1 uA
* four units
mtri xtri ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=4 as=0.58 ad=0.58 ps=6.32 pd=6.32
* cascode, four units
mctri ib_tri cas xtri vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 as=1.16 ad=1.16 ps=9.16 pd=9.16

* comparator, 2 uA
* eight units
mcmp xcmp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=8 as=1.16 ad=1.16 ps=12.64 pd=12.64
* cascode, eight units
mccmp ib_cmp cas xcmp vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 as=2.32 ad=2.32 ps=17.16 pd=17.16

* ring, 5 uA
* twenty units
mring xring ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=20 as=2.9 ad=2.9 ps=31.6 pd=31.6
* cascode, twenty units
mcring ib_ring cas xring vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=20 as=5.8 ad=5.8 ps=41.16 pd=41.16

* start-up
* detector, four units on the cascode branch's diode, so it conducts only once the reference
* and the pmos mirror are up, and the ripple that the pull-up leaves on its channel stays off the
* reference gate
mdet xdet cd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=4 as=0.58 ad=0.58 ps=6.32 pd=6.32
* narrow and long, so the detector also waits for cas to come near its level
mdetc det cas xdet vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
* two long pull-ups in series, 0.15 to 0.45 uA against the detector's 1 uA
mpu1 pu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
* same as mpu1
mpu2 det vss pu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
* source follower, pulls the reference gate up while det is high; nmos, so no drain sits in a
* well on the raw supply beside the reference gate
minjr vdd det ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* twice minjr, for cas and its 2 pf
minjc vdd det cas vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends
