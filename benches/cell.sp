lugcellmargin bitcell bench
* ==============================================================================
* cell.sp  bitcell static margins, read current and leakage
* ==============================================================================

xc bl blb wl vdd vsa 0 lcm_bitcell

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
* VSA sits on VSS for the locked rows. A run with --at vsa=0.03 raises it by
* the footer's peak read bounce to show its effect on the margins.
.param vsa=0
vdd  vdd 0 {vdd}
vvsa vsa 0 {vsa}
vwl  wl  0 pwl(0 {vdd}  450n {vdd}  450.1n 0)
vbl  bl  0 pwl(0 {vpre} 10n {vpre}  410n 0  420n 0  430n {vpre}  450n {vpre}  451n 0)
vblb blb 0 pwl(0 {vpre} 450n {vpre} 451n 0)

* Node forcing for the butterfly. The series resistors are opened with alter
* before the transient, because a voltage source cannot be removed.
vq   forceq  0 0
vqb  forceqb 0 0
rq   forceq  xc.q  1m
rqb  forceqb xc.qb 1e12

.ic v(xc.q)={vdd} v(xc.qb)=0

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
.control
save v(xc.q) v(xc.qb) v(bl) i(vbl) i(vdd)
let supply = @vdd[dc]

* butterfly, q forced
dc vq 0 $&supply 2m
wrdata snm_qb.dat v(xc.qb)

* butterfly, qb forced
alter rq = 1e12
alter rqb = 1m
dc vqb 0 $&supply 2m
wrdata snm_q.dat v(xc.q)

* write, read and hold
* BL falls at 2 mV/ns. A four times slower ramp moves the flip level by 2 mV.
* benches/write_post.tcl takes the write margin from write.dat.
alter rqb = 1e12
tran 0.1n 500n 0 0.2n
wrdata write.dat v(bl) v(xc.q) v(xc.qb)
meas tran iread find i(vbl) at=445n
meas tran ileak avg i(vdd) from=470n to=500n
let read_ua = -iread * 1e6
let leak_na = -ileak * 1e9
echo "read_ua = $&read_ua"
echo "leak_na = $&leak_na"
.endc

.end
