* trng_bias
.subckt trng_bias vdd vss ibias ib_a ib_b ib_amp ib_tri ib_cmp ib_ring

* reference, 1 uA
* about 250 k, sets the cascode gate 0.25 V above the mirror gate, so every output needs about 0.35 V
rb ibias gate vss sky130_fd_pr__res_high_po w=0.35 l=250
* cascode of the reference, four units
mcr gate ibias mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 as=1.16 ad=1.16 ps=9.16 pd=9.16
* four units of 0.25 uA, long l, small gate area so 1 uA starts it in under 1 us
mr mid gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=4 as=0.58 ad=0.58 ps=6.32 pd=6.32

* noise mirror references, one unit each
* unit, 0.25 uA
ma xa gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
* cascode keeps vdd off the reference
mca ib_a ibias xa vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* unit, 0.25 uA
mb xb gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
* cascode keeps vdd off the reference
mcb ib_b ibias xb vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* amplifier, 5 uA
* twenty units
mamp xamp gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=20 as=2.9 ad=2.9 ps=31.6 pd=31.6
* cascode, twenty units
mcamp ib_amp ibias xamp vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=20 as=5.8 ad=5.8 ps=41.16 pd=41.16

* triangle, 1 uA
* four units
mtri xtri gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=4 as=0.58 ad=0.58 ps=6.32 pd=6.32
* cascode, four units
mctri ib_tri ibias xtri vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 as=1.16 ad=1.16 ps=9.16 pd=9.16

* comparator, 2 uA
* eight units
mcmp xcmp gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=8 as=1.16 ad=1.16 ps=12.64 pd=12.64
* cascode, eight units
mccmp ib_cmp ibias xcmp vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 as=2.32 ad=2.32 ps=17.16 pd=17.16

* ring, 5 uA
* twenty units
mring xring gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=20 as=2.9 ad=2.9 ps=31.6 pd=31.6
* cascode, twenty units
mcring ib_ring ibias xring vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=20 as=5.8 ad=5.8 ps=41.16 pd=41.16
.ends
