comparator hysteresis against its resistor
vcmp vcmp 0 {vdd}
icmp ibcmp 0 2u
rcmp ibcmp 0 50meg

* slow differential ramp about 0.9 V through the summing network impedance
vcm cm 0 0.9
vramp ramp 0 pwl(0 -80m 0.2u -80m 8.2u 80m 16.2u -80m)
ep spd cm ramp 0 0.5
en snd cm ramp 0 -0.5
rsp spd sp 250k
rsn snd sn 250k
xcmp vcmp 0 ibcmp sp sn slow slowb comparator
cslow slow 0 10f
cslowb slowb 0 2f

* copy of the hysteresis resistor, read with 1 uA
iref 0 rtop 1u
xrref rtop 0 0 sky130_fd_pr__res_high_po w=1 l=31.7

.control
set num_threads=1
save v(ramp) v(slow) v(rtop) v(vcmp)
tran 2n 16.4u 0 10n
meas tran vsup avg v(vcmp)
let half = vsup/2
meas tran vup find v(ramp) when v(slow)=$&half fall=1
meas tran vdn find v(ramp) when v(slow)=$&half rise=1
meas tran vr find v(rtop) at=1u
let vh = 1e3*(vup-vdn)/2
let rk = vr/1e-6/1e3
let ratio = vh/(4*rk)
echo "vh_mv = $&vh"
echo "r_kohm = $&rk"
echo "vh_over_ir = $&ratio"
.endc
.end
