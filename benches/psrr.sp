noise amplifier supply rejection and output offset
.param mute=0
.include "$ROOT/ip/noise_amp.spice"
vdd vdd 0 {vdd}

* external 1 ua bias from a quiet reference supply
vext ext 0 1.8
iext ext ibias 1u
rext ext ibias 50meg
xbias vdd 0 ibias ib_a ib_b ibamp ib_tri ib_cmp ib_ring trng_bias
vring vdd ib_ring 0
vtri vdd ib_tri 0

* estimated wire load, 20 ff a bias net
cwirea ib_a 0 20f
cwireb ib_b 0 20f
cwireamp ibamp 0 20f

* out of reset
vrst rst 0 0
vmute mute 0 {mute*vdd}

xmirror vdd 0 ib_a ib_b rst np nn noise_mirror
xamp vdd 0 ibamp rst mute np nn ap an noise_amp

* next stage as load: the triangle and the comparator on sp and sn. the pump's bias is left open,
* so tp and tn rest at the amplifier's common mode through the summing resistors, since a static
* pump with mismatched source and sink currents would drive them to a rail
vmid mid 0 {vdd/2}
vcode code 0 0
xtriangle vdd 0 pumpoff rst mid mid vdd code code code code ap an sp sn triangle
xcomparator vdd 0 ib_cmp sp sn slow slowb comparator
cslow slow 0 30f
cslowb slowb 0 15f

* the coupling capacitors leave the amplifier's inputs with no dc path but the feedback resistors,
* about 24 us with them, so the solver is started near the running point
.nodeset v(xamp.outp)=0.9 v(xamp.outn)=0.9 v(xamp.inp)=0.9 v(xamp.inn)=0.9
+ v(xamp.xnetwork.xp)=0.9 v(xamp.xnetwork.xn)=0.9 v(xamp.cms)=0.9 v(np)=0.34 v(nn)=0.34
+ v(xamp.xcore.firstp)=0.73 v(xamp.xcore.firstn)=0.73 v(xamp.xcore.tail)=0.22 v(xamp.xcore.pcm)=0.41
+ v(xamp.xcore.nbias)=0.69
.control
set num_threads=1
save ap an
* the plain operating point first, then a transient one long enough for the coupling nodes to settle
optran 1 1 1 100n 150u 0
op
let offset = (v(ap)-v(an))*1000
let cm = (v(ap)+v(an))/2
echo "offset_mv = $&offset"
echo "out_cm_v = $&cm"

alter vdd acmag=1
ac lin 1 2meg 2meg
let rejection = -db(v(ap)-v(an))
echo "psrr_db = $&rejection"
.endc
.end
