slow loop at one trim code with a supply tone, noiseless
.param mute=0
.param tone_bias=1 tone_mirror=1 tone_amp=1 tone_triangle=1 tone_comparator=1

* each block has its own supply so that a trial can put the tone on one of them
vbias vdd_bias 0 dc {vdd} sin({vdd} {tone*tone_bias} {ftone})
vmirror vdd_mirror 0 dc {vdd} sin({vdd} {tone*tone_mirror} {ftone})
vamp vdd_amp 0 dc {vdd} sin({vdd} {tone*tone_amp} {ftone})
vtriangle vdd_triangle 0 dc {vdd} sin({vdd} {tone*tone_triangle} {ftone})
vcomparator vdd_comparator 0 dc {vdd} sin({vdd} {tone*tone_comparator} {ftone})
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

xbias vdd_bias 0 ibias ib_a ib_b ib_amp ib_tri ib_cmp ib_ring trng_bias
xmirror vdd_mirror 0 ib_a ib_b rst np nn noise_mirror
xamp vdd_amp 0 ib_amp rst mute np nn ap an noise_amp
xtriangle vdd_triangle 0 ib_tri rst slow slowb t4 t3 t2 t1 t0 ap an sp sn triangle
xcomparator vdd_comparator 0 ib_cmp sp sn slow slowb comparator
rring vdd_bias ib_ring 100k

* wire loads as in trng_core, sampler clock on slow
cslow slow 0 30f
cslowb slowb 0 15f
cap ap 0 10f
can an 0 10f
csp sp 0 8f
csn sn 0 8f

.save v(slow)

.options klu
.tran 0.5n {stop_time}

.control
optran 0 0 0 100n 4u 0
run
set wr_singlescale
set wr_vecnames
wrdata pushing.dat v(slow)
.endc
.end
