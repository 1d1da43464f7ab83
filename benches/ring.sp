ring oscillator with the sampler input as load

.param ib_ring=5u
* supplies ramp up so that the ring leaves its dc balance point
vring vdd_ring 0 pwl(0 0 5n {vdd})
vlogic vdd_logic 0 pwl(0 0 5n {vdd})

* bias sink until trng_bias exists
iib ib 0 {ib_ring}
rib ib 0 50meg

xring vdd_ring 0 ib fast ring

* sampler held transparent, its input is the load
vclk clk 0 0
xsampler vdd_logic 0 fast clk bit sampler
cbit bit 0 5f

.save v(fast) v(vdd_ring) i(vring)

.control
set num_threads=1
tran 10p 300n

let half = 0.5*v(vdd_ring)[length(v(vdd_ring))-1]
meas tran t_start when v(fast)=$&half rise=5
meas tran t_stop when v(fast)=$&half rise=25
meas tran t_fall_start when v(fast)=$&half fall=1 from=$&t_start
meas tran t_fall_stop when v(fast)=$&half fall=1 from=$&t_stop
meas tran i_avg avg i(vring) from=$&t_start to=$&t_stop

let period = (t_stop - t_start)/20
let high = (t_fall_start - t_start + t_fall_stop - t_stop)/2
let ring_mhz = 1e-6/period
let duty_pct = 100*high/period
let ring_ua = -1e6*i_avg
echo "ring_mhz = $&ring_mhz"
echo "duty_pct = $&duty_pct"
echo "ring_ua = $&ring_ua"
.endc
.end
