lugcellmargin precharge and write driver bench
* ==============================================================================
* prechg.sp  column restore, write time and bitline capacitance
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvpre vpre 0 {vpre}
vvss  vss  0 0

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* The cells' VSA is tied to VSS here. The footer's bounce in a write is a few
* mV (bench leak), too little to move the write time.
xpre bl blb preb vpre lcm_precharge
xwd  bl blb wen dl dlb vss lcm_wdrv

xc0  bl blb wl0  vdd vss vss lcm_bitcell
xc1  bl blb vss  vdd vss vss lcm_bitcell
xc2  bl blb vss  vdd vss vss lcm_bitcell
xc3  bl blb vss  vdd vss vss lcm_bitcell
xc4  bl blb vss  vdd vss vss lcm_bitcell
xc5  bl blb vss  vdd vss vss lcm_bitcell
xc6  bl blb vss  vdd vss vss lcm_bitcell
xc7  bl blb vss  vdd vss vss lcm_bitcell
xc8  bl blb vss  vdd vss vss lcm_bitcell
xc9  bl blb vss  vdd vss vss lcm_bitcell
xc10 bl blb vss  vdd vss vss lcm_bitcell
xc11 bl blb vss  vdd vss vss lcm_bitcell
xc12 bl blb vss  vdd vss vss lcm_bitcell
xc13 bl blb vss  vdd vss vss lcm_bitcell
xc14 bl blb vss  vdd vss vss lcm_bitcell
xc15 bl blb vss  vdd vss vss lcm_bitcell

* The bitline wire is drawn in the bitcells and comes with their extraction.

* comparator on the bitlines, biased as in the macro, balance open
vbr   vbr  0 {vdd}
iref  mref 0 10u
xmref mref  mref vbr vbr sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmout ibias mref vbr vbr sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias ibias vbn vcl vch vbs vtr vss vdd vdd vss lcm_bias
xcmp  bl blb cout vss vdd vbn vcl vch vbs vtr vdd vdd vdd vdd vdd vdd vdd vdd vss lcm_comp
xsense sense cout vdd vdd vss sg13g2_nand2_1

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
* Cycle 1 writes 0 into xc0 (BL low), cycle 2 writes 1 (BLB low). CLK rises at
* 5 and 15 ns; WL0 and WEN follow 0.65 ns later together, so the bitline starts
* to fall only as the wordline rises. PREB falls 0.2 ns after CLK falls.
vpreb_in pre_in vss pwl(0 {vdd}  5n {vdd}  5.08n 0  10.2n 0  10.28n {vdd}
+                        15n {vdd} 15.08n 0  20.2n 0  20.28n {vdd})
vwl_in   wl_in  vss pwl(0 {vdd}  5.57n {vdd}  5.65n 0  10n 0  10.08n {vdd}
+                        15.57n {vdd} 15.65n 0  20n 0  20.08n {vdd})
vwen_in  wen_in vss pwl(0 {vdd}  5.57n {vdd}  5.65n 0  10n 0  10.08n {vdd}
+                        15.57n {vdd} 15.65n 0  20n 0  20.08n {vdd})
vdl_in   dl_in  vss pwl(0 {vdd}  12.5n {vdd}  12.58n 0)

xinv_preb preb pre_in vdd vss sg13g2_inv_4
xinv_wl   wl0  wl_in  vdd vss sg13g2_inv_1
xinv_wen  wen  wen_in vdd vss sg13g2_inv_1
xinv_dl   dl   dl_in  vdd vss sg13g2_inv_1
xinv_dlb  dlb  dl     vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------
* Every cell starts from a defined state, because an operating point could
* leave an unselected cell at its metastable point.
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)=0 v(xc15.qb)={vdd}
.ic v(bl)={vpre} v(blb)={vpre}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
save v(xc0.q) v(xc0.qb) v(bl) v(blb) v(wl0) v(preb) i(vvpre)
let supply = @vvdd[dc]
let rail   = @vvpre[dc]
tran 5p 25n

let gap    = v(xc0.q) - v(xc0.qb)
let half   = supply / 2
let target = rail - 0.01

* write times
meas tran wl_rise0  when v(wl0)=half rise=1
meas tran flip0     when gap=0 fall=1
meas tran wl_rise1  when v(wl0)=half rise=2
meas tran flip1     when gap=0 rise=1
let write0_ns = (flip0 - wl_rise0) * 1e9
let write1_ns = (flip1 - wl_rise1) * 1e9

* restore times
meas tran preb_fall0 when v(preb)=half fall=1
meas tran bl_back    when v(bl)=target rise=1 td=10n
meas tran preb_fall1 when v(preb)=half fall=2
meas tran blb_back   when v(blb)=target rise=1 td=20n
let restore0_ns = (bl_back - preb_fall0) * 1e9
let restore1_ns = (blb_back - preb_fall1) * 1e9

* bitline capacitance from the charge that VPRE delivers while BL recovers
meas tran charge   integ i(vvpre) from=10.1n to=14.9n
meas tran bl_start find v(bl)  at=10.1n
meas tran bl_end   find v(bl)  at=14.9n
meas tran blb_start find v(blb) at=10.1n
meas tran blb_end  find v(blb) at=14.9n
let bl_cap_ff = -charge / ((bl_end - bl_start) + (blb_end - blb_start)) * 1e15

let write_ns   = max(write0_ns, write1_ns)
let restore_ns = max(restore0_ns, restore1_ns)
echo "write0_ns = $&write0_ns"
echo "write1_ns = $&write1_ns"
echo "write_ns = $&write_ns"
echo "restore0_ns = $&restore0_ns"
echo "restore1_ns = $&restore1_ns"
echo "restore_ns = $&restore_ns"
echo "bl_cap_ff = $&bl_cap_ff"
.endc

.end
