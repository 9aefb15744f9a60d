* ==============================================================================
* cmr_search.inc  common-mode search from balance, 20 mV steps
* ==============================================================================
* Control text, included inside a .control block. The deck sets vhalf (VDD/2)
* and, in units of 10 mV, cmr_good (the common mode to start from, e.g. 80)
* and cmr_bad (one beyond the end of the range, taken as failing, e.g. 30).
* Leaves cmr_found in volts, or cmr_none when cmr_good itself fails.
*
* The balance opens at 0.2 ns together with the step, and OUT starts on VTR,
* the sense gate's trip point. A common mode passes when OUT is beyond both
* VDD/2 and VTR on the right side at 1.7 ns, 1.5 ns later, for both signs,
* so neither sign can pass with OUT standing still. The range is bisected to
* 10 mV, which assumes a single boundary between cmr_good and cmr_bad.

* ------------------------------------------------------------------------------
* One common mode, both signs (cmr_at in, cmr_both out)
* ------------------------------------------------------------------------------
set cmr_found = $cmr_none
set cmr_at = $cmr_good
set cmr_first = 1
repeat 8
  let cmr_gap = abs($cmr_good - $cmr_bad)
  if cmr_gap > 1
    if $cmr_first = 0
      let cmr_mid = floor(($cmr_good + $cmr_bad) / 2)
      set cmr_at = "$&cmr_mid"
    end
    let cmr_vcm = $cmr_at / 100
    set cmr_vcmval = "$&cmr_vcm"
    alter vinp dc = $cmr_vcmval
    alter vinn dc = $cmr_vcmval
    set cmr_both = 1

    * INP 20 mV above INN, OUT must be high
    alter @vstepp[pulse] = [ 0 -0.01 0.2n 50p 50p 20n 40n ]
    alter @vstepn[pulse] = [ 0 0.01 0.2n 50p 50p 20n 40n ]
    tran 10p 1.75n
    meas tran cmr_out find v(out) at=1.7n
    meas tran cmr_trip find v(vtr) at=1.7n
    if cmr_out < $vhalf
      set cmr_both = 0
    end
    if cmr_out < cmr_trip
      set cmr_both = 0
    end

    * INP 20 mV below INN, OUT must be low
    if $cmr_both = 1
      alter @vstepp[pulse] = [ 0 0.01 0.2n 50p 50p 20n 40n ]
      alter @vstepn[pulse] = [ 0 -0.01 0.2n 50p 50p 20n 40n ]
      tran 10p 1.75n
      meas tran cmr_out find v(out) at=1.7n
      meas tran cmr_trip find v(vtr) at=1.7n
      if cmr_out > $vhalf
        set cmr_both = 0
      end
      if cmr_out > cmr_trip
        set cmr_both = 0
      end
    end

    * Narrow the range
    if $cmr_both = 1
      set cmr_good = $cmr_at
      set cmr_found = $cmr_vcmval
    else
      set cmr_bad = $cmr_at
      if $cmr_first = 1
        set cmr_good = $cmr_at
      end
    end
    set cmr_first = 0
  end
end

alter @vstepp[pulse] = [ 0 0 0.2n 50p 50p 20n 40n ]
alter @vstepn[pulse] = [ 0 0 0.2n 50p 50p 20n 40n ]
