noise amplifier closed-loop gain and band
.param mute=0
.include "$ROOT/ip/noise_amp.spice"
vdd vdd 0 {vdd}
iamp ibamp 0 5u
ramp ibamp 0 50meg
vrst rst 0 0
vmute mute 0 {mute*vdd}

* differential source through r_n, biased at the mirror's output level
vcm cm 0 0.36
vsig sigp sign dc 0 ac 1
xsp sigp np 0 sky130_fd_pr__res_high_po w=0.35 l=80
xsn sign nn 0 sky130_fd_pr__res_high_po w=0.35 l=80
vsn sign cm dc 0

xamp vdd 0 ibamp rst mute np nn ap an noise_amp

* triangle summing network as load
xsumap ap sp 0 sky130_fd_pr__res_high_po w=0.35 l=500
xsuman an sn 0 sky130_fd_pr__res_high_po w=0.35 l=500
csp sp 0 1p
csn sn 0 1p

.control
set num_threads=1
save ap an
op
ac dec 20 10k 100meg
let gain = db(v(ap)-v(an))
meas ac gain_db find gain at=1meg
let edge = gain_db - 3
meas ac band_hz when gain=edge fall=last
let band_mhz = band_hz/1e6
echo "band_mhz = $&band_mhz"
.endc
.end
