model_column: comparator decision time in a column read for the macro's model
* ==============================================================================
* model_column.sp  decision time of a column read
* ==============================================================================
* Included by scripts/model_bench.tcl after the corner's header and netlist,
* with the bitline slope (V/s) and the code-0 and code-3 thresholds (mV) of
* this corner. Two reads at 100 MHz follow the control block's order:
* precharge and balance off at 0.2 ns, SE on at 0.35 ns, the wordline from a
* kit inverter at 0.4 ns, loaded by the cells of 15 other columns. The first
* read has the opposite data, so the second starts from the comparator's
* state after a read, as every read in the macro does.
.param slope=1e9 thr_c0=0.3 thr_c3_p0=50 thr_c3_p1=50 t3=0.4n t4=10.4n

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vpre  vpre 0 {vpre}
vrail rail 0 {vdd}
vvsa  vsa  0 0
iref  mref 0 10u
xmr1  mref  mref rail rail sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2  ibias mref rail rail sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vpds  pds  0 0
vpdsn pdsn 0 {vdd}
xbias ibias vbn vcl vch vbs vtr pds pdsn vdd 0 lcm_bias

* ------------------------------------------------------------------------------
* Controls through kit inverters
* ------------------------------------------------------------------------------
vprec  prectl 0 pulse({vdd} 0 0.2n 50p 50p 5n 10n)
xipre  preb   prectl vdd 0 sg13g2_inv_4
vbalc  balctl 0 pulse({vdd} 0 0.2n 50p 50p 5n 10n)
xibalb balb   balctl vdd 0 sg13g2_inv_1
xibal  bal    balb   vdd 0 sg13g2_inv_1
vsec   sectl  0 pulse({vdd} 0 0.35n 50p 50p 4.85n 10n)
xise   se     sectl  vdd 0 sg13g2_inv_2
vwl3c  wl3ctl 0 pwl(0 {vdd} {t3} {vdd} {t3+50p} 0 {t3+4.75n} 0 {t3+4.8n} {vdd})
xiwl3  wl3    wl3ctl vdd 0 sg13g2_inv_4
vwl4c  wl4ctl 0 pwl(0 {vdd} {t4} {vdd} {t4+50p} 0 {t4+4.75n} 0 {t4+4.8n} {vdd})
xiwl4  wl4    wl4ctl vdd 0 sg13g2_inv_4
vcap   capclk 0 0
vlopen lopen  0 0
vdin   din    0 0
vwen   wen    0 0
vc1a   c1a 0 0
vc1b   c1b 0 0
vc1c   c1c 0 0
vc2a   c2a 0 0
vc2b   c2b 0 0
vc2c   c2c 0 0
xie1a  e1a c1a vdd 0 sg13g2_inv_1
xie1b  e1b c1b vdd 0 sg13g2_inv_1
xie1c  e1c c1c vdd 0 sg13g2_inv_1
xie2a  e2a c2a vdd 0 sg13g2_inv_1
xie2b  e2b c2b vdd 0 sg13g2_inv_1
xie2c  e2c c2c vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Column, its io and the wordlines' other cells
* ------------------------------------------------------------------------------
xs0 0 0 0 wl3 wl4 0 0 0 0 0 0 0 0 0 0 0 preb wen dl dlb bal balb vbn vcl vch vbs vtr pdsn
+ e1a e1b e1c e2a e2b e2c cout vdd vdd vsa 0 vpre lcm_colslice
cw_cout cout 0 5f $ 25 um at 0.2 fF/um, comparator to sense gate
xio  din lopen dl dlb cout se capclk pds q vdd 0 lcm_io
cq   q 0 10f
xl3  vpre vpre wl3 vdd vsa 0 lcm_bitcell m=15
xl4  vpre vpre wl4 vdd vsa 0 lcm_bitcell m=15
cw_wl3 wl3 0 8.96f $ the macro's wire across its 16 slices
cw_wl4 wl4 0 8.96f $ the macro's wire across its 16 slices

* word 3 holds 0, word 4 holds 1
.ic v(xs0.xcell3.q)=0 v(xs0.xcell3.qb)={vdd} v(xs0.xcell4.q)={vdd} v(xs0.xcell4.qb)=0
.ic v(xl3.q)={vdd} v(xl3.qb)=0 v(xl4.q)={vdd} v(xl4.qb)=0

.include model_column_search.inc

vslope  slope  0 {slope}
vthr0   thr0   0 {thr_c0}
vthr3p0 thr3p0 0 {thr_c3_p0}
vthr3p1 thr3p1 0 {thr_c3_p1}

.end
