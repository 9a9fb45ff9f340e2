snowline-pix calibrate: whole channel from reset with the trim search acting in ngspice

* calib.sv runs in Icarus through d_cosim. After the search: a 2000 e and a 1000 e hit through
* the injection path (strobe), the clock stopped for the power window, then a sweep of all
* eight codes (four 1500 e injections each) driven by the bench through a digital mux.

.param ileak=1n
.include benches/charge.sp
.param tsweep=36.5u tcode=5.2u

* levels above the leaf cells
.include ip/core.sp
.include ip/pixel.sp

vsup vdd 0 {vdd}
ib vdd ibias 1u

* vcal: 1500 e for the search and the sweep, 2000 e and 1000 e for the two test hits
vcalsrc vcals 0 pwl(0 {1500/epv} 29.5u {1500/epv} 29.6u {2000/epv} 31.5u {2000/epv}
+ 31.6u {1000/epv} 33.5u {1000/epv} 33.6u {1500/epv})
rcal vcals vcal 1k

cdet pad 0 200f
ileak pad 0 {ileak}

* clock 10 MHz from a digital oscillator, so its edges do not depend on the analog time step;
* stopped from 34 us. Reset released at 2 us; two strobes.
vosc oscctl 0 0.5
aosc oscctl dclkp osc10
.model osc10 d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180 rise_delay=1e-10 fall_delay=1e-10)
vrun run 0 pwl(0 {vdd} 34u {vdd} 34.001u 0)
vrst rstn 0 pwl(0 0 2u 0 2.001u {vdd})
vstb strobe 0 pwl(0 0 30.45u 0 30.451u {vdd} 30.65u {vdd} 30.651u 0
+ 32.45u 0 32.451u {vdd} 32.65u {vdd} 32.651u 0)

* sweep: code k from tsweep + k*tcode, with the search's own timing: four injection slots of
* 1.2 us (inj high for 0.6 us), the first 0.4 us after the code change
vsel sel 0 pwl(0 0 36u 0 36.001u {vdd})
vf2 f2 0 pwl(0 0 {tsweep+4*tcode} 0 {tsweep+4*tcode+1n} {vdd})
vf1 f1 0 pwl(0 0 {tsweep+2*tcode} 0 {tsweep+2*tcode+1n} {vdd} {tsweep+4*tcode} {vdd}
+ {tsweep+4*tcode+1n} 0 {tsweep+6*tcode} 0 {tsweep+6*tcode+1n} {vdd})
vf0 f0 0 pulse(0 {vdd} {tsweep+tcode} 1n 1n {tcode-1n} {2*tcode})
* injection edges at tsweep + k*tcode + 0.4u + j*1.2u, k = 0..7, j = 0..3
vfinj finj 0 pwl(0 0 36.900u 0 36.901u {vdd} 37.500u {vdd} 37.501u 0
+ 38.100u 0 38.101u {vdd} 38.700u {vdd} 38.701u 0
+ 39.300u 0 39.301u {vdd} 39.900u {vdd} 39.901u 0
+ 40.500u 0 40.501u {vdd} 41.100u {vdd} 41.101u 0
+ 42.100u 0 42.101u {vdd} 42.700u {vdd} 42.701u 0
+ 43.300u 0 43.301u {vdd} 43.900u {vdd} 43.901u 0
+ 44.500u 0 44.501u {vdd} 45.100u {vdd} 45.101u 0
+ 45.700u 0 45.701u {vdd} 46.300u {vdd} 46.301u 0
+ 47.300u 0 47.301u {vdd} 47.900u {vdd} 47.901u 0
+ 48.500u 0 48.501u {vdd} 49.100u {vdd} 49.101u 0
+ 49.700u 0 49.701u {vdd} 50.300u {vdd} 50.301u 0
+ 50.900u 0 50.901u {vdd} 51.500u {vdd} 51.501u 0
+ 52.500u 0 52.501u {vdd} 53.100u {vdd} 53.101u 0
+ 53.700u 0 53.701u {vdd} 54.300u {vdd} 54.301u 0
+ 54.900u 0 54.901u {vdd} 55.500u {vdd} 55.501u 0
+ 56.100u 0 56.101u {vdd} 56.700u {vdd} 56.701u 0
+ 57.700u 0 57.701u {vdd} 58.300u {vdd} 58.301u 0
+ 58.900u 0 58.901u {vdd} 59.500u {vdd} 59.501u 0
+ 60.100u 0 60.101u {vdd} 60.700u {vdd} 60.701u 0
+ 61.300u 0 61.301u {vdd} 61.900u {vdd} 61.901u 0
+ 62.900u 0 62.901u {vdd} 63.500u {vdd} 63.501u 0
+ 64.100u 0 64.101u {vdd} 64.700u {vdd} 64.701u 0
+ 65.300u 0 65.301u {vdd} 65.900u {vdd} 65.901u 0
+ 66.500u 0 66.501u {vdd} 67.100u {vdd} 67.101u 0
+ 68.100u 0 68.101u {vdd} 68.700u {vdd} 68.701u 0
+ 69.300u 0 69.301u {vdd} 69.900u {vdd} 69.901u 0
+ 70.500u 0 70.501u {vdd} 71.100u {vdd} 71.101u 0
+ 71.700u 0 71.701u {vdd} 72.300u {vdd} 72.301u 0
+ 73.300u 0 73.301u {vdd} 73.900u {vdd} 73.901u 0
+ 74.500u 0 74.501u {vdd} 75.100u {vdd} 75.101u 0
+ 75.700u 0 75.701u {vdd} 76.300u {vdd} 76.301u 0
+ 76.900u 0 76.901u {vdd} 77.500u {vdd} 77.501u 0)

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
tran 5n 78.5u
meas tran vdd_v find v(vdd) at=1u
meas tran t_done when v(done)=0.5 rise=1
* clock edges from reset release to done; done follows its edge by the logic and bridge delays
let cal_cycles = floor((t_done - 2u)/100n + 0.5)
let t_read = t_done + 200n
meas tran b2 find v(c2d) at=$&t_read
meas tran b1 find v(c1d) at=$&t_read
meas tran b0 find v(c0d) at=$&t_read
meas tran rng find v(range) at=$&t_read
let code = 4*(b2 gt 0.5) + 2*(b1 gt 0.5) + (b0 gt 0.5)
let range_flag = rng gt 0.5

meas tran hit_2000 max v(hit) from=30.4u to=31.0u
meas tran hit_1000 max v(hit) from=32.4u to=33.0u
let fire_2000 = hit_2000 gt vdd_v/2
let fire_1000 = hit_1000 gt vdd_v/2

meas tran i_idle avg i(vsup) from=35u to=36u
let power_uw = -1e6*i_idle*vdd_v

* sweep: smallest code with at least three of four injections firing, else 7
let sweep_code = 7
let k = 7
while k ge 0
  let fires = 0
  let j = 0
  while j lt 4
    let t0 = 36.5u + k*5.2u + 0.4u + j*1.2u
    let t1 = t0 + 0.55u
    meas tran hk max v(hit) from=$&t0 to=$&t1
    let fires = fires + (hk gt vdd_v/2)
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
print cal_cycles code range_flag sweep_code code_error fire_2000 fire_1000 power_uw works
.endc
.end
