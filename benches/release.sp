noise amplifier output step at mute release against its output noise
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

* the dc values set the operating point of the noise run, out of reset with the mute low. the
* transient starts from its own operating point with both high, as after power-up, and releases
* the mute about 13 slow periods after reset, as the calibration does
vrst rst 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vmute mute 0 dc {mute*vdd} pwl(0 {vdd} 7.5u {vdd} 7.501u 0)

xmirror vdd 0 ib_a ib_b rst np nn noise_mirror
xamp vdd 0 ibamp rst mute np nn ap an noise_amp

* next stage as load, as in the psrr bench
vmid mid 0 {vdd/2}
vcode code 0 0
xtriangle vdd 0 pumpoff rst mid mid vdd code code code code ap an sp sn triangle
xcomparator vdd 0 ib_cmp sp sn slow slowb comparator
cslow slow 0 30f
cslowb slowb 0 15f

* test current at np; the output noise does not depend on it
iprobe 0 np dc 0 ac 1

.control
set num_threads=1
op
noise v(ap, an) iprobe dec 20 200k 100meg
setplot noise2
let noise_mv = onoise_total*1000
echo "noise_mv = $&noise_mv"

save ap an

* the step is the mean of ap - an over 0.2 us after the release, less the mean over 0.2 us before
tran 5n 7.9u
let diff = v(ap)-v(an)
meas tran before avg diff from=7.3u to=7.5u
meas tran after avg diff from=7.55u to=7.75u
let step_mv = (after-before)*1000
let step_noise = abs(step_mv)/(noise2.onoise_total*1000)
echo "step_mv = $&step_mv"
echo "step_noise_ratio = $&step_noise"
.endc
.end
