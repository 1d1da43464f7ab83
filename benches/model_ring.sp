ring period and duty into the sampler, and their supply sensitivity

* starts from the operating point with the first two stages held apart, so the bias has settled
* when the ring starts. the supply steps by supply_step at step_time, and the ring is read before
* and after the step
vsupply vsrc 0 pwl(0 {vdd} {step_time} {vdd} {step_time+20n} {vdd+supply_step})
rsupply vsrc vdd 2
vbench vb 0 {vdd}
ibias vb ibias 1u
rbias vb ibias 100meg

xbias vdd 0 ibias ib_a ib_b ib_amp ib_tri ib_cmp ib_ring trng_bias
ra vdd ib_a 1meg
rb vdd ib_b 1meg
ramp vdd ib_amp 100k
rtri vdd ib_tri 300k
rcmp vdd ib_cmp 200k
xring vdd 0 ib_ring fast ring
cfast fast 0 10f
vclock clock 0 0
xsampler vdd 0 fast clock bit sampler

.save v(fast)
.ic v(xring.n1)=0 v(xring.n2)={vdd}

.tran 0.05n {stop_time} {record_time}

.control
set num_threads=1
run
linearize v(fast)
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(fast)
.endc
.end
