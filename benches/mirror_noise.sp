high-noise mirror, noise at the amplifier input
.param mute=0
.include "$ROOT/ip/noise_amp.spice"
vdd vdd 0 {vdd}

* mirror alone, np and nn open
vmirror vdd supply dc 0
ia ib_a 0 dc 0.25u ac 0
ib ib_b 0 0.25u
ra ib_a 0 50meg
rb ib_b 0 50meg
xmirror supply 0 ib_a ib_b rst np nn noise_mirror

* the same mirror driving the noise amplifier
ic ic_a 0 0.25u
id ic_b 0 0.25u
rc ic_a 0 50meg
rd ic_b 0 50meg
iamp ibamp 0 5u
ramp ibamp 0 50meg
vrst rst 0 0
vmute mute 0 {mute*vdd}
xchain vdd 0 ic_a ic_b rst cp cn noise_mirror
xamp vdd 0 ibamp rst mute cp cn ap an noise_amp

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
set np_density = $&np_noise_nv
noise v(np) ia lin 1 8meg 8meg
let np_noise_8m_nv = onoise_spectrum*1e9
echo "np_noise_8m_nv = $&np_noise_8m_nv"

* chain output density and its band, taken where it falls 3 db below 1 mhz
noise v(ap,an) ia dec 20 1meg 100meg
setplot previous
let spectrum = onoise_spectrum
let half = spectrum[0]/sqrt(2)
let band = 0
let k = 0
while k < length(spectrum)
  if spectrum[k] ge half
    let band = frequency[k]
  end
  let k = k + 1
end
let out_noise_uv = spectrum[0]*1e6
let band_mhz = band/1e6
let chain_gain = spectrum[0]*1e9/(sqrt(2)*$np_density)
echo "out_noise_uv = $&out_noise_uv"
echo "band_mhz = $&band_mhz"
echo "chain_gain = $&chain_gain"
.endc
.end
