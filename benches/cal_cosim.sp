calibration logic in d_cosim against a trim-controlled slow clock

.param slow_scale=1.1

vsupply vdd 0 {vdd}

* 32 MHz reference through its source resistance
vref ref_src 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
rref ref_src ref 1k
cref ref 0 20f

* reset released at 0.3 us with slow low, then again at 9.3 us with slow high
vreset rst_src 0 pwl(0 0 0.3u 0 0.301u {vdd} 9u {vdd} 9.001u 0 9.3u 0 9.301u {vdd})
rreset rst_src rst_n 1k
creset rst_n 0 20f

* slow clock model, period 500 ns * 26/(16 + code) * slow_scale
* The phase is integrated in cycles on a 1 F capacitor, so a trim step changes the period without a jump.
* During reset the phase is parked at 0.75 (slow low) or 0.25 (slow high) of a cycle.
bcode code 0 v = (16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))/{vdd}
bpark park 0 v = (time < 8.9u) ? 0.75 : 0.25
bphase 0 phase i = (v(rst_n) > {vdd/2}) ? (16 + v(code))/(26*500n*slow_scale) : 1e8*(v(park) - v(phase))
cphase phase 0 1
rphase phase 0 1t
bslow slow_src 0 v = {vdd}*(0.5 + 0.5*tanh(100*sin(2*pi*v(phase))))
rslow slow_src slow 1k
cslow slow 0 20f

* calibration logic
aadc [ref rst_n slow] [ref_d rst_n_d slow_d] to_logic
acal [ref_d rst_n_d slow_d] [t4_d t3_d t2_d t1_d t0_d ready_d mute_d] trng_cal
adac [t4_d t3_d t2_d t1_d t0_d ready_d mute_d] [t4 t3 t2 t1 t0 ready mute] from_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model trng_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trng_cal.vvp"]

.save v(vdd) v(slow) v(ready) v(code) v(phase)

.control
set num_threads=1
tran 1n 18u
let half = 0.5*v(vdd)[0]

* slow low at release
meas tran slow_release_low find v(slow) at=0.31u
meas tran t_ready_low when v(ready)=$&half rise=1
meas tran phase_release_low find v(phase) at=0.31u
meas tran phase_ready_low find v(phase) at=$&t_ready_low
meas tran code_low find v(code) at=8.9u
meas tran period2_low trig v(slow) val=$&half rise=1 td=$&t_ready_low targ v(slow) val=$&half rise=3 td=$&t_ready_low

* slow high at release
meas tran slow_release_high find v(slow) at=9.31u
meas tran t_ready_high when v(ready)=$&half rise=1 from=9.3u
meas tran phase_release_high find v(phase) at=9.31u
meas tran phase_ready_high find v(phase) at=$&t_ready_high
meas tran code_high find v(code) at=17.9u
meas tran period2_high trig v(slow) val=$&half rise=1 td=$&t_ready_high targ v(slow) val=$&half rise=3 td=$&t_ready_high

let settle_periods = floor(phase_ready_low) - floor(phase_release_low)
let trim_code = floor(code_low + 0.5)
let fslow_mhz = 2e-6/period2_low
echo "slow_at_release_v = $&slow_release_low"
echo "settle_periods = $&settle_periods"
echo "trim_code = $&trim_code"
echo "fslow_mhz = $&fslow_mhz"

let settle_periods = floor(phase_ready_high) - floor(phase_release_high)
let trim_code = floor(code_high + 0.5)
let fslow_mhz = 2e-6/period2_high
echo "slow_at_release_v = $&slow_release_high"
echo "settle_periods = $&settle_periods"
echo "trim_code = $&trim_code"
echo "fslow_mhz = $&fslow_mhz"
.endc
.end
