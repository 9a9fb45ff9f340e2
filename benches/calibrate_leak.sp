snowline-pix calibrate_leak: start-up, trim search and code sweep with 20 nA of detector leakage

* The calibrate bench's channel and timing, without the test hits and the power window, so the
* run ends after the sweep. The sweep starts 4 us after the longest search (47.0 us).

.param ileak=20n trel=22u tsweep=51u tcode=2u

.include benches/calibrate_channel.sp

vcalsrc vcals 0 {1500/epv}
vstb strobe 0 0

* The clock stops once the longest search is over, since the sweep is driven by the bench.
vrun run 0 pwl(0 0 1u {vdd} 47.5u {vdd} 47.501u 0)

.control
set num_threads=1
save v(vdd) v(inj) v(hit) v(done) v(range) v(c2d) v(c1d) v(c0d) v(xpix.din)
tran 5n 68u 0 1n uic
.include benches/calibrate_codes.sp
let code_offset = code - sweep_code

* Rest is din's mean over the last 0.5 us before sel hands the lines to the sweep, at the end
* of at least 3.4 us without injections. Code changes move dref, not din.
let rest_from = tsweep - 1u
let rest_to = tsweep - 0.5u
meas tran din_rest avg v(xpix.din) from=$&rest_from to=$&rest_to

* din in the last 100 ns before the first injection, a warm-up slot
meas tran t_first when v(inj)=$&half rise=1
let t_quiet = t_first - 100n
meas tran din_high max v(xpix.din) from=$&t_quiet to=$&t_first
meas tran din_low min v(xpix.din) from=$&t_quiet to=$&t_first
let baseline_mv = 1000*abs(din_high - din_rest)
if abs(din_low - din_rest) gt abs(din_high - din_rest)
  let baseline_mv = 1000*abs(din_low - din_rest)
end
let first_us = 1e6*t_first

print cal_cycles code range_flag sweep_code code_offset
print search1 search2 search3 search_error
print first_us baseline_mv
.endc
.end
