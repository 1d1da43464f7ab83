noise chain start-up from a supply ramp
.include "$ROOT/ip/noise_amp.spice"
.param tramp=1u trst=2.7u tone=4meg mute=0

* supply and the external 1 ua bias ramp together over 1 us. the dc values set the steady state
* that the operating point gives, and the transient starts from zero with uic
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vext ext 0 dc 1.8 pwl(0 0 {tramp} 1.8)
iext ext ibias dc 1u pwl(0 0 {tramp} 1u)
rext ext ibias 50meg
cext ibias 0 1p
xbias vdd 0 ibias ib_a ib_b ibamp ib_tri ib_cmp ib_ring trng_bias
vring vdd ib_ring 0
vtri vdd ib_tri 0
cwirea ib_a 0 20f
cwireb ib_b 0 20f
cwireamp ibamp 0 20f

* reset follows the supply and is released 1.7 us after the ramp, 1 ns edge, 1 k source. the bias
* is up 0.5 to 0.6 us after the ramp, and the precharge of the coupling nodes takes the rest
vrst rstsource 0 dc 0 pwl(0 0 {tramp} {vdd} {trst} {vdd} {trst+1n} 0)
vmute mute 0 {mute*vdd}
rrst rstsource rst 1k
crst rst 0 20f

* differential test tone, 10 na into np through 100 meg, so that its bias loads np by well
* under a millivolt and the reset level is judged against the mirror's own
vtone tonep tonen dc 0 ac 1 sin(0 1 {tone})
rtonep tonep np 100meg
rtonen tonen nn 100meg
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

* the operating point with reset low has unpowered solutions through the bias start-up path and
* through the amplifier, so the solver is started near the running one
.nodeset v(ibias)=0.7 v(xbias.cas)=0.95 v(xbias.cd)=0.7 v(xbias.det)=0 v(np)=0.35 v(nn)=0.35
+ v(ap)=0.95 v(an)=0.95 v(xamp.inp)=0.95 v(xamp.inn)=0.95

.control
set num_threads=1
save ap an np nn rst xamp.inp xamp.inn ib_a ib_b vring#branch vtri#branch

* steady state, reset low
op
let outcm_ss = (v(ap)+v(an))/2
let incm_ss = (v(xamp.inp)+v(xamp.inn))/2
let np_ss = v(np)
let nn_ss = v(nn)
let diff_ss = v(np)-v(nn)
let pina_ss = v(ib_a)
let pinb_ss = v(ib_b)
let ring_ss = i(vring)
let tri_ss = i(vtri)
let ss_valid = (abs(ring_ss) gt 3u) and (abs(ring_ss) lt 8u) and (outcm_ss gt 0.5) and (outcm_ss lt 1.5)
ac lin 1 4meg 4meg
let tone_ss = 4*abs(v(ap)-v(an))

* 2.5 ns steps, 100 a tone period
tran 2.5n 8u 0 10n uic
linearize ap an np nn rst xamp.inp xamp.inn ib_a ib_b vring#branch vtri#branch
let count = length(time)
let half = 50
let outcm = (v(ap)+v(an))/2
let incm = (v(xamp.inp)+v(xamp.inn))/2

* last time at which each condition is broken, 0 if never
let outcm_bad = abs(outcm-op1.outcm_ss) gt 0.01*op1.outcm_ss
let incm_bad = abs(incm-op1.incm_ss) gt 0.01
let np_bad = (abs(v(np)-op1.np_ss) gt 0.01*op1.np_ss) or (abs(v(nn)-op1.nn_ss) gt 0.01*op1.nn_ss)
let pin_bad = (abs(v(ib_a)-op1.pina_ss) gt 0.005) or (abs(v(ib_b)-op1.pinb_ss) gt 0.005)

* the bias currents are averaged over 50 ns, since the integration leaves a 1 % ripple on them
let ring = i(vring)[0,count-20]
let tri = i(vtri)[0,count-20]
let k = 1
while k < 20
  let ring = ring + i(vring)[k,count-20+k]
  let tri = tri + i(vtri)[k,count-20+k]
  let k = k + 1
end
let ring = ring/20
let tri = tri/20
let bias_bad = (abs(ring-op1.ring_ss) gt 0.01*abs(op1.ring_ss)) or (abs(tri-op1.tri_ss) gt 0.01*abs(op1.tri_ss))
let outcm_last = vecmax(outcm_bad*time)
let incm_last = vecmax(incm_bad*time)
let np_last = vecmax(np_bad*time)
let pin_last = vecmax(pin_bad*time)
let bias_last = vecmax(bias_bad*time[19,count-1])

* the mirror's state at the release, against the operating point
meas tran release_time when v(rst)=0.9 fall=1
let release = floor(release_time/2.5n)
let np_err = abs(v(np)[release]-op1.np_ss)
let nn_err = abs(v(nn)[release]-op1.nn_ss)
let pina_err = abs(v(ib_a)[release]-op1.pina_ss)
let pinb_err = abs(v(ib_b)[release]-op1.pinb_ss)
let np_release = np_err*1000
if nn_err > np_err
  let np_release = nn_err*1000
end
let pin_release = pina_err*1000
if pinb_err > pina_err
  let pin_release = pinb_err*1000
end

* np - nn over one tone period before the release and at the end of the run, against its value
* in operation
let diff = v(np)-v(nn)
let diff_release = (mean(diff[release-100,release-1])-op1.diff_ss)*1000
let diff_end = (mean(diff[count-100,count-1])-op1.diff_ss)*1000

* the tone is taken as x(t) - x(t - T/2), which doubles it and turns a slow drift into a constant.
* each 250 ns window must hold its peak-to-peak within 10 % of the small-signal value
let outdiff = v(ap)-v(an)
let tonediff = outdiff[half,count-1] - outdiff[0,count-1-half]
let gain_last = 0
let first = 0
while first < count-half-100
  let window = tonediff[first,first+99]
  let swing = vecmax(window) - vecmin(window)
  if abs(swing-ac1.tone_ss) > 0.1*ac1.tone_ss
    let gain_last = time[first+99+half]
  end
  let first = first + 100
end

* a condition still broken at the end of the run reads as the run's length
let last = outcm_last
if incm_last > last
  let last = incm_last
end
if gain_last > last
  let last = gain_last
end
let ramp = 1u
let settle = (last-ramp)*1e6
let outcm_us = (outcm_last-ramp)*1e6
let incm_us = (incm_last-ramp)*1e6
let gain_us = (gain_last-ramp)*1e6
let np_us = (np_last-ramp)*1e6
let pin_us = (pin_last-ramp)*1e6
let bias_us = (bias_last-ramp)*1e6
let tone_pp_mv = ac1.tone_ss*500
let outcm_v = op1.outcm_ss
let incm_v = op1.incm_ss
let np_v = op1.np_ss
* a steady state outside these bounds means the operating point failed, and no figure is printed
if op1.ss_valid
  echo "settle_us = $&settle"
end
echo "outcm_us = $&outcm_us"
echo "incm_us = $&incm_us"
echo "gain_us = $&gain_us"
echo "np_us = $&np_us"
echo "pin_us = $&pin_us"
echo "bias_us = $&bias_us"
echo "np_release_mv = $&np_release"
echo "pin_release_mv = $&pin_release"
echo "diff_release_mv = $&diff_release"
echo "diff_end_mv = $&diff_end"
echo "out_cm_v = $&outcm_v"
echo "in_cm_v = $&incm_v"
echo "np_v = $&np_v"
echo "tone_pp_mv = $&tone_pp_mv"
.endc
.end
