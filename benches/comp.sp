comp: comparator offset, skew thresholds, polarity and common-mode range
* ==============================================================================
* comp.sp  comparator trip points, thresholds and cmr
* ==============================================================================
.include benches/comp_tb.inc

* ------------------------------------------------------------------------------
* Nominal or mismatch run
* ------------------------------------------------------------------------------
* Two equal NMOS diodes on a rail of their own sit at exactly the same level in
* the nominal run and apart in a mismatch run. The rows on the plants, the
* droop and cmr_low_v are judged on the nominal run only, so a mismatch run
* skips them and measures the offset and the six thresholds.
vmmref mmrail 0    {vdd}
immra  mmrail mma  10u
immrb  mmrail mmb  10u
xmma   mma   mma   0    0    sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmmb   mmb   mmb   0    0    sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------
alter @vbalctl[pulse] = [ 0 0 0.2n 50p 50p 20n 40n ]
op
set nominal = 0
if abs(v(mma) - v(mmb)) < 1e-9
  set nominal = 1
end
let level = v(vdd)/2
set vhalf = "$&level"
let level = v(pre)
set vpreval = "$&level"
let level = v(vdd)
set vddval = "$&level"

* ------------------------------------------------------------------------------
* Polarity, INP 20 mV above and below INN at code 0
* ------------------------------------------------------------------------------
set polarity = 1
let level = $vpreval + 0.02
set vhigh = "$&level"
alter vinp dc = $vhigh
op
if v(out) < $vhalf
  set polarity = 0
end
alter vinp dc = $vpreval
alter vinn dc = $vhigh
op
if v(out) > $vhalf
  set polarity = 0
end
alter vinn dc = $vpreval

* ------------------------------------------------------------------------------
* Trip-point sweeps
* ------------------------------------------------------------------------------
* Each case sweeps one source downwards through the other, which stays at
* VPRE: 2 mV steps, then 50 uV steps over 4 mV around the first crossing.
* trip is the swept source minus VPRE at the crossing of VDD/2. A failed
* crossing leaves trip at -1 V, which reads as an unmistakable figure.
*
*   case  figure        swept  enables off   from, to (mV)
*   1     offset_mv     vinp   none          +50, -50
*   2     plant_p10_mv  vinp   none          +50, -50, plant +10 mV
*   3     plant_m10_mv  vinp   none          +50, -50, plant -10 mV
*   4     thr1_pol0_mv  vinp   E1A           +40, -140
*   5     thr2_pol0_mv  vinp   E1A-B         +40, -140
*   6     thr3_pol0_mv  vinp   E1A-C         +40, -140
*   7     thr1_pol1_mv  vinn   E2A           +40, -140
*   8     thr2_pol1_mv  vinn   E2A-B         +40, -140
*   9     thr3_pol1_mv  vinn   E2A-C         +40, -140
*
* Thresholds are the differential needed against the expected data: INN - INP
* for OUT low (polarity 0), INP - INN for OUT high (polarity 1). The plant
* figures are the shift of the trip point from offset_mv.
set figures = ( offset_mv plant_p10_mv plant_m10_mv thr1_pol0_mv thr2_pol0_mv thr3_pol0_mv thr1_pol1_mv thr2_pol1_mv thr3_pol1_mv )
set trip_off = 0
foreach case 1 2 3 4 5 6 7 8 9
  * A mismatch run leaves out the plants, which the nominal run judges
  set run_case = 1
  if $nominal = 0
    if $case = 2
      set run_case = 0
    end
    if $case = 3
      set run_case = 0
    end
  end
  if $run_case = 1
    set swept = vinp
    set top = 0.04
    set bottom = -0.14
    set plant = 0
    set offp0 = 0
    set offp1 = 0
    if $case < 4
      set top = 0.05
      set bottom = -0.05
    end
    if $case = 2
      set plant = 0.01
    end
    if $case = 3
      set plant = -0.01
    end
    if $case > 3
      let level = $case - 3
      set offp0 = "$&level"
    end
    if $case > 6
      set swept = vinn
      set offp0 = 0
      let level = $case - 6
      set offp1 = "$&level"
    end

    * Enables and plant
    alter vplant dc = $plant
    alter ve1a dc = 0
    alter ve1b dc = 0
    alter ve1c dc = 0
    alter ve2a dc = 0
    alter ve2b dc = 0
    alter ve2c dc = 0
    if $offp0 > 0
      alter ve1a dc = $vddval
    end
    if $offp0 > 1
      alter ve1b dc = $vddval
    end
    if $offp0 > 2
      alter ve1c dc = $vddval
    end
    if $offp1 > 0
      alter ve2a dc = $vddval
    end
    if $offp1 > 1
      alter ve2b dc = $vddval
    end
    if $offp1 > 2
      alter ve2c dc = $vddval
    end

    * Coarse sweep
    let level = $vpreval + $top
    set start = "$&level"
    let level = $vpreval + $bottom
    set stop = "$&level"
    dc $swept $start $stop -2m
    let trip = -1
    let crossing = -1
    meas dc crossing when v(out)=$vhalf cross=1
    if crossing > 0
      let level = crossing + 2m
      set start = "$&level"
      let level = crossing - 2m
      set stop = "$&level"

      * Fine sweep
      dc $swept $start $stop -50u
      let crossing = -1
      meas dc crossing when v(out)=$vhalf cross=1
      if crossing > 0
        let trip = crossing - $vpreval
      end
    end
    let figure = 1000 * trip
    if $case = 1
      set trip_off = "$&trip"
    end
    if $case > 1
      let figure = 1000 * (trip - $trip_off)
    end
    if $case > 3
      let figure = -1000 * trip
    end
    echo "$figures[$case] = $&figure"
  end
end

alter vplant dc = 0
alter ve1a dc = 0
alter ve1b dc = 0
alter ve1c dc = 0
alter ve2a dc = 0
alter ve2b dc = 0
alter ve2c dc = 0

* The droop and the low end of the common-mode range, nominal run only
if $nominal = 1

* ------------------------------------------------------------------------------
* Supply droop
* ------------------------------------------------------------------------------
* Reads of the whole row pull VDDP down by up to 92 mV at ff_hot. The code-0
* trip point is found again with the comparator's supply that much lower.
let level = $vddval - 0.092
set vdroop = "$&level"
alter vdd dc = $vdroop
let level = $vdroop / 2
set vhalfdroop = "$&level"
let level = $vpreval + 0.05
set start = "$&level"
let level = $vpreval - 0.05
set stop = "$&level"
dc vinp $start $stop -2m
let droop_trip = -1
let crossing = -1
meas dc crossing when v(out)=$vhalfdroop cross=1
if crossing > 0
  let level = crossing + 2m
  set start = "$&level"
  let level = crossing - 2m
  set stop = "$&level"
  dc vinp $start $stop -50u
  meas dc crossing when v(out)=$vhalfdroop cross=1
  let droop_trip = crossing - $vpreval
end
let figure = 1000 * (droop_trip - $trip_off)
echo "droop_shift_mv = $&figure"
alter vdd dc = $vddval


* ------------------------------------------------------------------------------
* Common-mode range, low end
* ------------------------------------------------------------------------------
alter @vbalctl[pulse] = [ $vddval 0 0.2n 50p 50p 20n 40n ]
alter vinp dc = $vpreval
alter vinn dc = $vpreval
set cmr_good = 80
set cmr_bad = 30
set cmr_none = 1.0
.include benches/cmr_search.inc

end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "polarity_ok = $polarity"
if $nominal = 1
  echo "cmr_low_v = $cmr_found"
end
.endc
.end
