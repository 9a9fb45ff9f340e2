snowline-pix calibrate: whole channel from a supply ramp, with the trim search acting in ngspice

* calib.sv runs in Icarus through d_cosim. The supply ramps from 0 and reset is released 21 us
* later, after the power-on timer has ended the start-up path and the channel has settled.
* After the search come a 2000 e and a 1000 e hit through the injection path (strobe), the clock
* stopped for the power window, then a sweep of all eight codes driven by the bench through a
* digital mux, in the search's own train: 400 ns slots back to back, each code change followed
* by one uncounted lead-in slot and four counted ones.

* reset release, and the start of the sweep with its 2 us per code
.param ileak=1n trel=22u tsweep=57u tcode=2u

.include benches/calibrate_channel.sp

* vcal: 1500 e for the search and the sweep, 2000 e and 1000 e for the two test hits. A vcal
* step moves the plate, and so injects charge itself, so every step comes after the previous
* slot's reverse edge, about 2 us before the next slot and after the longest search (47.0 us).
vcalsrc vcals 0 pwl(0 {1500/epv} 47.3u {1500/epv} 47.4u {2000/epv} 50.4u {2000/epv}
+ 50.5u {1000/epv} 53.4u {1000/epv} 53.5u {1500/epv})

* the clock stops at 53.7 us for the power window
vrun run 0 pwl(0 0 1u {vdd} 53.7u {vdd} 53.701u 0)
vstb strobe 0 pwl(0 0 49.45u 0 49.451u {vdd} 49.65u {vdd} 49.651u 0
+ 52.45u 0 52.451u {vdd} 52.65u {vdd} 52.651u 0)

.control
set num_threads=1
save v(vdd) i(vsup) v(inj) v(hit) v(done) v(range) v(c2d) v(c1d) v(c0d) v(xpix.din) v(xpix.sfo)
tran 5n 74.2u 0 1n uic
.include benches/calibrate_codes.sp

* Every slot of the search. The train holds din above its rest by the tail of the slots before,
* the same for every slot once the train has run a few slots, so din before the first slot is
* held to its rest and din before every later slot to its level before the fourth.
meas tran din_rest avg v(xpix.din) from=54.5u to=55.5u
let search_slots = 0
let baseline_dev = 0
let train_dev = 0
let din_train = 0
let k = 1
let t_slot = 0
while t_slot lt t_done
  meas tran t_slot when v(inj)=$&half rise=$&k
  if t_slot lt t_done
    let search_slots = search_slots + 1
    let t_before = t_slot - 10n
    meas tran din_before find v(xpix.din) at=$&t_before
    if k eq 1
      let baseline_dev = abs(din_before - din_rest)
    end
    if k eq 4
      let din_train = din_before
    end
    if k gt 4
      if abs(din_before - din_train) gt train_dev
        let train_dev = abs(din_before - din_train)
      end
    end
  end
  let k = k + 1
end
let baseline_mv = 1000*baseline_dev
let train_mv = 1000*train_dev
let train_tail_mv = 1000*(din_train - din_rest)

meas tran hit_2000 max v(hit) from=49.45u to=50.2u
meas tran hit_1000 max v(hit) from=52.45u to=53.2u
let fire_2000 = hit_2000 gt half
let fire_1000 = hit_1000 gt half

meas tran i_idle avg i(vsup) from=54.5u to=55.5u
let power_uw = -1e6*i_idle*vdd_v

let works = (cal_cycles le 256) and (code_error eq 0) and (fire_2000 eq 1) and (fire_1000 eq 0)
print cal_cycles search_slots code range_flag sweep_code code_error
print search1 search2 search3 search_error
print baseline_mv train_mv train_tail_mv
print fire_2000 fire_1000 power_uw works
.endc
.end
