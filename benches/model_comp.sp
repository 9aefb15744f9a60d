model_comp: comparator thresholds for the macro's model
* ==============================================================================
* model_comp.sp  comparator DC thresholds at each code and polarity
* ==============================================================================
* Included by scripts/model_bench.tcl after the corner's header and netlist.
.include benches/comp_tb.inc

.control

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------
alter @vbalctl[pulse] = [ 0 0 0.2n 50p 50p 20n 40n ]
op
let level = v(vdd)/2
set vhalf = "$&level"
let level = v(pre)
set vpreval = "$&level"
let level = v(vdd)
set vddval = "$&level"

* ------------------------------------------------------------------------------
* DC thresholds
* ------------------------------------------------------------------------------
* Each case sweeps one input downwards through the other in 0.5 mV steps.
* The threshold is the differential that the expected data must build:
* INN - INP for OUT low (MPOL 0, M1 side weakened), INP - INN for OUT high
* (MPOL 1, M2 side weakened). Code 0 is the nominal trip point's magnitude.
* Figures are kept as strings, because every analysis opens a new plot.
let lo = $vpreval - 0.14
let hi = $vpreval + 0.05
set lo = "$&lo"
set hi = "$&hi"
dc vinp $hi $lo -0.5m
meas dc trip when v(out)=$vhalf fall=1
let thr = abs(trip - $vpreval) * 1e3
set thr_c0 = "$&thr"
echo "thr_c0_mv = $thr_c0"

* MPOL 0, group A, then A and B, then A, B and C off on the M1 side
set groups = ( ve1a ve1b ve1c )
set code = 0
foreach group $groups
  let code = $code + 1
  set code = "$&code"
  alter $group dc = $vddval
  dc vinp $hi $lo -0.5m
  meas dc trip when v(out)=$vhalf fall=1
  let thr = ($vpreval - trip) * 1e3
  set thr_c{$code}_p0 = "$&thr"
  echo "thr_c{$code}_p0_mv = $&thr"
end
alter ve1a dc = 0
alter ve1b dc = 0
alter ve1c dc = 0

* MPOL 1, the same groups on the M2 side
set groups = ( ve2a ve2b ve2c )
set code = 0
foreach group $groups
  let code = $code + 1
  set code = "$&code"
  alter $group dc = $vddval
  dc vinn $hi $lo -0.5m
  meas dc trip when v(out)=$vhalf rise=1
  let thr = ($vpreval - trip) * 1e3
  set thr_c{$code}_p1 = "$&thr"
  echo "thr_c{$code}_p1_mv = $&thr"
end
alter ve2a dc = 0
alter ve2b dc = 0
alter ve2c dc = 0

.endc

.end
