slow loop of triangle and comparator over trim codes
.param code=10
.param trst=0.5u
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)}

* supplies, one per block
vtri vtri 0 {vdd}
vcmp vcmp 0 {vdd}
vaux vaux 0 {vdd}

* bias sinks standing in for trng_bias
itri ibtri 0 1u
rtri ibtri 0 50meg
icmp ibcmp 0 2u
rcmp ibcmp 0 50meg

* noise amplifier outputs held at the common mode
vcm cm 0 0.9
rap cm ap 2k
ran cm an 2k

* reset and trim from a logic driver
vrst rstd 0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
rrst rstd rst 100
vt0 t0d 0 pwl(0 0 10n 0 11n {vdd*b0})
rt0 t0d t0 100
vt1 t1d 0 pwl(0 0 10n 0 11n {vdd*b1})
rt1 t1d t1 100
vt2 t2d 0 pwl(0 0 10n 0 11n {vdd*b2})
rt2 t2d t2 100
vt3 t3d 0 pwl(0 0 10n 0 11n {vdd*b3})
rt3 t3d t3 100
vt4 t4d 0 pwl(0 0 10n 0 11n {vdd*b4})
rt4 t4d t4 100

* loop
xtri vtri 0 ibtri rst slow slowb t4 t3 t2 t1 t0 ap an sp sn triangle
xcmp vcmp 0 ibcmp sp sn slow slowb comparator

* sampler clock and logic input on slow, pump switches only on slowb
cslow slow 0 10f
cslowb slowb 0 2f

* second comparator on a slow ramp for the static thresholds
ihyst ibhyst 0 2u
rhyst ibhyst 0 50meg
vhcm hcm 0 0.9
vhd hd 0 pwl(0 -80m 0.2u -80m 8.2u 80m 16.2u -80m)
ehp hpd hcm hd 0 0.5
ehn hnd hcm hd 0 -0.5
rhp hpd hp 250k
rhn hnd hn 250k
xhyst vaux 0 ibhyst hp hn hslow hslowb comparator
chslow hslow 0 10f
chslowb hslowb 0 2f

* differential probe
esdiff sdiff 0 sp sn 1

.control
set num_threads=1
save v(slow) v(sdiff) v(xtri.tp) v(xtri.tn) v(hd) v(hslow) v(vtri) i(vtri) i(vcmp) v(ibtri) v(ibcmp)

* thresholds, with the loop held in reset
alterparam trst=20u
reset
tran 2n 16.4u 0 10n
let half = v(vtri)[0]/2
set halfv = "$&half"

* read the ramp source, since the input pins take a kick when the hysteresis current steers
meas tran up_threshold_v find v(hd) when v(hslow)=$halfv fall=1
meas tran down_threshold_v find v(hd) when v(hslow)=$halfv rise=1
let vh = 1e3*(up_threshold_v-down_threshold_v)/2
let voff = 1e3*(up_threshold_v+down_threshold_v)/2
echo "vh_mv = $&vh"
set vhv = "$&vh"
echo "offset_mv = $&voff"
set vupv = "$&up_threshold_v"
set vdnv = "$&down_threshold_v"

* codes
set tpmaxall = 0
set tnmaxall = 0
set tpminall = 9
set tnminall = 9
alterparam trst=0.5u
foreach c 0 10 16 31
  alterparam code=$c
  reset
  let tstop = 0.5e-6 + 4.5*(16e-6/(16+$c) + 0.1e-6)
  tran 0.5n $&tstop 0 1n
  meas tran t_rise2_c$c when v(slow)=$halfv rise=2 td=0.6u
  meas tran t_rise4_c$c when v(slow)=$halfv rise=4 td=0.6u
  let r2 = t_rise2_c$c
  let r4 = t_rise4_c$c
  let period = (r4-r2)/2
  let fslow = 1e-6/period
  echo "fslow_mhz_c$c = $&fslow"
  set period$c = "$&period"
  meas tran i_triangle_avg_c$c avg i(vtri) from=$&r2 to=$&r4
  let itriua = -1e6*i_triangle_avg_c$c
  echo "i_triangle_ua_c$c = $&itriua"

  meas tran tp_high_c$c max v(xtri.tp) from=$&r2 to=$&r4
  meas tran tp_low_c$c min v(xtri.tp) from=$&r2 to=$&r4
  meas tran tn_high_c$c max v(xtri.tn) from=$&r2 to=$&r4
  meas tran tn_low_c$c min v(xtri.tn) from=$&r2 to=$&r4
  let tpmax = tp_high_c$c
  let tpmin = tp_low_c$c
  let tnmax = tn_high_c$c
  let tnmin = tn_low_c$c
  let prev = $tpmaxall
  if tpmax > prev
    set tpmaxall = "$&tpmax"
  end
  let prev = $tnmaxall
  if tnmax > prev
    set tnmaxall = "$&tnmax"
  end
  let prev = $tpminall
  if tpmin < prev
    set tpminall = "$&tpmin"
  end
  let prev = $tnminall
  if tnmin < prev
    set tnminall = "$&tnmin"
  end

  if $c = 10
    meas tran t_ramp_low when v(sdiff)=-0.02 rise=1 td=$&r2
    meas tran t_ramp_high when v(sdiff)=0.02 rise=1 td=$&t_ramp_low
    let slope = 0.04/(t_ramp_high-t_ramp_low)
    let slopemv = 1e-6*slope
    echo "slope_mv_per_ns = $&slopemv"

    * delay from the pins. the crossing time is extrapolated from 30 ns before the edge, because the
    * steered hysteresis current kicks sp and sn just as slow moves
    let vupl = $vupv
    let vdnl = $vdnv
    meas tran t_slow_fall when v(slow)=$halfv fall=2 td=0.6u
    let back = t_slow_fall-30e-9
    meas tran sdiff_before_fall find v(sdiff) at=$&back
    let tdfall = t_slow_fall-(back+(vupl-sdiff_before_fall)/slope)
    meas tran t_slow_rise when v(slow)=$halfv rise=2 td=0.6u
    let back = t_slow_rise-30e-9
    meas tran sdiff_before_rise find v(sdiff) at=$&back
    let tdrise = t_slow_rise-(back+(sdiff_before_rise-vdnl)/slope)
    let td = 1e9*(tdfall+tdrise)/2
    echo "td_ns = $&td"

    * delay as it enters the period, t = 4 vh/s + 4 td, which adds the lag of the summing network
    let vhl = $vhv
    let tdeff = 1e9*(period-4e-3*vhl/slope)/4
    echo "td_period_ns = $&tdeff"
    meas tran i_comparator_avg avg i(vcmp) from=$&r2 to=$&r4
    let icmpua = -1e6*i_comparator_avg
    echo "i_comparator_ua = $&icmpua"
    meas tran ib_triangle_v min v(ibtri) from=$&r2 to=$&r4
    meas tran ib_comparator_v min v(ibcmp) from=$&r2 to=$&r4

    * the precharge should start the triangle at once, about a quarter period after reset
    meas tran t_first_edge when v(slow)=$halfv cross=1 td=0.5u
    let firstns = 1e9*(t_first_edge-0.5e-6)
    echo "first_edge_ns = $&firstns"
  end
end

echo "tp_max_v = $tpmaxall"
echo "tp_min_v = $tpminall"
echo "tn_max_v = $tnmaxall"
echo "tn_min_v = $tnminall"

* code nearest 2 MHz from t = a/(16 + code) + b through codes 0 and 31
let tlong = $period0
let tshort = $period31
let a = (tlong-tshort)/(1/16-1/47)
let b = tlong-a/16
let cfit = a/(500e-9-b)-16
let cbest = floor(cfit+0.5)
if cbest < 0
  let cbest = 0
end
if cbest > 31
  let cbest = 31
end
echo "code_fit = $&cfit"
echo "code_2mhz = $&cbest"
set cb = "$&cbest"

* trimmed code, where the delay sets the slope that the jitter estimate uses
alterparam code=$cb
reset
let tstop = 0.5e-6 + 4.5*(16e-6/(16+$cb) + 0.1e-6)
tran 0.5n $&tstop 0 1n
meas tran t_rise2_trim when v(slow)=$halfv rise=2 td=0.6u
meas tran t_rise4_trim when v(slow)=$halfv rise=4 td=0.6u
let period = (t_rise4_trim-t_rise2_trim)/2
let ftrim = 1e-6/period
echo "fslow_mhz_trim = $&ftrim"
meas tran t_ramp_low_trim when v(sdiff)=-0.02 rise=1 td=$&t_rise2_trim
meas tran t_ramp_high_trim when v(sdiff)=0.02 rise=1 td=$&t_ramp_low_trim
let slope = 0.04/(t_ramp_high_trim-t_ramp_low_trim)
let slopemv = 1e-6*slope
echo "slope_trim_mv_per_ns = $&slopemv"
let vhl = $vhv
let tdeff = 1e9*(period-4e-3*vhl/slope)/4
echo "td_period_trim_ns = $&tdeff"
.endc
.end
