bias outputs against their pin voltage
vsup vdd 0 {vdd}
iin vdd ibias 1u
rin vdd ibias 100meg
cin ibias 0 1p
xbias vdd 0 ibias ib_a ib_b ib_amp ib_tri ib_cmp ib_ring trng_bias
va ib_a 0 0.9
vb ib_b 0 0.9
vamp ib_amp 0 0.9
vtri ib_tri 0 0.9
vcmp ib_cmp 0 0.9
vring ib_ring 0 0.9

.control
set num_threads=1
op
let ia = -@va[i]*1e6
let ib = -@vb[i]*1e6
let iamp = -@vamp[i]*1e6
let itri = -@vtri[i]*1e6
let icmp = -@vcmp[i]*1e6
let iring = -@vring[i]*1e6
let isup = -@vsup[i]*1e6
echo "ia_ua = $&ia"
echo "ib_ua = $&ib"
echo "iamp_ua = $&iamp"
echo "itri_ua = $&itri"
echo "icmp_ua = $&icmp"
echo "iring_ua = $&iring"
echo "bias_supply_ua = $&isup"
print v(ibias) v(xbias.cas) v(xbias.mid) v(xbias.xa)
dc va 0.2 1.8 0.05
meas dc ia_035 find i(va) at=0.35
meas dc ia_05 find i(va) at=0.5
meas dc ia_17 find i(va) at=1.7
let rout = -1.2/(ia_17 - ia_05)/1e6
echo "rout_a_mohm = $&rout"
let ia_min = -ia_035*1e6
echo "ia_035_ua = $&ia_min"
.endc
.end
