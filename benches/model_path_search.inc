* ==============================================================================
* model_path_search.inc  wordline delay, capture time and clock to Q
* ==============================================================================
* A read is taken if the io's master node crosses before CAPCLK rises, as in
* the access search, so the capture time is CAPCLK's delay after CLK falling,
* negative: the comparator's decision, taken at the master, may come that
* long after CLK falls. Clock to Q comes from the same read. It does not
* depend on how early the master crossed: 0.2770 ns here against 0.2771 ns
* with the master one 0.1 ns step before CAPCLK, at tt in a hand run.

.control
set wr_singlescale
save v(clk) v(q0) v(wl4) v(capclk) v(vdd)

* COUT falls 1 ns after CLK rises, well before the bound
tran 50p 13n 0 0.1n
let half = v(vdd)[0] / 2
meas tran q_warm find v(q0) at=7n
meas tran q_read find v(q0) at=12.9n
if (q_warm lt half) | (q_read gt half)
  echo "Error: model_path: an early COUT fall does not read 1 then 0"
  quit 1
end
meas tran clock_rise when v(clk)=$&half rise=2
meas tran wordline when v(wl4)=$&half rise=1 from=$&clock_rise
meas tran fall_at when v(clk)=$&half fall=2
meas tran capclk_at when v(capclk)=$&half rise=1 from=$&fall_at
let t_wl_ns = (wordline - clock_rise) * 1e9
let t_capture_ns = (fall_at - capclk_at) * 1e9
meas tran q_at when v(q0)=$&half fall=1 from=$&fall_at
let t_cq_ns = (q_at - fall_at) * 1e9

echo "t_wl_ns = $&t_wl_ns"
echo "t_capture_ns = $&t_capture_ns"
echo "t_cq_ns = $&t_cq_ns"
.endc
