noise amplifier outputs across the mute release, for the model's windows after ready
.param mute=0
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

* starts from the operating point with reset and mute high, releases reset at release and the mute
* at unmute, when ready rises
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
vmute mute 0 dc {mute*vdd} pwl(0 {vdd} {unmute} {vdd} {unmute+1n} 0)

xmirror vdd 0 ib_a ib_b rst np nn noise_mirror
xamp vdd 0 ibamp rst mute np nn ap an noise_amp

* the triangle held still as the load. the pump's bias is left open, so tp and tn rest at the
* amplifier's common mode through the summing resistors
vmid mid 0 {vdd/2}
vcode code 0 0
xtriangle vdd 0 pumpoff rst mid mid vdd code code code code ap an sp sn triangle
xcomparator vdd 0 ib_cmp sp sn slow slowb comparator
cslow slow 0 30f
cslowb slowb 0 15f
cap ap 0 10f
can an 0 10f

.save v(ap) v(an)

.tran 5n {stop_time}

.control
set num_threads=1
run
linearize v(ap) v(an)
let adiff = v(ap) - v(an)
set wr_singlescale
set wr_vecnames
wrdata release.dat adiff
.endc
.end
