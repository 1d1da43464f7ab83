sampler setup, hold and clock to output

.param mode=0 pol=1 offset=1n
.param edge=100p tclk=4n
.param dlo={vdd*(1-pol)} dhi={vdd*pol}

vsupply vdd 0 {vdd}

* clock from a rail to rail driver, rising at 1, 4 and 7 ns
vclk clk_src 0 pulse(0 {vdd} {1n-0.15n} 0.3n 0.3n 1.2n 3n)
rclk clk_src clk 1k

* data for the setup search changes once, offset before the clock
vsetup dsu 0 pwl(0 {dlo} {tclk-offset-edge/2} {dlo} {tclk-offset+edge/2} {dhi} 10n {dhi})
* data for the hold search changes back offset after the clock, then again before the next one
vhold dho 0 pwl(0 {dlo} {2.5n-edge/2} {dlo} {2.5n+edge/2} {dhi} {tclk+offset-edge/2} {dhi}
+ {tclk+offset+edge/2} {dlo} {5.5n-edge/2} {dlo} {5.5n+edge/2} {dhi} 10n {dhi})
bdata d_src 0 v = mode*v(dho) + (1-mode)*v(dsu)
rdata d_src d 1k

xsampler vdd 0 d clk bit sampler
* logic input and wire
cbit bit 0 7f

.save v(clk) v(bit)

.control
set num_threads=1
let half = 0.9
setplot const
let half = 0.5*@vsupply[dc]
let limit = 0
let setup_worst = -1
let hold_worst = -1
let clkq_worst = 0
let reference = 0
let lo = 0
let hi = 0
let mid = 0
let step = 0

foreach p 1 0
  alterparam pol = $p
  alterparam mode = 0
  alterparam offset = 1n
  reset
  tran 2p 8n
  meas tran t_clock when v(clk)=$&const.half rise=2
  meas tran t_out when v(bit)=$&const.half cross=1 from=3.5n
  let const.reference = t_out - t_clock
  let const.limit = 1.1*const.reference
  if const.reference gt const.clkq_worst
    let const.clkq_worst = const.reference
  end

  foreach m 0 1
    let const.lo = -300e-12
    let const.hi = 700e-12
    let const.step = 0
    while const.step lt 10
      let const.mid = (const.lo + const.hi)/2
      alterparam mode = $m
      alterparam offset = $&const.mid
      reset
      tran 2p 8n
      meas tran t_clock when v(clk)=$&const.half rise=2
      meas tran t_out when v(bit)=$&const.half cross=1 from=3.5n
      meas tran v_late find v(bit) at=6.8n
      let delay = t_out - t_clock
      let settled = abs(v_late - $p*2*const.half) lt 0.5*const.half
      if (delay le const.limit) & settled
        let const.hi = const.mid
      else
        let const.lo = const.mid
      end
      let const.step = const.step + 1
    end
    if $m eq 0
      if const.hi gt const.setup_worst
        let const.setup_worst = const.hi
      end
    else
      if const.hi gt const.hold_worst
        let const.hold_worst = const.hi
      end
    end
  end
end

let setup_ps = 1e12*const.setup_worst
let hold_ps = 1e12*const.hold_worst
let clk_q_ps = 1e12*const.clkq_worst
let window_ps = setup_ps + hold_ps
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "window_ps = $&window_ps"
echo "clk_q_ps = $&clk_q_ps"
.endc
.end
