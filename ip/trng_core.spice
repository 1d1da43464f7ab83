* trng_core
.subckt trng_core vdd vss ibias rst mute t4 t3 t2 t1 t0 slow bit

xbias vdd vss ibias ib_a ib_b ib_amp ib_tri ib_cmp ib_ring trng_bias
xmirror vdd vss ib_a ib_b rst np nn noise_mirror
xamp vdd vss ib_amp rst mute np nn ap an noise_amp
xtriangle vdd vss ib_tri rst slow slowb t4 t3 t2 t1 t0 ap an sp sn triangle
xcomparator vdd vss ib_cmp sp sn slow slowb comparator
xring vdd vss ib_ring fast ring
xsampler vdd vss fast slow bit sampler

* wire load estimates
* bias feeds run across the macro, about 100 um of metal 2 each
cwa ib_a vss 15f
cwb ib_b vss 15f
cwamp ib_amp vss 15f
cwtri ib_tri vss 15f
cwcmp ib_cmp vss 15f
cwring ib_ring vss 15f
cwnp np vss 8f
cwnn nn vss 8f
cwap ap vss 10f
cwan an vss 10f
cwsp sp vss 8f
cwsn sn vss 8f
cwslow slow vss 25f
cwslowb slowb vss 15f
cwfast fast vss 10f
cwrst rst vss 20f
cwmute mute vss 20f
cwt4 t4 vss 10f
cwt3 t3 vss 10f
cwt2 t2 vss 10f
cwt1 t1 vss 10f
cwt0 t0 vss 10f
.ends
