snowline-pix calibrate: whole channel from a supply ramp, with the trim search acting in ngspice

* calib.sv runs in Icarus through d_cosim. The supply ramps from 0 and reset is released 6 us
* later. After the search come a 2000 e and a 1000 e hit through the injection path (strobe), the
* clock stopped for the power window, then a sweep of all eight codes driven by the bench through
* a digital mux, in the search's own train: 400 ns slots back to back, each code change followed
* by one uncounted lead-in slot and four counted ones.

.param ileak=1n
.include benches/charge.sp

* reset release, and the start of the sweep with its 2 us per code
.param trel=7u tsweep=42u tcode=2u

* levels above the leaf cells
.include ip/core.sp
.include ip/pixel.sp

* supply ramp, no operating point
vsup vdd 0 pwl(0 0 1u {vdd})

* reference current, with the output resistance and pad capacitance of a real source
ib vdd ibias 1u
rib vdd ibias 100meg
cib ibias 0 2p

* vcal: 1500 e for the search and the sweep, 2000 e and 1000 e for the two test hits. A vcal
* step moves the plate, and so injects charge itself, so every step comes after the previous
* slot's reverse edge, about 2 us before the next slot and after the longest search (32.0 us).
vcalsrc vcals 0 pwl(0 {1500/epv} 32.3u {1500/epv} 32.4u {2000/epv} 35.4u {2000/epv}
+ 35.5u {1000/epv} 38.4u {1000/epv} 38.5u {1500/epv})
rcal vcals vcal 1k
ccal vcal 0 1p

cdet pad 0 200f
ileak pad 0 {ileak}

* Clock 10 MHz from a digital oscillator, so its edges do not depend on the analog time step.
* It stops at 38.7 us for the power window. Reset follows the supply until its release.
vosc oscctl 0 0.5
aosc oscctl dclkp osc10
.model osc10 d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180 rise_delay=1e-10 fall_delay=1e-10)
vrun run 0 pwl(0 0 1u {vdd} 38.7u {vdd} 38.701u 0)
vrst rstn 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
vstb strobe 0 pwl(0 0 34.45u 0 34.451u {vdd} 34.65u {vdd} 34.651u 0
+ 37.45u 0 37.451u {vdd} 37.65u {vdd} 37.651u 0)

* Sweep. Two warm-up slots start the train at tsweep, then code k holds from its lead-in slot at
* tsweep + 0.8 us + k*tcode, and its counted slots follow 0.4, 0.8, 1.2 and 1.6 us later, so a code
* changes on the edge of an uncounted slot as in the search.
vsel sel 0 pwl(0 0 41.5u 0 41.501u {vdd})
vf2 f2 0 pulse(0 {vdd} {tsweep+0.8u+4*tcode} 1n 1n {4*tcode-1n} {8*tcode})
vf1 f1 0 pulse(0 {vdd} {tsweep+0.8u+2*tcode} 1n 1n {2*tcode-1n} {4*tcode})
vf0 f0 0 pulse(0 {vdd} {tsweep+0.8u+tcode} 1n 1n {tcode-1n} {2*tcode})
vfinj finj 0 pulse(0 {vdd} {tsweep} 1n 1n 0.2u 0.4u)

* logic and bench glue in the digital domain
aadc [run rstn hit strobe sel f2 f1 f0 finj] [drun drst dhit dstb dsel df2 df1 df0 dfinj] adcb
.model adcb adc_bridge(in_low={0.33*vdd} in_high={0.67*vdd})
aclk [dclkp drun] dclk dand
adut [dclk drst dhit dstb] [dinj dc2 dc1 dc0 ddone drange] null dut
.model dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calib.vvp"]
ainv dsel dseln dinv
amx1 [dinj dseln] dmx1 dand
amx2 [dfinj dsel] dmx2 dand
amx3 [dmx1 dmx2] dinjm dor
amx4 [dc2 dseln] dmx4 dand
amx5 [df2 dsel] dmx5 dand
amx6 [dmx4 dmx5] dc2m dor
amx7 [dc1 dseln] dmx7 dand
amx8 [df1 dsel] dmx8 dand
amx9 [dmx7 dmx8] dc1m dor
amx10 [dc0 dseln] dmx10 dand
amx11 [df0 dsel] dmx11 dand
amx12 [dmx10 dmx11] dc0m dor
.model dand d_and
.model dor d_or
.model dinv d_inverter
adac [dinjm dc2m dc1m dc0m ddone drange] [injd c2d c1d c0d done range] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* the logic's drivers
rinj injd inj 1k
rrst rstn rst_n 1k
rc2 c2d code2 1k
rc1 c1d code1 1k
rc0 c0d code0 1k
cdone done 0 5f
crange range 0 5f

xpix vdd 0 ibias vcal pad inj rst_n code2 code1 code0 hit pixel
chit hit 0 5f

.control
set num_threads=1
save v(vdd) i(vsup) v(inj) v(hit) v(done) v(range) v(c2d) v(c1d) v(c0d) v(xpix.din) v(xpix.sfo)
tran 5n 59.2u uic
meas tran vdd_v find v(vdd) at=5u
let half = vdd_v/2
meas tran t_done when v(done)=0.5 rise=1
* clock edges from reset release to done; done follows its edge by the logic and bridge delays
let cal_cycles = floor((t_done - 7u)/100n + 0.5)
let t_read = t_done + 200n
meas tran b2 find v(c2d) at=$&t_read
meas tran b1 find v(c1d) at=$&t_read
meas tran b0 find v(c0d) at=$&t_read
meas tran rng find v(range) at=$&t_read
let code = 4*(b2 gt 0.5) + 2*(b1 gt 0.5) + (b0 gt 0.5)
let range_flag = rng gt 0.5

* Every slot of the search. The train holds din above its rest by the tail of the slots before,
* the same for every slot once the train has run a few slots, so din before the first slot is
* held to its rest and din before every later slot to its level before the fourth.
meas tran din_rest avg v(xpix.din) from=39.5u to=40.5u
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

meas tran hit_2000 max v(hit) from=34.45u to=35.2u
meas tran hit_1000 max v(hit) from=37.45u to=38.2u
let fire_2000 = hit_2000 gt half
let fire_1000 = hit_1000 gt half

meas tran i_idle avg i(vsup) from=39.5u to=40.5u
let power_uw = -1e6*i_idle*vdd_v

* sweep: smallest code with at least three of four counted slots firing, else 7; a hit counts
* within 200 ns of the inj edge, as the logic's capture window
let sweep_code = 7
let k = 7
while k ge 0
  let fires = 0
  let j = 1
  while j le 4
    let t0 = 42.8u + k*2u + j*0.4u
    let t1 = t0 + 0.2u
    meas tran hk max v(hit) from=$&t0 to=$&t1
    let fires = fires + (hk gt half)
    let j = j + 1
  end
  echo "sweep code $&k: $&fires of 4"
  if fires ge 3
    let sweep_code = k
  end
  let k = k - 1
end

let code_error = abs(code - sweep_code)
let works = (cal_cycles le 256) and (code_error eq 0) and (fire_2000 eq 1) and (fire_1000 eq 0)
print cal_cycles search_slots code range_flag sweep_code code_error
print baseline_mv train_mv train_tail_mv
print fire_2000 fire_1000 power_uw works
.endc
.end
