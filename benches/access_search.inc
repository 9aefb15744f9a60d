* ==============================================================================
* access_search.inc  shortest high phase that reads 1, 0, 1
* ==============================================================================
* Eight trials: the upper end, then seven halvings of 0.2 to 4 ns (30 ps).
* Three reads: a warm-up read of a 1 with a 5 ns high phase, then a 0 and a 1
* with the high phase th. CLK falls at 7 ns, 12 ns + th and 17 ns + 2 th, and
* Q is taken 2 ns after each fall. The 0 read comes after a 1, and the 1 read
* after a 0, so a capture that never happens cannot pass.

.control
set wr_singlescale

let lo = 0.2e-9
let hi = 4e-9
let trials = 0
let best_q = 0

* upper end first: the search is void unless it reads right there
let th_try = hi
while trials < 8
  alterparam th = $&th_try
  reset
  let stop = 19.5e-9 + 2 * th_try
  let at2 = 14e-9 + th_try
  let at3 = 19e-9 + 2 * th_try
  tran 0.2n $&stop
  let half = v(vdd)[0] / 2
  let q1 = 0
  let q2 = 1
  let q3 = 0
  meas tran q1 find v(q0) at=9n
  meas tran q2 find v(q0) at=$&at2
  meas tran q3 find v(q0) at=$&at3
  let right = (q1 gt half) and (q2 lt half) and (q3 gt half)
  if trials eq 0
    if right eq 0
      echo "Error: access search found no high phase up to 4 ns that reads right"
      quit 1
    end
  end
  if right
    let hi = th_try
    let tq = 0
    meas tran tq trig v(clk) val=$&half fall=3 targ v(q0) val=$&half rise=last
    let best_q = tq
  else
    let lo = th_try
  end
  let th_try = (lo + hi) / 2
  let trials = trials + 1
end

let access_ns = (hi + best_q) * 1e9
let phase_ns = hi * 1e9
let q_ns = best_q * 1e9
print phase_ns q_ns access_ns
.endc
