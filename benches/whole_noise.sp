noise at the comparator input with the relaxation loop open
.param mute=0

* The comparator is left out of the loop here. At the operating point it sits in its linear
* region, and a closed loop would cancel the noise at sp - sn. Both steering inputs sit at
* mid-supply, so the pump's source and sink currents cancel at tp and tn, which then rest near
* the common mode as they do while the triangle runs.

vsupply vsrc 0 {vdd}
rsupply vsrc vdd 2
csupply vdd 0 100p

vbench vb 0 {vdd}
ibias vb ibias 1u
rbias vb ibias 100meg
cbias ibias 0 1p

vrst rst 0 0
vmute mute 0 {mute*vdd}
vup up 0 {vdd/2}
vdn dn 0 {vdd/2}
vt4 t4 0 {vdd*bit4}
vt3 t3 0 {vdd*bit3}
vt2 t2 0 {vdd*bit2}
vt1 t1 0 {vdd*bit1}
vt0 t0 0 {vdd*bit0}

xbias vdd 0 ibias ib_a ib_b ib_amp ib_tri ib_cmp ib_ring trng_bias
xmirror vdd 0 ib_a ib_b rst np nn noise_mirror
xamp vdd 0 ib_amp rst mute np nn ap an noise_amp
xtriangle vdd 0 ib_tri rst up dn t4 t3 t2 t1 t0 ap an sp sn triangle
xcomparator vdd 0 ib_cmp sp sn slow slowb comparator
cslow slow 0 30f
cslowb slowb 0 15f
cnp np 0 8f
cnn nn 0 8f
cap ap 0 10f
can an 0 10f
csp sp 0 8f
csn sn 0 8f
rring vdd ib_ring 100k

* test current at np; the noise input is referred to it
iprobe 0 np dc 0 ac 1

.control
op
noise v(sp, sn) iprobe dec 40 100k 200meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum inoise_spectrum

* density at np, for the datasheet
noise v(np) iprobe dec 40 100k 200meg
setplot noise3
wrdata np_noise.dat onoise_spectrum
.endc
.end
