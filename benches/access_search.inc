* ==============================================================================
* access_search.inc  decision-time transient and two confirming reads
* ==============================================================================
* Reads 1, 0, 1: a warm-up read with a 5 ns high phase, then a 0 and a 1 with
* the high phase th. CLK falls at 7 ns, 12 ns + th and 17 ns + 2 th, and Q is
* taken 2 ns after each fall. The including deck sets the variables master,
* the capture flip-flop's master node, and max_step, the longest time step.

.control
set wr_singlescale

* Vectors made before the first analysis live in the constant plot, so they
* keep their values across the three transients.
let step = 100e-12
let long = 3e-9
let half = 0
let th_now = long
let phase = 0
let q_ns = 0
let right_at_phase = 0
let wrong_below = 0
let walked = 0

* ---- decision transient, long high phase -------------------------------------
alterparam th = $&th_now
reset
let stop = 19.5e-9 + 2 * th_now
tran 0.2n $&stop 0 $max_step
let half = v(vdd)[0] / 2
let at2 = 14e-9 + th_now
let at3 = 19e-9 + 2 * th_now
meas tran q1 find v(q0) at=9n
meas tran q2 find v(q0) at=$&at2
meas tran q3 find v(q0) at=$&at3
if (q1 lt half) | (q2 gt half) | (q3 lt half)
  echo "Error: access: the long high phase does not read 1, 0, 1"
  quit 1
end
meas tran cout_low_v find v(cout0) at=11.9n

* Per read: the wordline at 50 %, the comparator's decision (COUT's last
* crossing of VTR, the sense gate's trip point, on which the balance leaves
* it) and the master node's last crossing of VDD/2. A master that rests on
* the read's side of VDD/2 from the balance but short of its logic level is
* timed by its last crossing into that level (below 20 % of VDD for a 0,
* above 80 % for a 1). A node that never crosses in the high phase sets no
* time: it keeps the rising edge preset here, so these measures may fail.
meas tran rise_0 when v(clk)=$&half rise=2
meas tran fall_0 when v(clk)=$&half fall=2
meas tran rise_1 when v(clk)=$&half rise=3
meas tran fall_1 when v(clk)=$&half fall=3
meas tran wl_0 when v(wl3)=$&half rise=1 from=$&rise_0
meas tran wl_1 when v(wl4)=$&half rise=1 from=$&rise_1
meas tran cap_0 when v(capclk)=$&half rise=1 from=$&fall_0
let t_dec_0 = wl_0
let t_dec_1 = wl_1
let t_master_0 = rise_0
let t_master_1 = rise_1
let low = 0.4 * half
let high = 1.6 * half
meas tran t_dec_0 when v(cout0)=v(vtr) cross=last from=$&wl_0 to=$&fall_0
meas tran t_dec_1 when v(cout0)=v(vtr) cross=last from=$&wl_1 to=$&fall_1
meas tran t_master_0 when v($master)=$&half cross=last from=$&rise_0 to=$&fall_0
meas tran t_master_1 when v($master)=$&half cross=last from=$&rise_1 to=$&fall_1
meas tran end_0 find v($master) at=$&fall_0
meas tran end_1 find v($master) at=$&fall_1
if t_master_0 eq rise_0
  if end_0 gt half
    meas tran t_master_0 when v($master)=$&high rise=last from=$&rise_0 to=$&fall_0
  else
    meas tran t_master_0 when v($master)=$&low fall=last from=$&rise_0 to=$&fall_0
  end
end
if t_master_1 eq rise_1
  if end_1 gt half
    meas tran t_master_1 when v($master)=$&high rise=last from=$&rise_1 to=$&fall_1
  else
    meas tran t_master_1 when v($master)=$&low fall=last from=$&rise_1 to=$&fall_1
  end
end
let wl_ns = max(wl_0 - rise_0, wl_1 - rise_1) * 1e9
let dec_ns = max(t_dec_0 - wl_0, t_dec_1 - wl_1) * 1e9
let capture_ns = (cap_0 - fall_0) * 1e9

* A read is right only if the master node has crossed before CAPCLK rises,
* so the slower read's crossing less the CAPCLK delay is a lower bound on
* the phase. The phase is that bound plus one step, and the read one step
* shorter, at the bound itself, must fail. The rest above the wordline and
* the decision is the sense gate and capture setup.
let need = max(max(t_master_0 - rise_0, wl_0 - rise_0), max(t_master_1 - rise_1, wl_1 - rise_1)) - capture_ns * 1e-9
let phase = need + step
let setup_ns = phase * 1e9 - wl_ns - dec_ns
echo "cout_low_v = $&cout_low_v"
echo "wl_ns = $&wl_ns"
echo "dec_ns = $&dec_ns"
echo "capture_ns = $&capture_ns"
echo "setup_ns = $&setup_ns"

* ---- confirming reads ----------------------------------------------------------
* The estimate is a lower bound from one transient, and the latch may need a
* little more than the master's crossing. The phase walks up one step at a
* time until a read at it is right, then down while a read one step shorter
* is still right, at most four steps each way, so the phase printed reads
* right and one step shorter reads wrong.
let right_at_phase = 0
repeat 4
  if right_at_phase eq 0
    let th_now = phase
    alterparam th = $&th_now
    reset
    let stop = 19.5e-9 + 2 * th_now
    tran 0.2n $&stop 0 $max_step
    let at2 = 14e-9 + th_now
    let at3 = 19e-9 + 2 * th_now
    meas tran q1 find v(q0) at=9n
    meas tran q2 find v(q0) at=$&at2
    meas tran q3 find v(q0) at=$&at3
    let right_at_phase = (q1 gt half) & (q2 lt half) & (q3 gt half)
    if right_at_phase eq 0
      let phase = phase + step
      let walked = walked + 1
    else
      meas tran edge_0 when v(clk)=$&half fall=2
      meas tran edge_1 when v(clk)=$&half fall=3
      meas tran out_0 when v(q0)=$&half fall=1 from=$&edge_0
      meas tran out_1 when v(q0)=$&half rise=1 from=$&edge_1
      let q_ns = max(out_0 - edge_0, out_1 - edge_1) * 1e9
    end
  end
end
if right_at_phase eq 0
  echo "Error: access: no high phase up to four steps above the decision time reads right"
  quit 1
end

let wrong_below = 0
repeat 4
  if wrong_below eq 0
    let th_now = phase - step
    alterparam th = $&th_now
    reset
    let stop = 19.5e-9 + 2 * th_now
    tran 0.2n $&stop 0 $max_step
    let at2 = 14e-9 + th_now
    let at3 = 19e-9 + 2 * th_now
    meas tran q1 find v(q0) at=9n
    meas tran q2 find v(q0) at=$&at2
    meas tran q3 find v(q0) at=$&at3
    let wrong_below = (q1 lt half) | (q2 gt half) | (q3 lt half)
    if wrong_below eq 0
      let phase = phase - step
      let walked = walked - 1
      meas tran edge_0 when v(clk)=$&half fall=2
      meas tran edge_1 when v(clk)=$&half fall=3
      meas tran out_0 when v(q0)=$&half fall=1 from=$&edge_0
      meas tran out_1 when v(q0)=$&half rise=1 from=$&edge_1
      let q_ns = max(out_0 - edge_0, out_1 - edge_1) * 1e9
    end
  end
end

let phase_ns = phase * 1e9
echo "phase_ns = $&phase_ns"
echo "phase_steps = $&walked"
echo "q_ns = $&q_ns"
echo "right_at_phase = $&right_at_phase"
echo "wrong_below = $&wrong_below"
if wrong_below eq 0
  echo "Error: access: a high phase four steps below the decision time still reads right"
  quit 1
end
let access_ns = phase_ns + q_ns
echo "access_ns = $&access_ns"
.endc
