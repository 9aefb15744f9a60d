lugcellmargin slice read bench
* ==============================================================================
* slice_read.sp  far cell read through the drawn slice
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvpre vpre 0 {vpre}
vrail rail 0 {vdd}
vvsa  vsa  0 0

* IBIAS from the bench rail through a PMOS mirror into the bias block, as in
* the access bench. The bias block is not drawn, so its schematic comes in
* here as part of the bench, not as a cell of the configuration.
.include ../cells/lcm_bias.spice
iref  mref  0    10u
xmr1  mref  mref rail rail sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2  ibias mref rail rail sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias ibias vbn vcl vch vbs vtr 0 vdd vdd 0 lcm_bias

* ------------------------------------------------------------------------------
* Slice
* ------------------------------------------------------------------------------
* WL15 selects the cell farthest from the comparator. WL13 and WL14 serve
* the reads that set the comparator's output before each timed read.
xs 0 0 0 0 0 0 0 0 0 0 0 0 0 wl13 wl14 wl15 preb wen dl dlb bal balb vbn vcl vch vbs vtr pdn
+ e1a e1b e1c e2a e2b e2c cout vdd vdd vsa 0 vpre lcm_colslice

* The io's sense gate with SE high, device for device as in lcm_io. A read
* is done when its output reaches a logic level, because OUT rests on the
* gate's own trip point.
xps1  snb   vdd  vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xps2  snb   cout vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xns1  snb   cout sn1 0   sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xns2  sn1   vdd  0   0   sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpsi  sense snb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnsi  sense snb  0   0   sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
* Five 10 ns cycles, each with PREB rising at 2 ns into the cycle, the
* wordline rising and the balance switch opening 0.2 ns later, and both back
* after a 5 ns high phase:
*   1  read cell 14 (1), so the output starts high
*   2  read cell 15 (0), timed
*   3  write a 1 into cell 15, balance held
*   4  read cell 13 (0), so the output starts low
*   5  read cell 15 (1), timed
vpre_in  pre_in  0 pwl(0 {vdd}
+  2n {vdd}  2.08n 0  7.2n 0  7.28n {vdd}  12n {vdd} 12.08n 0 17.2n 0 17.28n {vdd}
+ 22n {vdd} 22.08n 0 27.2n 0 27.28n {vdd}  32n {vdd} 32.08n 0 37.2n 0 37.28n {vdd}
+ 42n {vdd} 42.08n 0 47.2n 0 47.28n {vdd})
vbal_in  bal_in  0 pwl(0 {vdd}
+  2.2n {vdd}  2.28n 0  7.2n 0  7.28n {vdd}  12.2n {vdd} 12.28n 0 17.2n 0 17.28n {vdd}
+ 32.2n {vdd} 32.28n 0 37.2n 0 37.28n {vdd}  42.2n {vdd} 42.28n 0 47.2n 0 47.28n {vdd})
vwl13_in wl13_in 0 pwl(0 0 32.2n 0 32.28n {vdd} 37n {vdd} 37.08n 0)
vwl14_in wl14_in 0 pwl(0 0  2.2n 0  2.28n {vdd}  7n {vdd}  7.08n 0)
vwl15_in wl15_in 0 pwl(0 0 12.2n 0 12.28n {vdd} 17n {vdd} 17.08n 0
+ 22.2n 0 22.28n {vdd} 27n {vdd} 27.08n 0  42.2n 0 42.28n {vdd} 47n {vdd} 47.08n 0)
vwen_in  wen_in  0 pwl(0 {vdd} 22.2n {vdd} 22.28n 0 27n 0 27.08n {vdd})
vdl_in   dl_in   0 0
vctl_in  ctl_in  0 0

xbpreb   preb    pre_b   vdd 0 sg13g2_buf_4
xipre    pre_b   pre_in  vdd 0 sg13g2_inv_1
xbwl13   wl13    wl13_in vdd 0 sg13g2_buf_2
xbwl14   wl14    wl14_in vdd 0 sg13g2_buf_2
xbwl15   wl15    wl15_in vdd 0 sg13g2_buf_2
xibalb   balb    bal_in  vdd 0 sg13g2_inv_1
xibal    bal     balb    vdd 0 sg13g2_inv_1
xiwen    wen     wen_in  vdd 0 sg13g2_inv_1
xidl     dl      dl_in   vdd 0 sg13g2_inv_1
xidlb    dlb     dl      vdd 0 sg13g2_inv_1
xipd     pdn     ctl_in  vdd 0 sg13g2_inv_1
xie1a    e1a     ctl_in  vdd 0 sg13g2_inv_1
xie1b    e1b     ctl_in  vdd 0 sg13g2_inv_1
xie1c    e1c     ctl_in  vdd 0 sg13g2_inv_1
xie2a    e2a     ctl_in  vdd 0 sg13g2_inv_1
xie2b    e2b     ctl_in  vdd 0 sg13g2_inv_1
xie2c    e2c     ctl_in  vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------
* Cell 15 holds a 0 and the others a checkerboard (cell 14 a 1, cell 13 a 0),
* each from a defined state.
.ic v(xs.xcell15.q)=0 v(xs.xcell15.qb)={vdd}
.ic v(xs.xcell14.q)={vdd} v(xs.xcell14.qb)=0
.ic v(xs.xcell13.q)=0 v(xs.xcell13.qb)={vdd}
.ic v(xs.xcell12.q)={vdd} v(xs.xcell12.qb)=0
.ic v(xs.xcell11.q)=0 v(xs.xcell11.qb)={vdd}
.ic v(xs.xcell10.q)={vdd} v(xs.xcell10.qb)=0
.ic v(xs.xcell9.q)=0 v(xs.xcell9.qb)={vdd}
.ic v(xs.xcell8.q)={vdd} v(xs.xcell8.qb)=0
.ic v(xs.xcell7.q)=0 v(xs.xcell7.qb)={vdd}
.ic v(xs.xcell6.q)={vdd} v(xs.xcell6.qb)=0
.ic v(xs.xcell5.q)=0 v(xs.xcell5.qb)={vdd}
.ic v(xs.xcell4.q)={vdd} v(xs.xcell4.qb)=0
.ic v(xs.xcell3.q)=0 v(xs.xcell3.qb)={vdd}
.ic v(xs.xcell2.q)={vdd} v(xs.xcell2.qb)=0
.ic v(xs.xcell1.q)=0 v(xs.xcell1.qb)={vdd}
.ic v(xs.xcell0.q)={vdd} v(xs.xcell0.qb)=0
.ic v(xs.bl)={vpre} v(xs.blb)={vpre}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
save v(wl15) v(cout) v(sense) v(xs.bl) v(xs.blb)
let supply = @vvdd[dc]
tran 5p 50n

* A read is done at the last time in its cycle that the sense output is
* still outside the logic level it ends at; one that never leaves that
* level after the wordline reads as done at the wordline.
let half = supply / 2
let low = supply * 0.2
let high = supply * 0.8
meas tran wl_read0 when v(wl15)=half rise=1
meas tran wl_read1 when v(wl15)=half rise=3
let outside0 = (time gt wl_read0) and (time lt 17n) and (v(sense) gt low)
let outside1 = (time gt wl_read1) and (time lt 47n) and (v(sense) lt high)
let last0 = vecmax(time * outside0)
let last1 = vecmax(time * outside1)
let read0_ns = max(last0 - wl_read0, 0) * 1e9
let read1_ns = max(last1 - wl_read1, 0) * 1e9
meas tran sense0_end find v(sense) at=17n
meas tran sense1_end find v(sense) at=47n
if sense0_end > low
  let read0_ns = 99
end
if sense1_end < high
  let read1_ns = 99
end
let read_ns = max(read0_ns, read1_ns)
echo "read0_ns = $&read0_ns"
echo "read1_ns = $&read1_ns"
echo "read_ns = $&read_ns"
.endc

.end
