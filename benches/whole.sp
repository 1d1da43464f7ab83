whole circuit with the calibration logic in d_cosim

* supply ramp through the rail's series resistance
vsupply vsrc 0 pwl(0 0 0.2u {vdd})
rsupply vsrc vdd 2
csupply vdd 0 100p

* 1 uA bias from a bench rail, real source impedance
vbench vb 0 pwl(0 0 0.2u {vdd})
ibias vb ibias pwl(0 0 0.2u 1u)
rbias vb ibias 100meg
cbias ibias 0 1p

* 32 MHz reference as a sine from 0 V; the logic sees its crossings of vdd/2 through the bridge,
* within one time step. a pulse's four breakpoints a period took 39 % of the run time in a 6 us
* trial at tt (doc/failures_extraction.md)
vclock clock_source 0 sin({vdd/2} {vdd/2} 32meg 0.1u 0 -90)
rclock clock_source clock 1k
cclock clock 0 20f

* reset, released 2.2 us after the supply ramp: the startup bench's hold of 1.7 us at the three
* corners plus 0.5 us
vrst rst_source 0 pwl(0 0 0.2u {vdd} 2.4u {vdd} 2.401u 0)
rrst rst_source rst 1k
vrstn rstn_source 0 pwl(0 0 2.4u 0 2.401u {vdd})
rrstn rstn_source rst_n 1k
crstn rst_n 0 20f

* calibration logic
aadc [clock rst_n slow] [clock_d rst_n_d slow_d] to_logic
acal [clock_d rst_n_d slow_d] [t4_d t3_d t2_d t1_d t0_d ready_d mute_d] trng_cal
adac [t4_d t3_d t2_d t1_d t0_d ready_d mute_d] [t4_l t3_l t2_l t1_l t0_l ready mute_l] from_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model trng_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trng_cal.vvp"]

* edge counter of the bench: seen goes high at the first ready after reset and stays so, done
* rises 30 ns after the 18th rising slow edge after it, one past the last edge that the figures
* read, and the run stops there. a ready that drops later does not restart the count
ain_reset rst_n_d in_reset reset_inverter
.model reset_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aseen rst_n_d ready_d null in_reset seen seen_b count_flop
acount0 count0b slow_d null seen_b count0 count0b count_flop
acount1 count1b count0b null seen_b count1 count1b count_flop
acount2 count2b count1b null seen_b count2 count2b count_flop
acount3 count3b count2b null seen_b count3 count3b count_flop
acount4 count4b count3b null seen_b count4 count4b count_flop
.model count_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12)
* 18 = 10010 in binary, first reached on the 18th edge
adone [count4 count1] done_d done_gate
.model done_gate d_and(rise_delay=30n fall_delay=1e-12)
adone_level [done_d] [done] done_bridge
.model done_bridge dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
rready ready ready_load 1k
cready ready_load 0 5f

* trim and mute drivers, two minimum inverters on the logic rail each
.subckt trim_driver in out rail
rin in gate 1k
xp1 mid gate rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn1 mid gate 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
xp2 out mid rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
.ends
xd4 t4_l t4 vb trim_driver
xd3 t3_l t3 vb trim_driver
xd2 t2_l t2 vb trim_driver
xd1 t1_l t1 vb trim_driver
xd0 t0_l t0 vb trim_driver
xdmute mute_l mute vb trim_driver

xcore vdd 0 ibias rst mute t4 t3 t2 t1 t0 slow bit trng_core
cslow slow 0 5f
cbit bit 0 5f

* seeded noise at np and nn, sized by the noise run of the same corner
vnoisep noisep 0 dc 0 trrandom(2 {noise_step} 0 1 0)
vnoisen noisen 0 dc 0 trrandom(2 {noise_step} 0 1 0)
gnoisep xcore.np 0 noisep 0 {noise_gain}
gnoisen xcore.nn 0 noisen 0 {noise_gain}

.save v(slow) v(bit) v(ready) v(rst) v(vdd) i(vsupply) v(mute) v(t4) v(t3) v(t2) v(t1) v(t0) v(done)

.control
* the ring's edges set the step by truncation error. a relative tolerance of 3e-3 and a charge
* tolerance of 0.1 pc, against 1e-3 and 0.01 pc by default, cut the rejected time points from a
* fifth to a twenty-fifth and the run time by half, and moved the period of the jitter bench's
* noiseless slow loop at tt and code 14 by 0.05 %. a 1 ns step ceiling in place of 0.4 ns saves
* a little more. 23 us holds 14 periods to ready and 17 edges after it when the search runs at
* 0.6 us periods; the edge counter ends the run earlier, and the table holds the time points as
* computed, since linearize would fill the stretch after the stop up to 23 us
option klu
option reltol=3e-3 chgtol=1e-13
stop when v(done) > 0.5
tran 0.1n 23u 0 1n
let isup = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata whole.dat slow bit ready rst vdd isup mute t4 t3 t2 t1 t0
.endc
.end
