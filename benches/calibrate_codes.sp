* snowline-pix: the code that the search found and the sweep's code, for the calibrate benches

* Include it inside .control, after the transient.

meas tran vdd_v find v(vdd) at=5u
let half = vdd_v/2
meas tran t_done when v(done)=0.5 rise=1
* clock edges from reset release to done; done follows its edge by the logic and bridge delays
let cal_cycles = floor((t_done - trel)/100n + 0.5)
let t_read = t_done + 200n
meas tran b2 find v(c2d) at=$&t_read
meas tran b1 find v(c1d) at=$&t_read
meas tran b0 find v(c0d) at=$&t_read
meas tran rng find v(range) at=$&t_read
let code = 4*(b2 gt 0.5) + 2*(b1 gt 0.5) + (b0 gt 0.5)
let range_flag = rng gt 0.5

* sweep: smallest code with at least three of four counted slots firing, else 7; a hit counts
* within 200 ns of the inj edge, as the logic's capture window
let sweep_code = 7
let k = 7
while k ge 0
  let fires = 0
  let j = 1
  while j le 4
    let t0 = tsweep + 0.8u + k*tcode + j*0.4u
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
