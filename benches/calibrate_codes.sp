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

* Each search's own code, from the hits in the counted slots of its three steps. Slots 1 and 2
* warm the train up, and step n holds its lead-in at slot 3 + 5n and its counted slots after
* it. A step fires with three of four, and the last step of a search ends on its trial code
* when it fires and one above when it does not.
let search1 = -1
let search2 = -1
let search3 = -1
let search_error = 0
let n = 0
while n lt 9
  let fires = 0
  let j = 1
  while j le 4
    let k = 3 + 5*n + j
    let t0 = -1
    meas tran t0 when v(inj)=$&half rise=$&k
    if t0 lt 0
      echo "error: counted slot $&k of the search not found"
      let search_error = 99
    end
    let t1 = t0 + 0.2u
    meas tran hk max v(hit) from=$&t0 to=$&t1
    let fires = fires + (hk gt half)
    if j eq 1
      let t_code = t0 + 0.1u
      meas tran s2 find v(c2d) at=$&t_code
      meas tran s1 find v(c1d) at=$&t_code
      meas tran s0 find v(c0d) at=$&t_code
      let trial = 4*(s2 gt 0.5) + 2*(s1 gt 0.5) + (s0 gt 0.5)
    end
    let j = j + 1
  end
  let search = floor(n/3) + 1
  echo "search $&search step code $&trial: $&fires of 4"
  if n eq 2
    let search1 = trial + (fires lt 3)
  end
  if n eq 5
    let search2 = trial + (fires lt 3)
  end
  if n eq 8
    let search3 = trial + (fires lt 3)
  end
  let n = n + 1
end
foreach s search1 search2 search3
  if abs($s - sweep_code) gt search_error
    let search_error = abs($s - sweep_code)
  end
end
