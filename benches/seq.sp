seq: control, row decoder and two io bits through access and power-down cycles
* ==============================================================================
* seq.sp  sequencing testbench of lcm_ctrl, lcm_rowdec and lcm_io
* ==============================================================================

.param tch = 0.35n tpw = 0.5n

* ==== Supplies ===============================================================
vdd   vdd  0 {vdd}
vpre  vpre 0 {vpre}
vmc   vdd  vddc 0

* comparators, 16 x 35 uA, stand-in load on VDDP
rcomp vddp 0 2.1k

* ==== Clock, stopped low from 235 to 310 ns ==================================
vck   ck0  0 pulse(0 {vdd} 9.96n 80p 80p 4.92n 10n)
vcken cken 0 pwl(0 {vdd} 237n {vdd} 237.08n 0 307n 0 307.08n {vdd})
xckn  ckn ck0 cken vdd 0 sg13g2_nand2_2
xck   clk ckn vdd 0 sg13g2_inv_4

* ==== Inputs, each source is the complement of its pin =======================
* PD rises tpw before the write at 330 ns and in the high phase of the write
* at 350 ns. CE and WE set up both writes to word 6.
vpdn   pdn   0 pwl(0 0 11.96n 0 12.04n {vdd} 66.96n {vdd} 67.04n 0 131.96n 0 132.04n {vdd}
+ 146.96n {vdd} 147.04n 0 219.46n 0 219.54n {vdd} 236.96n {vdd} 237.04n 0 289.96n 0 290.04n {vdd}
+ {330n-tpw-40p} {vdd} {330n-tpw+40p} 0 332.46n 0 332.54n {vdd}
+ {350n+tch-40p} {vdd} {350n+tch+40p} 0 362.46n 0 362.54n {vdd})
vcen   cen   0 pwl(0 {vdd} 15.96n {vdd} 16.04n 0 56.96n 0 57.04n {vdd}
+ {320n+tch-40p} {vdd} {320n+tch+40p} 0 {330n+tch-40p} 0 {330n+tch+40p} {vdd}
+ {340n+tch-40p} {vdd} {340n+tch+40p} 0 {350n+tch-40p} 0 {350n+tch+40p} {vdd})
vwen   wen_n 0 pwl(0 {vdd} 15.96n {vdd} 16.04n 0 {20n+tch-40p} 0 {20n+tch+40p} {vdd}
+ 46.96n {vdd} 47.04n 0 56.96n 0 57.04n {vdd}
+ {320n+tch-40p} {vdd} {320n+tch+40p} 0 {330n+tch-40p} 0 {330n+tch+40p} {vdd}
+ {340n+tch-40p} {vdd} {340n+tch+40p} 0 {350n+tch-40p} 0 {350n+tch+40p} {vdd})
va0n   a0n   0 pwl(0 {vdd} 15.96n {vdd} 16.04n 0 {20n+tch-40p} 0 {20n+tch+40p} {vdd}
+ {30n+tch-40p} {vdd} {30n+tch+40p} 0 46.96n 0 47.04n {vdd})
va1n   a1n   0 pwl(0 {vdd} 15.96n {vdd} 16.04n 0 {20n+tch-40p} 0 {20n+tch+40p} {vdd}
+ 46.96n {vdd} 47.04n 0)
va2n   a2n   0 pwl(0 {vdd} {20n+tch-40p} {vdd} {20n+tch+40p} 0 {30n+tch-40p} 0 {30n+tch+40p} {vdd}
+ 46.96n {vdd} 47.04n 0)
va3n   a3n   0 pwl(0 {vdd} {30n+tch-40p} {vdd} {30n+tch+40p} 0 46.96n 0 47.04n {vdd})
vd0n   d0n   0 pwl(0 {vdd} 15.96n {vdd} 16.04n 0 {20n+tch-40p} 0 {20n+tch+40p} {vdd}
+ 46.96n {vdd} 47.04n 0)
vd1n   d1n   0 pwl(0 {vdd} {20n+tch-40p} {vdd} {20n+tch+40p} 0 46.96n 0 47.04n {vdd})
vtmn   tmn   0 pwl(0 {vdd} 26.96n {vdd} 27.04n 0 56.96n 0 57.04n {vdd})
vmc0n  mc0n  0 pwl(0 {vdd} 26.96n {vdd} 27.04n 0 56.96n 0 57.04n {vdd})
vmc1n  mc1n  0 pwl(0 {vdd} 26.96n {vdd} 27.04n 0 {30n+tch-40p} 0 {30n+tch+40p} {vdd})
vmpoln mpoln 0 pwl(0 {vdd} 26.96n {vdd} 27.04n 0 {30n+tch-40p} 0 {30n+tch+40p} {vdd})

* comparator outputs: bit 0 reads 1 then 0, bit 1 the opposite
vc0n   c0n   0 pwl(0 {vdd} 30.96n {vdd} 31.04n 0 40.96n 0 41.04n {vdd})
vc1n   c1n   0 pwl(0 0 30.96n 0 31.04n {vdd} 40.96n {vdd} 41.04n 0)

xipd  pd   pdn   vdd 0 sg13g2_inv_1
xice  ce   cen   vdd 0 sg13g2_inv_1
xiwe  we   wen_n vdd 0 sg13g2_inv_1
xia0  a0   a0n   vdd 0 sg13g2_inv_1
xia1  a1   a1n   vdd 0 sg13g2_inv_1
xia2  a2   a2n   vdd 0 sg13g2_inv_1
xia3  a3   a3n   vdd 0 sg13g2_inv_1
xid0  d0   d0n   vdd 0 sg13g2_inv_1
xid1  d1   d1n   vdd 0 sg13g2_inv_1
xitm  tm   tmn   vdd 0 sg13g2_inv_1
xim0  mc0  mc0n  vdd 0 sg13g2_inv_1
xim1  mc1  mc1n  vdd 0 sg13g2_inv_1
ximp  mpol mpoln vdd 0 sg13g2_inv_1
xic0  cout0 c0n  vdd 0 sg13g2_inv_1
xic1  cout1 c1n  vdd 0 sg13g2_inv_1

* ==== Blocks =================================================================
xctrl clk ce we a0 a1 a2 a3 tm mc0 mc1 mpol pd wlr al0 al1 al2 al3
+ wlenb preb bal balb wen se capclk lopen e1a e1b e1c e2a e2b e2c pds pdsn
+ vddc vddp 0 lcm_ctrl
xrow  al0 al1 al2 al3 wlenb pds wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlr vddp 0 lcm_rowdec
xio0  d0 lopen dl0 dlb0 cout0 se capclk pds q0 vddp 0 lcm_io
xio1  d1 lopen dl1 dlb1 cout1 se capclk pds q1 vddp 0 lcm_io

* ==== Loads as in the macro ==================================================
* address lines, control to decoder
cw_al0 al0 0 4f    $ 20 um, 0.2 fF/um
cw_al1 al1 0 4f    $ 20 um, 0.2 fF/um
cw_al2 al2 0 4f    $ 20 um, 0.2 fF/um
cw_al3 al3 0 4f    $ 20 um, 0.2 fF/um

* wordlines: 16 bitcells (32 access gates of 0.2u) and 130 um each
xwl0  0 wl0  0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl1  0 wl1  0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl2  0 wl2  0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl3  0 wl3  0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl4  0 wl4  0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl5  0 wl5  0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl6  0 wl6  0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl7  0 wl7  0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl8  0 wl8  0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl9  0 wl9  0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl10 0 wl10 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl11 0 wl11 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl12 0 wl12 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl13 0 wl13 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl14 0 wl14 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
xwl15 0 wl15 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u
cw_wl0  wl0  0 26f   $ 130 um, 0.2 fF/um
cw_wl1  wl1  0 26f   $ 130 um, 0.2 fF/um
cw_wl2  wl2  0 26f   $ 130 um, 0.2 fF/um
cw_wl3  wl3  0 26f   $ 130 um, 0.2 fF/um
cw_wl4  wl4  0 26f   $ 130 um, 0.2 fF/um
cw_wl5  wl5  0 26f   $ 130 um, 0.2 fF/um
cw_wl6  wl6  0 26f   $ 130 um, 0.2 fF/um
cw_wl7  wl7  0 26f   $ 130 um, 0.2 fF/um
cw_wl8  wl8  0 26f   $ 130 um, 0.2 fF/um
cw_wl9  wl9  0 26f   $ 130 um, 0.2 fF/um
cw_wl10 wl10 0 26f   $ 130 um, 0.2 fF/um
cw_wl11 wl11 0 26f   $ 130 um, 0.2 fF/um
cw_wl12 wl12 0 26f   $ 130 um, 0.2 fF/um
cw_wl13 wl13 0 26f   $ 130 um, 0.2 fF/um
cw_wl14 wl14 0 26f   $ 130 um, 0.2 fF/um
cw_wl15 wl15 0 26f   $ 130 um, 0.2 fF/um

* precharge: 16 units of three 1 um PMOS gates
xlpreb vpre preb vpre vpre sg13_lv_pmos w=48u l=0.13u ng=48 as=8.2p ad=8.2p ps=70u pd=70u
cw_preb preb 0 32f   $ 160 um, 0.2 fF/um

* comparator switches, 16 of about 1 fF on each line
c_bal  bal  0 16f
c_balb balb 0 16f
c_e1a  e1a  0 16f
c_e1b  e1b  0 16f
c_e1c  e1c  0 16f
c_e2a  e2a  0 16f
c_e2b  e2b  0 16f
c_e2c  e2c  0 16f
cw_bal  bal  0 32f   $ 160 um, 0.2 fF/um
cw_balb balb 0 32f   $ 160 um, 0.2 fF/um
cw_e1a  e1a  0 32f   $ 160 um, 0.2 fF/um
cw_e1b  e1b  0 32f   $ 160 um, 0.2 fF/um
cw_e1c  e1c  0 32f   $ 160 um, 0.2 fF/um
cw_e2a  e2a  0 32f   $ 160 um, 0.2 fF/um
cw_e2b  e2b  0 32f   $ 160 um, 0.2 fF/um
cw_e2c  e2c  0 32f   $ 160 um, 0.2 fF/um

* write drivers: 16 x two 1 um NMOS gates
xlwen 0 wen 0 0 sg13_lv_nmos w=32u l=0.13u ng=32 as=5.5p ad=5.5p ps=50u pd=50u
cw_wen wen 0 32f     $ 160 um, 0.2 fF/um

* the other 14 io bits on LOPEN, SE, CAPCLK and PDS
xllon 0    lopen  0    0    sg13_lv_nmos w=9.8u  l=0.13u ng=14 as=1.7p ad=1.7p ps=16u pd=16u
xllop vddp lopen  vddp vddp sg13_lv_pmos w=8.4u  l=0.13u ng=14 as=1.5p ad=1.5p ps=15u pd=15u
xlsen 0    se     0    0    sg13_lv_nmos w=10.5u l=0.13u ng=14 as=1.9p ad=1.9p ps=18u pd=18u
xlsep vddp se     vddp vddp sg13_lv_pmos w=7u    l=0.13u ng=14 as=1.3p ad=1.3p ps=14u pd=14u
xlcan 0    capclk 0    0    sg13_lv_nmos w=17.5u l=0.13u ng=14 as=3p ad=3p ps=25u pd=25u
xlcap vddp capclk vddp vddp sg13_lv_pmos w=18.2u l=0.13u ng=14 as=3.1p ad=3.1p ps=26u pd=26u
xlpds 0    pds    0    0    sg13_lv_nmos w=8.4u  l=0.13u ng=14 as=1.5p ad=1.5p ps=15u pd=15u
cw_lopen  lopen  0 32f  $ 160 um, 0.2 fF/um
cw_se     se     0 32f  $ 160 um, 0.2 fF/um
cw_capclk capclk 0 32f  $ 160 um, 0.2 fF/um
cw_pds    pds    0 50f  $ 250 um, 0.2 fF/um

* bias block switches on PDS and PDSN, estimated
xlbpd 0   pds  0   0   sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlbpn vdd pdsn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_pdsn pdsn 0 20f   $ 100 um, 0.2 fF/um

* write-driver data gates, about 2 fF each
xldl0  0 dl0  0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldb0  0 dlb0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldl1  0 dl1  0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldb1  0 dlb1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_dl0  dl0  0 2f    $ 10 um, 0.2 fF/um
cw_dlb0 dlb0 0 2f    $ 10 um, 0.2 fF/um
cw_dl1  dl1  0 2f    $ 10 um, 0.2 fF/um
cw_dlb1 dlb1 0 2f    $ 10 um, 0.2 fF/um

* Q pins: a kit buffer and 10 fF
xqb0 qx0 q0 vdd 0 sg13g2_buf_1
xqb1 qx1 q1 vdd 0 sg13g2_buf_1
c_q0 q0 0 10f
c_q1 q1 0 10f

.tran 50p 370n

.control
save v(vdd) v(clk) v(bal) v(balb) v(tm) v(pd) v(pds) v(preb) v(vddp) v(wlenb) v(wen) v(lopen) v(xio0.lopenb) v(xctrl.lopenb)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11)
+ v(wl12) v(wl13) v(wl14) v(wl15) v(wlr) v(q0) v(q1) v(dl0) v(dlb0) v(dl1) v(dlb1)
+ v(e1a) v(e1b) v(e1c) v(e2a) v(e2b) v(e2c) v(a0) v(d0) v(d1) v(we) v(ce) v(capclk) v(se)
+ v(xrow.lo1) v(xrow.lo2) v(xrow.hi1) v(xrow.hi2) v(xctrl.wenp) v(xctrl.cel) v(xctrl.clkb)
+ v(xctrl.pdl) @n.xctrl.xhead.nsg13_lv_pmos[ids] i(vmc)
op
let aon_leak_na = (i(vmc) - abs(@n.xctrl.xhead.nsg13_lv_pmos[ids])) * 1e9
let header_op_na = abs(@n.xctrl.xhead.nsg13_lv_pmos[ids]) * 1e9
* Output every 50 ps, time step up to 0.5 ns between edges: at tt the figures
* moved by 1 ps at most against a 50 ps step limit, in 0.6 of the time.
tran 50p 370n 0 0.5n
let vs = v(vdd)[0]
let vh = vs/2
let vlo = 0.1*vs
let vhi = 0.9*vs
let v20 = 0.2*vs
let v80 = 0.8*vs

* ---- wordline delay, four accesses -------------------------------------------
meas tran tc20 when v(clk)=$&vh rise=1 from=19.5n
meas tran tc30 when v(clk)=$&vh rise=1 from=29.5n
meas tran tc40 when v(clk)=$&vh rise=1 from=39.5n
meas tran tc50 when v(clk)=$&vh rise=1 from=49.5n
meas tran tw3 when v(wl3)=$&vh rise=1 from=19.5n
meas tran tw4 when v(wl4)=$&vh rise=1 from=29.5n
meas tran tw9 when v(wl9)=$&vh rise=1 from=39.5n
meas tran tw6 when v(wl6)=$&vh rise=1 from=49.5n
let wl_ns = max(max(tw3 - tc20, tw4 - tc30), max(tw9 - tc40, tw6 - tc50)) * 1e9

* ---- unselected wordlines ----------------------------------------------------
let glitch = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $k ne 3
    meas tran gx max v(wl$k) from=19.5n to=29.5n
    let glitch = max(glitch, gx)
  end
  if $k ne 4
    meas tran gx max v(wl$k) from=29.5n to=39.5n
    let glitch = max(glitch, gx)
  end
  if $k ne 9
    meas tran gx max v(wl$k) from=39.5n to=49.5n
    let glitch = max(glitch, gx)
  end
  if $k ne 6
    meas tran gx max v(wl$k) from=49.5n to=59.5n
    let glitch = max(glitch, gx)
  end
end
let glitch_mv = glitch * 1e3

* ---- data held at the write driver while WL3 is high -------------------------
meas tran tw3f when v(wl3)=0.1 fall=1 from=20n
meas tran dl0min min v(dl0) from=$&tw3 to=$&tw3f
meas tran dlb0max max v(dlb0) from=$&tw3 to=$&tw3f
meas tran dl1max max v(dl1) from=$&tw3 to=$&tw3f
meas tran dlb1min min v(dlb1) from=$&tw3 to=$&tw3f
let dl_hold_ok = (dl0min gt vhi) & (dlb0max lt vlo) & (dl1max lt vlo) & (dlb1min gt vhi)

* ---- skew enables held through the read at 30 ns -----------------------------
meas tran tcap35 when v(capclk)=$&vh rise=1 from=34n
meas tran e2max max v(e2a) from=$&tc30 to=$&tcap35
meas tran e2bmax max v(e2b) from=$&tc30 to=$&tcap35
meas tran e2cmax max v(e2c) from=$&tc30 to=$&tcap35
meas tran e1amin min v(e1a) from=$&tc30 to=$&tcap35
meas tran e1bmin min v(e1b) from=$&tc30 to=$&tcap35
meas tran e1cmin min v(e1c) from=$&tc30 to=$&tcap35
meas tran e1a39 find v(e1a) at=39.5n
let e_hold_ok = (max(e2max, max(e2bmax, e2cmax)) lt vlo) & (min(e1amin, min(e1bmin, e1cmin)) gt vhi) & (e1a39 lt vlo)

* ---- falling edge to Q -------------------------------------------------------
meas tran tc45 when v(clk)=$&vh fall=1 from=44.5n
meas tran tq0 when v(q0)=$&vh fall=1 from=44.5n
meas tran tq1 when v(q1)=$&vh rise=1 from=44.5n
let q_ns = max(tq0 - tc45, tq1 - tc45) * 1e9
meas tran q0a find v(q0) at=44n
meas tran q1a find v(q1) at=44n
meas tran q0b find v(q0) at=64n
meas tran q1b find v(q1) at=64n
meas tran q0c find v(q0) at=100n
meas tran q1c find v(q1) at=100n
let q_ok = (q0a gt vhi) & (q1a lt vlo) & (q0b lt vlo) & (q1b gt vhi) & (q1c lt vlo)

* ---- hold: CLK rising to the latches shut ------------------------------------
meas tran tlo when v(lopen)=$&v20 fall=1 from=19.5n
meas tran tlbi when v(xio0.lopenb)=$&v80 rise=1 from=19.5n
meas tran tlbc when v(xctrl.lopenb)=$&v80 rise=1 from=19.5n
let hold_ns = (max(tlo, max(tlbi, tlbc)) - tc20) * 1e9

* ---- setup: low-phase edges at 47 and 57 ns ----------------------------------
meas tran ta47 when v(a0)=$&vh fall=1 from=46.5n
meas tran tlo1 when v(xrow.lo1)=$&vh rise=1 from=46.5n
meas tran tlo2 when v(xrow.lo2)=$&vh fall=1 from=46.5n
meas tran thi1 when v(xrow.hi1)=$&vh fall=1 from=46.5n
meas tran thi2 when v(xrow.hi2)=$&vh rise=1 from=46.5n
meas tran twlenb when v(wlenb)=$&vh fall=1 from=49.5n
let set_a = max(max(tlo1, tlo2), max(thi1, thi2)) - ta47 - (twlenb - tc50)
meas tran td47 when v(d0)=$&vh rise=1 from=46.5n
meas tran tdl0 when v(dl0)=$&vh rise=1 from=46.5n
meas tran tdb0 when v(dlb0)=$&vh fall=1 from=46.5n
meas tran tdl1 when v(dl1)=$&vh fall=1 from=46.5n
meas tran tdb1 when v(dlb1)=$&vh rise=1 from=46.5n
meas tran twen when v(wen)=$&vh rise=1 from=49.5n
let set_d = max(max(tdl0, tdb0), max(tdl1, tdb1)) - td47 - (twen - tc50)
meas tran twe47 when v(we)=$&vh rise=1 from=46.5n
meas tran twenp when v(xctrl.wenp)=$&vh fall=1 from=46.5n
meas tran tclkb when v(xctrl.clkb)=$&vh fall=1 from=49.5n
let set_we = twenp - twe47 - (tclkb - tc50)
meas tran tce57 when v(ce)=$&vh fall=1 from=56.5n
meas tran tcel when v(xctrl.cel)=$&vh fall=1 from=56.5n
let set_ce = tcel - tce57
let setup_ns = max(max(set_a, set_d), max(set_we, set_ce)) * 1e9
meas tran ttm27 when v(tm)=$&vh rise=1 from=26.5n
meas tran te2a when v(e2a)=$&vh fall=1 from=26.5n
meas tran te2b when v(e2b)=$&vh fall=1 from=26.5n
meas tran te2c when v(e2c)=$&vh fall=1 from=26.5n
let setup_tm_ns = (max(te2a, max(te2b, te2c)) - ttm27) * 1e9

* ---- cycle edges: precharge off before the wordline, wordline off before precharge
meas tran tpr30 when v(preb)=$&vhi rise=1 from=29.5n
meas tran tw4lo when v(wl4)=$&vlo rise=1 from=29.5n
meas tran tbal30 when v(bal)=$&vlo fall=1 from=29.5n
meas tran tbalb30 when v(balb)=$&vhi rise=1 from=29.5n
meas tran tc35 when v(clk)=$&vh fall=1 from=34.5n
meas tran tw4off when v(wl4)=$&vlo fall=1 from=34.5n
meas tran tpf35 when v(preb)=$&vhi fall=1 from=34.5n
meas tran tbr35 when v(bal)=$&vlo rise=1 from=34.5n
meas tran tse35 when v(se)=$&vh fall=1 from=34.5n
meas tran twen25 when v(wen)=$&vh fall=1 from=24.5n
meas tran tc25 when v(clk)=$&vh fall=1 from=24.5n
meas tran tlo25 when v(lopen)=$&vh rise=1 from=24.5n
let preb_off_ns = (tpr30 - tc30) * 1e9
let bal_off_ns = (max(tbal30, tbalb30) - tc30) * 1e9
let wl_start_ns = (tw4lo - tc30) * 1e9
let wl_off_ns = (tw4off - tc35) * 1e9
let pre_start_ns = (tpf35 - tc35) * 1e9
let bal_start_ns = (tbr35 - tc35) * 1e9
let se_off_ns = (tse35 - tc35) * 1e9
let wen_off_ns = (twen25 - tc25) * 1e9
let lopen_ns = (tlo25 - tc25) * 1e9
let edges_ok = (tpr30 lt tw4lo) & (tbal30 lt tw4lo) & (tbalb30 lt tw4lo) & (tw4off lt tpf35) & (tw4off lt tbr35)

* ---- power-down release at a falling edge ------------------------------------
meas tran tk15 when v(clk)=$&vh fall=1 from=14.5n
meas tran tp15 when v(pds)=$&vh fall=1 from=12n
meas tran tk135 when v(clk)=$&vh fall=1 from=134.5n
meas tran tp135 when v(pds)=$&vh fall=1 from=132n
meas tran tk225 when v(clk)=$&vh fall=1 from=224.5n
meas tran tp225 when v(pds)=$&vh fall=1 from=219.5n
meas tran tk315 when v(clk)=$&vh fall=1 from=314.5n
meas tran tp315 when v(pds)=$&vh fall=1 from=290n
let r135 = tp135 - tk135
let r225 = tp225 - tk225
let r315 = tp315 - tk315
let pd_release_ok = (r135 gt 0) & (r135 lt 2e-9) & (r225 gt 0) & (r225 lt 2e-9) & (r315 gt 0) & (r315 lt 2e-9)
let pd_release_ns = max(r135, max(r225, r315)) * 1e9
meas tran tv135 when v(vddp)=$&vhi rise=1 from=$&tk135
meas tran tv225 when v(vddp)=$&vhi rise=1 from=$&tk225
meas tran tv315 when v(vddp)=$&vhi rise=1 from=$&tk315
let vddp_wake_ns = max(tv135 - tk135, max(tv225 - tk225, tv315 - tk315)) * 1e9

* ---- PD rising tpw before CLK rises on a write: the write is dropped --------
meas tran tpd329 when v(pd)=$&vh rise=1 from=328n
meas tran tck330 when v(clk)=$&vh rise=1 from=329n
meas tran tcel329 when v(xctrl.cel)=$&vh fall=1 from=328n
meas tran wen330 max v(wen) from=$&tck330 to=336n
let wl330 = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran gx max v(wl$k) from=$&tck330 to=336n
  let wl330 = max(wl330, gx)
end
let pd_write_ok = (wl330 lt vlo) & (wen330 lt vlo)
let pd_write_wl_mv = wl330 * 1e3
let setup_pd_ns = (tcel329 - tpd329) * 1e9
let pd_lead_ns = (tck330 - tpd329) * 1e9

* ---- PD rising in the high phase of a write: taken at the next low phase -----
meas tran tck350 when v(clk)=$&vh rise=1 from=349n
meas tran tck355 when v(clk)=$&vh fall=1 from=354n
meas tran wl350 max v(wl6) from=$&tck350 to=$&tck355
meas tran wen350 max v(wen) from=$&tck350 to=$&tck355
meas tran tck360 when v(clk)=$&vh rise=1 from=359n
meas tran tpds355 when v(pds)=$&vh rise=1 from=350n
let pd_entry_ns = (tpds355 - tck355) * 1e9
let pd_latch_ok = (wl350 gt vhi) & (wen350 gt vhi) & (tpds355 gt tck355) & (tpds355 lt tck360)

* ---- power-down levels and leakage at 305 ns ---------------------------------
meas tran preb_pd find v(preb) at=305n
meas tran vddp_pd find v(vddp) at=305n
meas tran ihead find @n.xctrl.xhead.nsg13_lv_pmos[ids] at=305n
let preb_pd_v = preb_pd
let header_leak_na = abs(ihead) * 1e9

* ---- VDDP droop in the access cycles -----------------------------------------
meas tran vddp_min min v(vddp) from=19n to=60n
meas tran vddp_avg avg v(vddp) from=20n to=60n
let vddp_droop_mv = (vs - vddp_min) * 1e3
let vddp_avg_droop_mv = (vs - vddp_avg) * 1e3

echo "wl_ns = $&wl_ns"
echo "q_ns = $&q_ns"
echo "hold_ns = $&hold_ns"
echo "setup_ns = $&setup_ns"
echo "setup_tm_ns = $&setup_tm_ns"
echo "preb_off_ns = $&preb_off_ns"
echo "bal_off_ns = $&bal_off_ns"
echo "wl_start_ns = $&wl_start_ns"
echo "wl_off_ns = $&wl_off_ns"
echo "pre_start_ns = $&pre_start_ns"
echo "bal_start_ns = $&bal_start_ns"
echo "se_off_ns = $&se_off_ns"
echo "wen_off_ns = $&wen_off_ns"
echo "lopen_ns = $&lopen_ns"
echo "edges_ok = $&edges_ok"
echo "glitch_mv = $&glitch_mv"
echo "pd_release_ok = $&pd_release_ok"
echo "pd_release_ns = $&pd_release_ns"
echo "vddp_wake_ns = $&vddp_wake_ns"
echo "preb_pd_v = $&preb_pd_v"
echo "vddp_droop_mv = $&vddp_droop_mv"
echo "vddp_avg_droop_mv = $&vddp_avg_droop_mv"
echo "header_leak_na = $&header_leak_na"
echo "header_op_na = $&op1.header_op_na"
echo "aon_leak_na = $&op1.aon_leak_na"
echo "vddp_pd_v = $&vddp_pd"
echo "dl_hold_ok = $&dl_hold_ok"
echo "e_hold_ok = $&e_hold_ok"
echo "q_ok = $&q_ok"
echo "pd_write_ok = $&pd_write_ok"
echo "pd_write_wl_mv = $&pd_write_wl_mv"
echo "setup_pd_ns = $&setup_pd_ns"
echo "pd_lead_ns = $&pd_lead_ns"
echo "pd_latch_ok = $&pd_latch_ok"
echo "pd_entry_ns = $&pd_entry_ns"
.endc
.end
