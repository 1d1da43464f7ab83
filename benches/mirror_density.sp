high-noise mirror, noise density at its output
vdd vdd 0 {vdd}
vmirror vdd supply dc 0
ia ib_a 0 dc 0.25u ac 0
ib ib_b 0 0.25u
ra ib_a 0 50meg
rb ib_b 0 50meg
vrst rst 0 0
xmirror supply 0 ib_a ib_b rst np nn noise_mirror
cnp np 0 8f
cnn nn 0 8f

.control
set num_threads=1
op
let mirror_ua = i(vmirror)*1e6
let np_dc_v = v(np)
echo "mirror_ua = $&mirror_ua"
echo "np_dc_v = $&np_dc_v"
noise v(np) ia lin 1 1meg 1meg
let np_noise_nv = onoise_spectrum*1e9
echo "np_noise_nv = $&np_noise_nv"
noise v(np) ia lin 1 8meg 8meg
let np_noise_8m_nv = onoise_spectrum*1e9
echo "np_noise_8m_nv = $&np_noise_8m_nv"
.endc
.end
