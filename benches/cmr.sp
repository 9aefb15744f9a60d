cmr: comparator common-mode range from balance, 20 mV steps
* ==============================================================================
* cmr.sp  comparator common-mode range, both ends
* ==============================================================================
.include benches/comp_tb.inc

.control
op
let vhalf_v = v(vdd)/2
set vhalf = "$&vhalf_v"

* Low end, down from 0.8 V
set cmr_good = 80
set cmr_bad = 30
set cmr_none = 1.0
.include benches/cmr_search.inc
echo "cmr_low_v = $cmr_found"

* High end, up from 0.7 V
set cmr_good = 70
set cmr_bad = 96
set cmr_none = 0.0
.include benches/cmr_search.inc
echo "cmr_high_v = $cmr_found"
.endc
.end
