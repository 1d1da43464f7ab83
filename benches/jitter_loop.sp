slow loop at one trim code, noiseless
.param mute=0

* starts from the operating point in reset, so the noise chain is settled when the loop starts
vsupply vdd 0 {vdd}
vbench vb 0 {vdd}
ibias vb ibias 1u
rbias vb ibias 100meg
cbias ibias 0 1p

vrst rst 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
vmute mute 0 {mute*vdd}
vt4 t4 0 {vdd*bit4}
vt3 t3 0 {vdd*bit3}
vt2 t2 0 {vdd*bit2}
vt1 t1 0 {vdd*bit1}
vt0 t0 0 {vdd*bit0}

xbias vdd 0 ibias ib_a ib_b ib_amp ib_tri ib_cmp ib_ring trng_bias
xmirror vdd 0 ib_a ib_b rst np nn noise_mirror
xamp vdd 0 ib_amp rst mute np nn ap an noise_amp
xtriangle vdd 0 ib_tri rst slow slowb t4 t3 t2 t1 t0 ap an sp sn triangle
xcomparator vdd 0 ib_cmp sp sn slow slowb comparator
rring vdd ib_ring 100k

* wire loads as in trng_core, sampler clock on slow
cslow slow 0 30f
cslowb slowb 0 15f
cap ap 0 10f
can an 0 10f
csp sp 0 8f
csn sn 0 8f

.save v(slow) v(sp) v(sn) v(vdd)

.options klu
.tran 0.5n {stop_time}

.control
* the loop runs on in reset, so its operating point comes from ngspice's transient op. 4 us of it
* gives the same loop as the default 10 us in less than half the time
optran 0 0 0 100n 4u 0
run
let half = v(vdd)[length(v(vdd)) - 1]/2
meas tran first when v(slow)=half rise=2 td=0.301u
meas tran last when v(slow)=half rise=4 td=0.301u
let period_ns = (last - first)/2*1e9
echo "period_ns = $&period_ns"
linearize v(slow) v(sp) v(sn)
let sdiff = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
wrdata loop.dat sdiff v(slow)
.endc
.end
