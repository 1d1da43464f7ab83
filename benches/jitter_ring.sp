ring period into the sampler

vsupply vsrc 0 pwl(0 0 20n {vdd})
rsupply vsrc vdd 2
ibias vdd ibias pwl(0 0 20n 1u)
rbias vdd ibias 100meg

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

.save v(fast) v(vdd)

.tran 0.05n 2.2u

.control
run
let half = v(vdd)[length(v(vdd)) - 1]/2
meas tran first when v(fast)=half rise=60
meas tran last when v(fast)=half rise=160
let fast_period_ns = (last - first)/100*1e9
echo "fast_period_ns = $&fast_period_ns"
.endc
.end
