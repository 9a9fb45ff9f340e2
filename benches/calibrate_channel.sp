* snowline-pix: the whole channel with calib.sv in the loop, for the calibrate benches

* The deck sets ileak, trel, tsweep and tcode, and drives vcals, run and strobe.

.include benches/charge.sp

* levels above the leaf cells
.include ip/core.sp
.include ip/pixel.sp

* supply ramp, no operating point
vsup vdd 0 pwl(0 0 1u {vdd})

* reference current, with the output resistance and pad capacitance of a real source
ib vdd ibias 1u
rib vdd ibias 100meg
cib ibias 0 2p

rcal vcals vcal 1k
ccal vcal 0 1p

cdet pad 0 200f
ileak pad 0 {ileak}

* Clock 10 MHz from a digital oscillator, so its edges do not depend on the analog time step.
* Reset follows the supply until its release.
vosc oscctl 0 0.5
aosc oscctl dclkp osc10
.model osc10 d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180 rise_delay=1e-10 fall_delay=1e-10)
vrst rstn 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})

* Sweep. sel hands the code and inj lines to the bench 0.5 us before tsweep. Two warm-up slots
* start the train at tsweep, then code k holds from its lead-in slot at tsweep + 0.8 us +
* k*tcode, and its counted slots follow 0.4, 0.8, 1.2 and 1.6 us later, so a code changes on
* the edge of an uncounted slot as in the search.
vsel sel 0 pwl(0 0 {tsweep-0.5u} 0 {tsweep-0.5u+1n} {vdd})
vf2 f2 0 pulse(0 {vdd} {tsweep+0.8u+4*tcode} 1n 1n {4*tcode-1n} {8*tcode})
vf1 f1 0 pulse(0 {vdd} {tsweep+0.8u+2*tcode} 1n 1n {2*tcode-1n} {4*tcode})
vf0 f0 0 pulse(0 {vdd} {tsweep+0.8u+tcode} 1n 1n {tcode-1n} {2*tcode})
vfinj finj 0 pulse(0 {vdd} {tsweep} 1n 1n 0.2u 0.4u)
.csparam trel={trel}
.csparam tsweep={tsweep}
.csparam tcode={tcode}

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
