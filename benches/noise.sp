snowline-pix noise: ENC at din with a 200 fF detector and 1 nA of leakage

* .noise gives the rms noise at din; a true-charge transient from the detector source gives
* the peak at din per electron. ENC is an estimate from .noise: the clocked parts are static
* here, and transients are noiseless.

.param ileak=1n

* levels above the leaf cells
.include ip/core.sp
.include ip/pixel.sp

vsup vdd 0 {vdd}
ib vdd ibias 1u
vcalsrc vcals 0 0.12
rcal vcals vcal 1k

* The detector's leakage is a reverse-biased diode with the leakage as its saturation current,
* so .noise counts its shot noise. xti=0 and eg=0 keep it at 1 nA at every corner. The sensor
* bias keeps the diode over 1 V in reverse, where it passes is and about 1 pA of gmin.
.model dleak d is={ileak} n=1 xti=0 eg=0 cjo=0
cdet pad 0 200f
ddet dbias pad dleak
vdbias dbias 0 -1
ihit pad 0 dc 0 ac 1 pwl(0 0 1u 0 1.001u {1500*1.602e-19/10n} 1.01u {1500*1.602e-19/10n} 1.011u 0)

* code 3, injection idle
vc2 c2s 0 0
vc1 c1s 0 {vdd}
vc0 c0s 0 {vdd}
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k
vinj injs 0 0
rinj injs inj 1k
vrst rsts 0 {vdd}
rrst rsts rst_n 1k

xpix vdd 0 ibias vcal pad inj rst_n code2 code1 code0 hit pixel
chit hit 0 5f

.control
set num_threads=1
op
let leak_na = -1e9*@ddet[id]
print leak_na
noise v(xpix.din) ihit dec 20 1k 1g
let noise_uv = 1e6*noise2.onoise_total
set noise_uv = "$&noise_uv"
tran 0.2n 1.6u
meas tran din_base find v(xpix.din) at=0.99u
meas tran din_peak max v(xpix.din) from=1u to=1.3u
let gain_uv_per_e = 1e6*(din_peak - din_base)/1500
let noise_din_uv = $noise_uv
let enc_e = noise_din_uv/gain_uv_per_e
print noise_din_uv gain_uv_per_e enc_e
.endc
.end
