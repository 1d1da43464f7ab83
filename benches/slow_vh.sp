comparator hysteresis against its resistor
.param dvdd=0
vcmp vcmp 0 {vdd+dvdd}
icmp ibcmp 0 2u
rcmp ibcmp 0 50meg

* slow differential ramp about 0.9 V through the summing network impedance
vcm cm 0 0.9
vramp ramp 0 pwl(0 -130m 0.2u -130m 8.2u 130m 16.2u -130m)
ep spd cm ramp 0 0.5
en snd cm ramp 0 -0.5
rsp spd sp 250k
rsn snd sn 250k
xcmp vcmp 0 ibcmp sp sn slow slowb comparator
cslow slow 0 10f
cslowb slowb 0 2f

* copy of the hysteresis resistor, read with 1 uA
iref 0 rtop 1u
xrref rtop 0 0 sky130_fd_pr__res_high_po w=1 l=31.9

.control
set num_threads=1
save v(ramp) v(slow) v(rtop) v(vcmp)

* thresholds at the nominal supply
tran 2n 16.4u 0 10n
let half = v(vcmp)[0]/2
meas tran up_threshold_v find v(ramp) when v(slow)=$&half fall=1
meas tran down_threshold_v find v(ramp) when v(slow)=$&half rise=1
meas tran resistor_v find v(rtop) at=1u
let vh = 1e3*(up_threshold_v-down_threshold_v)/2
let offset = 1e3*(up_threshold_v+down_threshold_v)/2
let rk = resistor_v/1e-6/1e3
let ratio = vh/(4*rk)
echo "vh_mv = $&vh"
echo "offset_mv = $&offset"
echo "r_kohm = $&rk"
echo "vh_over_ir = $&ratio"

* supply sensitivity, from thresholds 50 mV above and below the nominal supply
alterparam dvdd=0.05
reset
tran 2n 16.4u 0 10n
let half = v(vcmp)[0]/2
meas tran up_threshold_high_v find v(ramp) when v(slow)=$&half fall=1
meas tran down_threshold_high_v find v(ramp) when v(slow)=$&half rise=1
set uphigh = "$&up_threshold_high_v"
set downhigh = "$&down_threshold_high_v"

alterparam dvdd=-0.05
reset
tran 2n 16.4u 0 10n
let half = v(vcmp)[0]/2
meas tran up_threshold_low_v find v(ramp) when v(slow)=$&half fall=1
meas tran down_threshold_low_v find v(ramp) when v(slow)=$&half rise=1
let uphigh = $uphigh
let downhigh = $downhigh
let upslope = 1e3*(uphigh-up_threshold_low_v)/0.1
let downslope = 1e3*(downhigh-down_threshold_low_v)/0.1
echo "up_threshold_mv_per_v = $&upslope"
echo "down_threshold_mv_per_v = $&downslope"
.endc
.end
