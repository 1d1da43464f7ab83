slow loop at one trim code, noiseless, short
.param mute=0

* starts from the operating point in reset. the supply steps by supply_step at step_time, so that
* a ramp after the step gives the slope's supply sensitivity; the bias source stays quiet
vsupply vdd 0 pwl(0 {vdd} {step_time} {vdd} {step_time+20n} {vdd+supply_step})
vbench vb 0 {vdd}
ibias vb ibias 1u
rbias vb ibias 100meg
cbias ibias 0 1p

vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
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

.save v(slow) v(sp) v(sn)

.options klu
.tran 0.5n {stop_time}

.control
set num_threads=1
* the loop runs on in reset, so its operating point comes from ngspice's transient op. 4 us of it
* gave the same loop as the default 10 us at ff_hot, in less than half the time
optran 0 0 0 100n 4u 0
run
linearize v(slow) v(sp) v(sn)
let sdiff = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
wrdata loop.dat sdiff v(slow)
.endc
.end
