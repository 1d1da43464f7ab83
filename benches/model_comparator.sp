comparator thresholds and their supply sensitivity

.param dvdd=0
vsupply vdd 0 {vdd+dvdd}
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

* slow ramp through the summing network's source resistance. +-150 mV, because the lower threshold
* reaches -108 mV at ff_hot with high resistors
vramp ramp 0 pwl(0 -150m 0.2u -150m 6.2u 150m 12.2u -150m)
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

.control
set num_threads=1
save v(ramp) v(slow)

* static thresholds at three supplies
tran 2n 12.2u 0 5n
let half = v(slow)[0]/2
meas tran up_v find v(ramp) when v(slow)=$&half fall=1
meas tran down_v find v(ramp) when v(slow)=$&half rise=1
set up0 = "$&up_v"
set down0 = "$&down_v"

alterparam dvdd=0.05
reset
tran 2n 12.2u 0 5n
let half = v(slow)[0]/2
meas tran up_v find v(ramp) when v(slow)=$&half fall=1
meas tran down_v find v(ramp) when v(slow)=$&half rise=1
set uphigh = "$&up_v"
set downhigh = "$&down_v"

alterparam dvdd=-0.05
reset
tran 2n 12.2u 0 5n
let half = v(slow)[0]/2
meas tran up_v find v(ramp) when v(slow)=$&half fall=1
meas tran down_v find v(ramp) when v(slow)=$&half rise=1
let up_threshold_mv = 1e3*$up0
let down_threshold_mv = 1e3*$down0
let up_mv_per_v = 1e3*($uphigh - up_v)/0.1
let down_mv_per_v = 1e3*($downhigh - down_v)/0.1
echo "up_threshold_mv = $&up_threshold_mv"
echo "down_threshold_mv = $&down_threshold_mv"
echo "up_mv_per_v = $&up_mv_per_v"
echo "down_mv_per_v = $&down_mv_per_v"

.endc
.end
