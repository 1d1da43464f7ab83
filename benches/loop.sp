noise amplifier loop gain, differential and common mode
.param reset=0 mute=0
vdd vdd 0 {vdd}

* bias from trng_bias as trng_core feeds it: 1 ua from the bench through 100 meg and 1 pf
vbench vb 0 {vdd}
ibias vb ibias 1u
rbias vb ibias 100meg
cbias ibias 0 1p
xbias vdd 0 ibias ib_a ib_b ibamp ib_tri ibcmp ib_ring trng_bias
* the ring's and the pump's bias outputs sink into vdd here (the pump is left open below)
vring vdd ib_ring 0
vtri vdd ib_tri 0
vrst rst 0 {reset*vdd}
vmute mute 0 {mute*vdd}

xmirror vdd 0 ib_a ib_b rst np nn noise_mirror

* both loops broken at the ota outputs
xcore vdd 0 ibamp rst mute drivep driven inp inn cms pre noise_amp_core
xnetwork vdd 0 rst mute np nn loadp loadn ap an inp inn cms pre noise_amp_network
vinjp loadp drivep dc 0 ac 0
vinjn loadn driven dc 0 ac 0
iinjp 0 loadp dc 0 ac 0
iinjn 0 loadn dc 0 ac 0

* next stage as load: the triangle and the comparator on sp and sn. the pump's bias is left open,
* so tp and tn rest at the amplifier's common mode through the summing resistors, since a static
* pump with mismatched source and sink currents would drive them to a rail
vmid mid 0 {vdd/2}
vcode code 0 0
xtriangle vdd 0 pumpoff rst mid mid vdd code code code code ap an sp sn triangle
xcomparator vdd 0 ibcmp sp sn slow slowb comparator
cslow slow 0 30f
cslowb slowb 0 15f

* wire loads as in trng_core
cwa ib_a 0 15f
cwb ib_b 0 15f
cwamp ibamp 0 15f
cwcmp ibcmp 0 15f
cwnp np 0 8f
cwnn nn 0 8f
cwap ap 0 10f
cwan an 0 10f
cwsp sp 0 8f
cwsn sn 0 8f
cwslow slow 0 25f
cwslowb slowb 0 15f
cwrst rst 0 20f
cwmute mute 0 20f

.control
set num_threads=1
save drivep driven loadp loadn vinjp#branch vinjn#branch
op

* differential voltage and current injection
alter vinjp acmag=0.5
alter vinjn acmag=0.5
alter vinjn acphase=180
ac dec 40 10 1g
let vdiff = -(v(drivep)-v(driven))/(v(loadp)-v(loadn))
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=0.5
alter iinjn acphase=180
ac dec 40 10 1g
let idrive = i(vinjn)-i(vinjp)
let idiff = -idrive/(idrive+1)

* common-mode voltage and current injection
alter iinjp acmag=0
alter iinjn acmag=0
alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=0
ac dec 40 10 1g
let vcm = -(v(drivep)+v(driven))/(v(loadp)+v(loadn))
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=0
ac dec 40 10 1g
let idrive = -i(vinjp)-i(vinjn)
let icm = -idrive/(idrive+2)

let tdiff = (ac1.vdiff*ac2.idiff-1)/(ac1.vdiff+ac2.idiff+2)
let tcm = (ac3.vcm*icm-1)/(ac3.vcm+icm+2)
let tdiff_db = db(tdiff)
let tdiff_deg = cph(tdiff)*180/pi
let tcm_db = db(tcm)
let tcm_deg = cph(tcm)*180/pi
meas ac dc_diff_db find tdiff_db at=100
meas ac ugf_diff when tdiff_db=0 fall=last
meas ac phase_diff find tdiff_deg when tdiff_db=0 fall=last
meas ac dc_cmfb_db find tcm_db at=100
meas ac ugf_cmfb when tcm_db=0 fall=last
meas ac phase_cmfb find tcm_deg when tcm_db=0 fall=last
let pm_diff = 180+phase_diff
let pm_cmfb = 180+phase_cmfb
echo "pm_diff_deg = $&pm_diff"
echo "pm_cmfb_deg = $&pm_cmfb"
.endc
.end
