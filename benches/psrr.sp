noise amplifier supply rejection and output offset
.include "$ROOT/ip/noise_amp.spice"
vdd vdd 0 {vdd}

* external 1 ua bias from a quiet reference supply
vext ext 0 1.8
iext ext ibias 1u
rext ext ibias 50meg
xbias vdd 0 ibias ib_a ib_b ibamp ib_tri ib_cmp ib_ring trng_bias
vtri vdd ib_tri 0
vcmp vdd ib_cmp 0
vring vdd ib_ring 0

* estimated wire load, 20 ff a bias net
cwirea ib_a 0 20f
cwireb ib_b 0 20f
cwireamp ibamp 0 20f

* out of reset
vrst rst 0 0

xmirror vdd 0 ib_a ib_b rst np nn noise_mirror
xamp vdd 0 ibamp rst np nn ap an noise_amp

* summing network as load
xsumap ap sp 0 sky130_fd_pr__res_high_po w=0.35 l=500
xsumtp sp tp 0 sky130_fd_pr__res_high_po w=0.35 l=500
xctp tp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xsuman an sn 0 sky130_fd_pr__res_high_po w=0.35 l=500
xsumtn sn tn 0 sky130_fd_pr__res_high_po w=0.35 l=500
xctn tn 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save ap an
op
let offset = (v(ap)-v(an))*1000
let cm = (v(ap)+v(an))/2
echo "offset_mv = $&offset"
echo "out_cm_v = $&cm"

alter vdd acmag=1
ac lin 1 2meg 2meg
let rejection = -db(v(ap)-v(an))
echo "psrr_db = $&rejection"
.endc
.end
