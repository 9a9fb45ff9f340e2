snowline-pix leakage: code-0 threshold by injection at 0 and 20 nA of detector leakage

.param ileak=0 qinj=1500
.include benches/charge.sp
.param vcal={qinj/epv}

* levels above the leaf cells
.include ip/core.sp
.include ip/pixel.sp

vsup vdd 0 {vdd}
ib vdd ibias 1u
vcalsrc vcals 0 {vcal}
rcal vcals vcal 1k

* detector; leakage draws current out of the pad, as electrons do
cdet pad 0 200f
ileak pad 0 {ileak}

vc2 c2s 0 0
vc1 c1s 0 0
vc0 c0s 0 0
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k
vinj injs 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.1u {vdd} 1.101u 0)
rinj injs inj 1k
vrst rsts 0 {vdd}
rrst rsts rst_n 1k

xpix vdd 0 ibias vcal pad inj rst_n code2 code1 code0 hit pixel
chit hit 0 5f

* Nine bisection steps between 800 and 3000 e leave a 4 e bracket. A last run per leakage takes
* a whole injection slot, so the reverse edge's charge must be returned too.
.control
set num_threads=1
foreach leak 0 20n
  alterparam ileak=$leak
  set lo = 800
  set hi = 3000
  repeat 9
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alterparam qinj=$mid
    reset
    tran 1n 1u
    meas tran vdd_v find v(vdd) at=0.4u
    meas tran sfo_base find v(xpix.sfo) at=0.49u
    meas tran sfo_peak max v(xpix.sfo) from=0.5u to=0.7u
    meas tran hit_max max v(hit) from=0.5u to=0.95u
    if hit_max gt vdd_v/2
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let thr = ($lo + $hi)/2
  set thr_$leak = "$&thr"
  let up = sfo_peak gt sfo_base
  set up_$leak = "$&up"

  * both edges of one 1500 e injection, then din and sfo 0.6 us after the reverse edge
  alterparam qinj=1500
  reset
  tran 1n 1.75u
  meas tran din_base find v(xpix.din) at=0.49u
  meas tran sfo_base find v(xpix.sfo) at=0.49u
  meas tran din_after find v(xpix.din) at=1.7u
  meas tran sfo_after find v(xpix.sfo) at=1.7u
  let din_return = 1000*abs(din_after - din_base)
  let sfo_return = 1000*abs(sfo_after - sfo_base)
  set din_return_$leak = "$&din_return"
  set sfo_return_$leak = "$&sfo_return"
end
echo "thr_0_e = $thr_0"
echo "thr_20_e = $thr_20n"
let shift = abs($thr_20n - $thr_0)
echo "thr_shift_e = $&shift"
let hit_moves_sfo_up = $up_0 * $up_20n
echo "hit_moves_sfo_up = $&hit_moves_sfo_up"
echo "din_return_0_mv = $din_return_0"
echo "din_return_20_mv = $din_return_20n"
echo "sfo_return_0_mv = $sfo_return_0"
echo "sfo_return_20_mv = $sfo_return_20n"
.endc
.end
