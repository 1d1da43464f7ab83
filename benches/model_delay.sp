comparator delay at the loop's slope

vsupply vdd 0 {vdd}
vbench vb 0 {vdd}
ibias vb ibias 1u
rbias vb ibias 100meg
cbias ibias 0 1p

xbias vdd 0 ibias ib_a ib_b ib_amp ib_tri ib_cmp ib_ring trng_bias
ra vdd ib_a 1meg
rb vdd ib_b 1meg
ramp vdd ib_amp 100k
rtri vdd ib_tri 300k
rring vdd ib_ring 100k
cwire ib_cmp 0 15f

* triangle at the loop's slope through the summing network's source resistance. it turns 10 mV past
* each static threshold, since the loop's own triangle turns only S t_d past them, and a deeper
* overdrive before each turn shortens the delay
.param swing={ramp_high-ramp_low}
vramp ramp 0 pwl(0 {ramp_low} 0.1u {ramp_low} {0.1u+swing/slope} {ramp_high} {0.1u+2*swing/slope} {ramp_low} {0.1u+3*swing/slope} {ramp_high})
vcm cm 0 0.9
ep spd cm ramp 0 0.5
en snd cm ramp 0 -0.5
rsp spd sp 250k
rsn snd sn 250k
xcmp vdd 0 ib_cmp sp sn slow slowb comparator
cslow slow 0 30f
cslowb slowb 0 15f
csp sp 0 8f
csn sn 0 8f

.save v(ramp) v(slow)

.tran 0.1n {0.1u+3*swing/slope} 0 0.5n

.control
run
linearize v(ramp) v(slow)
set wr_singlescale
set wr_vecnames
wrdata delay.dat v(ramp) v(slow)
.endc
.end
