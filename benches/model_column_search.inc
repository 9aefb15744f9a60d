* ==============================================================================
* model_column_search.inc  decision and recovery times of a column read
* ==============================================================================
* The including deck gives the nodes xio.m (the io's master), wl3 and wl4,
* the sources vc1a to vc2c (skew groups, VDD = off), the parameters t3 and
* t4 (each wordline's first edge, the later one is the read measured), and
* the nodes slope, thr0, thr3p0 and thr3p1 at the bitline slope (V/s) and
* the thresholds (mV). The decision is the master's last crossing into the
* logic level of the read (below 20 % of VDD for a 0, above 80 % for a 1),
* since the master may rest between the two from the comparator's balance,
* taken at the wordline's 50 % point when the master already lies in that
* level (the crossing then found one time step early is held at that
* point). The decision time runs from the wordline at
* 50 % plus the time the nominal slope takes to build the threshold. Every transient starts from reset, which also drops earlier
* alter commands.

.control
save v(xio.m) v(wl3) v(wl4) v(vdd) v(slope) v(thr0) v(thr3p0) v(thr3p1)
op
let level = v(vdd) / 2
set vhalf = "$&level"
let level = v(vdd)
set vddval = "$&level"
let level = 0.2 * v(vdd)
set vlow = "$&level"
let level = 0.8 * v(vdd)
set vhigh = "$&level"
let level = v(slope)
set slopeval = "$&level"
let level = v(thr0)
set thr0 = "$&level"
let level = v(thr3p0)
set thr3p0 = "$&level"
let level = v(thr3p1)
set thr3p1 = "$&level"

* code 0, word 4 (1) then word 3 (0)
alterparam t3 = 10.4n
alterparam t4 = 0.4n
reset
tran 50p 13n 0 0.1n
meas tran wl_at when v(wl3)=$vhalf rise=1 from=10n
let side = ($vlow - v(xio.m)) * (time gt wl_at) - 1e-3 * (time le wl_at)
meas tran cross when side=0 cross=last
let t = max((cross - wl_at) * 1e9, 0) - $thr0 / $slopeval * 1e6
set t_read0 = "$&t"

* code 0, word 3 (0) then word 4 (1)
alterparam t3 = 0.4n
alterparam t4 = 10.4n
reset
tran 50p 13n 0 0.1n
meas tran wl_at when v(wl4)=$vhalf rise=1 from=10n
let side = (v(xio.m) - $vhigh) * (time gt wl_at) - 1e-3 * (time le wl_at)
meas tran cross when side=0 cross=last
let t = max((cross - wl_at) * 1e9, 0) - $thr0 / $slopeval * 1e6
set t_read1 = "$&t"
let t = max($t_read0, $t_read1)
set t_comp = "$&t"
echo "t_comp_ns = $t_comp"

* code 3 in test mode, MPOL 1, word 3 then word 4 (1), OUT from the wrong rail
reset
alter vc2a dc = $vddval
alter vc2b dc = $vddval
alter vc2c dc = $vddval
tran 50p 13n 0 0.1n
meas tran wl_at when v(wl4)=$vhalf rise=1 from=10n
let side = (v(xio.m) - $vhigh) * (time gt wl_at) - 1e-3 * (time le wl_at)
meas tran cross when side=0 cross=last
let t = max((cross - wl_at) * 1e9, 0) - $thr3p1 / $slopeval * 1e6
set t_test1 = "$&t"

* code 3 in test mode, MPOL 0, word 4 then word 3 (0)
alterparam t3 = 10.4n
alterparam t4 = 0.4n
reset
alter vc1a dc = $vddval
alter vc1b dc = $vddval
alter vc1c dc = $vddval
tran 50p 13n 0 0.1n
meas tran wl_at when v(wl3)=$vhalf rise=1 from=10n
let side = ($vlow - v(xio.m)) * (time gt wl_at) - 1e-3 * (time le wl_at)
meas tran cross when side=0 cross=last
let t = max((cross - wl_at) * 1e9, 0) - $thr3p0 / $slopeval * 1e6
set t_test0 = "$&t"
let t = max($t_test0, $t_test1) - $t_comp
echo "t_recover_ns = $&t"
echo "t_read0_ns = $t_read0"
echo "t_read1_ns = $t_read1"
echo "t_test0_ns = $t_test0"
echo "t_test1_ns = $t_test1"
.endc
