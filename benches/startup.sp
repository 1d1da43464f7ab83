noise amplifier start-up from a supply ramp
.include "$ROOT/ip/noise_amp.spice"
.param tramp=1u trst=2.5u tone=4meg mute=0

* supply and the external 1 ua bias ramp together over 1 us
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vext ext 0 pwl(0 0 {tramp} 1.8)
iext ext ibias pwl(0 0 {tramp} 1u)
rext ext ibias 50meg
xbias vdd 0 ibias ib_a ib_b ibamp ib_tri ib_cmp ib_ring trng_bias
vring vdd ib_ring 0
vtri vdd ib_tri 0
cwirea ib_a 0 20f
cwireb ib_b 0 20f
cwireamp ibamp 0 20f

* reset follows the supply and is released 1.5 us after the ramp, 1 ns edge, 1 k source
vrst rstsource 0 pwl(0 0 {tramp} {vdd} {trst} {vdd} {trst+1n} 0)
vmute mute 0 {mute*vdd}
rrst rstsource rst 1k
crst rst 0 20f

* differential test tone, 10 na into np and nn through 1 meg
vtone tonep tonen dc 0 sin(0 10m {tone})
rtonep tonep np 1meg
rtonen tonen nn 1meg
vtonecm tonen 0 dc 0.3

xmirror vdd 0 ib_a ib_b rst np nn noise_mirror
xamp vdd 0 ibamp rst mute np nn ap an noise_amp

* next stage as load: the triangle and the comparator on sp and sn. the pump's bias is left open,
* so tp and tn rest at the amplifier's common mode through the summing resistors, since a static
* pump with mismatched source and sink currents would drive them to a rail
vmid mid 0 {vdd/2}
vcode code 0 0
xtriangle vdd 0 pumpoff rst mid mid vdd code code code code ap an sp sn triangle
xcomparator vdd 0 ib_cmp sp sn slow slowb comparator
cslow slow 0 30f
cslowb slowb 0 15f

.control
set num_threads=1
save ap an xamp.inp xamp.inn
tran 2n 12u 0 10n uic
linearize ap an xamp.inp xamp.inn

* 2.5 ns steps, 100 a tone period
let step = 2.5n
let count = length(time)
let half = 50
let tail = 400
let outcm = (v(ap)+v(an))/2
let incm = (v(xamp.inp)+v(xamp.inn))/2
let outdiff = v(ap)-v(an)

* final values over the last 1 us
let outcm_end = mean(outcm[count-tail,count-1])
let incm_end = mean(incm[count-tail,count-1])

* the tone is taken as x(t) - x(t - T/2), which doubles it and turns a slow drift into a constant
let tonediff = outdiff[half,count-1] - outdiff[0,count-1-half]
let tone_end = vecmax(tonediff[count-half-tail,count-half-1]) - vecmin(tonediff[count-half-tail,count-half-1])

* last sample at which each condition is broken
let outcm_last = 0
let incm_last = 0
let k = count-1
while k > 0
  if abs(outcm[k]-outcm_end) > 0.01*outcm_end
    let outcm_last = time[k]
    let k = 0
  end
  let k = k - 1
end
let k = count-1
while k > 0
  if abs(incm[k]-incm_end) > 0.01
    let incm_last = time[k]
    let k = 0
  end
  let k = k - 1
end

* tone amplitude in each 250 ns window within 10 % of its final value
let gain_last = 0
let first = 0
while first < count-half-tail
  let window = tonediff[first,first+99]
  let swing = vecmax(window) - vecmin(window)
  if abs(swing-tone_end) > 0.1*tone_end
    let gain_last = time[first+99+half]
  end
  let first = first + 100
end

let last = outcm_last
if incm_last > last
  let last = incm_last
end
if gain_last > last
  let last = gain_last
end
let settle = (last-1u)*1e6
let outcm_us = (outcm_last-1u)*1e6
let incm_us = (incm_last-1u)*1e6
let gain_us = (gain_last-1u)*1e6
let tone_pp_mv = tone_end*500
echo "settle_us = $&settle"
echo "outcm_us = $&outcm_us"
echo "incm_us = $&incm_us"
echo "gain_us = $&gain_us"
echo "out_cm_v = $&outcm_end"
echo "in_cm_v = $&incm_end"
echo "tone_pp_mv = $&tone_pp_mv"
.endc
.end
