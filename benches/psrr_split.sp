noise amplifier supply rejection split by path
.param mute=0
.include "$ROOT/ip/noise_amp.spice"

* one supply a path, all at vdd, so the operating point is that of the psrr bench and the three
* responses add up to its figure
vamp vdd_amp 0 {vdd}
vmirror vdd_mirror 0 {vdd}
vrest vdd_rest 0 {vdd}

* external 1 ua bias from a quiet reference supply
vext ext 0 1.8
iext ext ibias 1u
rext ext ibias 50meg
xbias vdd_rest 0 ibias ib_a ib_b ibamp ib_tri ib_cmp ib_ring trng_bias
vring vdd_rest ib_ring 0
vtri vdd_rest ib_tri 0

* estimated wire load, 20 ff a bias net
cwirea ib_a 0 20f
cwireb ib_b 0 20f
cwireamp ibamp 0 20f

* out of reset
vrst rst 0 0
vmute mute 0 {mute*vdd}

xmirror vdd_mirror 0 ib_a ib_b rst np nn noise_mirror
xamp vdd_amp 0 ibamp rst mute np nn ap an noise_amp

* next stage as load, as in the psrr bench
vmid mid 0 {vdd/2}
vcode code 0 0
xtriangle vdd_rest 0 pumpoff rst mid mid vdd_rest code code code code ap an sp sn triangle
xcomparator vdd_rest 0 ib_cmp sp sn slow slowb comparator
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
save ap an np nn
* the plain operating point first, then a transient one long enough for the coupling nodes to settle
optran 1 1 1 100n 150u 0
op
let offset = (v(ap)-v(an))*1000
echo "offset_mv = $&offset"

alter vamp acmag=1
ac lin 1 2meg 2meg
alter vamp acmag=0
alter vmirror acmag=1
ac lin 1 2meg 2meg
alter vmirror acmag=0
alter vrest acmag=1
ac lin 1 2meg 2meg

let amp = ac1.v(ap)-ac1.v(an)
let mirror = ac2.v(ap)-ac2.v(an)
let rest = ac3.v(ap)-ac3.v(an)
let total = amp+mirror+rest
let amp_db = -db(amp)
let mirror_db = -db(mirror)
let bias_db = -db(rest)
let total_db = -db(total)
echo "psrr_amp_db = $&amp_db"
echo "psrr_mirror_db = $&mirror_db"
echo "psrr_bias_db = $&bias_db"
echo "psrr_total_db = $&total_db"

* what each path would give in phase with the others, and the mirror's own split
let inphase_db = -db(mag(amp)+mag(mirror)+mag(rest))
let amp_cm_db = db((ac1.v(ap)+ac1.v(an))/2)
let mirror_np_db = db(ac2.v(np)-ac2.v(nn))
echo "psrr_inphase_db = $&inphase_db"
echo "amp_out_cm_db = $&amp_cm_db"
echo "mirror_np_nn_db = $&mirror_np_db"
.endc
.end
