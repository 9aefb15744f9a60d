model_bitline: bitline capacitance for the macro's model
* ==============================================================================
* model_bitline.sp  bitline capacitance of the column slice
* ==============================================================================
* Included by scripts/model_bench.tcl after the corner's header and netlist.
* The column is precharged and balanced until 0.5 ns, then a 10 uA sink
* stands for a cell on BL from 1 ns to 1.8 ns. The capacitance is the charge
* over the BLB - BL differential that it builds from 1.1 to 1.6 ns, so it
* holds the comparator's inputs as a read sees them.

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
vprec  prectl 0 pulse({vdd} 0 0.5n 50p 50p 20n 40n)
xipre  preb   prectl vdd 0 sg13g2_inv_4
vbalc  balctl 0 pulse({vdd} 0 0.5n 50p 50p 20n 40n)
xibalb balb   balctl vdd 0 sg13g2_inv_1
xibal  bal    balb   vdd 0 sg13g2_inv_1
vwen   wen    0 0
vdl    dl     0 0
vdlb   dlb    0 0
ven    en     0 {vdd}

* ------------------------------------------------------------------------------
* Column with every wordline off, a cell's current on BL
* ------------------------------------------------------------------------------
xs0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 preb wen dl dlb bal balb vbn vcl vch vbs vtr pdsn
+ en en en en en en cout vdd vdd vsa 0 vpre lcm_colslice
xsense sense cout vdd vdd 0 sg13g2_nand2_1
isink  bl_tap 0 pulse(0 10u 1n 20p 20p 0.8n 20n)
vtap   xs0.bl bl_tap 0

* cells hold a checkerboard
.nodeset v(xs0.xcell0.q)=0 v(xs0.xcell0.qb)={vdd} v(xs0.xcell1.q)={vdd} v(xs0.xcell1.qb)=0 v(xs0.xcell2.q)=0 v(xs0.xcell2.qb)={vdd} v(xs0.xcell3.q)={vdd} v(xs0.xcell3.qb)=0
.nodeset v(xs0.xcell4.q)=0 v(xs0.xcell4.qb)={vdd} v(xs0.xcell5.q)={vdd} v(xs0.xcell5.qb)=0 v(xs0.xcell6.q)=0 v(xs0.xcell6.qb)={vdd} v(xs0.xcell7.q)={vdd} v(xs0.xcell7.qb)=0
.nodeset v(xs0.xcell8.q)=0 v(xs0.xcell8.qb)={vdd} v(xs0.xcell9.q)={vdd} v(xs0.xcell9.qb)=0 v(xs0.xcell10.q)=0 v(xs0.xcell10.qb)={vdd} v(xs0.xcell11.q)={vdd} v(xs0.xcell11.qb)=0
.nodeset v(xs0.xcell12.q)=0 v(xs0.xcell12.qb)={vdd} v(xs0.xcell13.q)={vdd} v(xs0.xcell13.qb)=0 v(xs0.xcell14.q)=0 v(xs0.xcell14.qb)={vdd} v(xs0.xcell15.q)={vdd} v(xs0.xcell15.qb)=0

.control
save v(xs0.bl) v(xs0.blb)
tran 5p 2n
let diff = v(xs0.blb) - v(xs0.bl)
meas tran d_start find diff at=1.1n
meas tran d_end   find diff at=1.6n
let c_bl_ff = 10e-6 * 0.5e-9 / (d_end - d_start) * 1e15
echo "c_bl_ff = $&c_bl_ff"
.endc

.end
