kit: lv NMOS and PMOS square-law figures at the comparator sizes
* ==============================================================================
* kit.sp  DC sweeps for scripts/kitparams.tcl
* ==============================================================================
* The PMOS has its source and body at 0 and takes negative gate and drain
* voltages, so both types are swept over the same range.

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------
xpair  dpair  gpair  0 0 sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.085p ps=1.18u pd=1.18u
vdpair dpair  0      0.6
vgpair gpair  0      0.6

xbiasn dbias  gbias  0 0 sg13_lv_nmos w=1.1u l=0.5u as=0.374p ad=0.374p ps=2.88u pd=2.88u
vdbias dbias  0      0.6
vgbias gbias  0      0.6

xmirr  dmirr  gmirr  0 0 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
vdmirr dmirr  0      -0.6
vgmirr gmirr  0      -0.6

.control
echo "kit_device npair n 0.25 0.55 0.6"
echo "kit_device nbias n 1.1 0.5 0.6"
echo "kit_device pmirror p 6 0.3 0.6"

* Pair unit
dc vgpair 0 1.0 10m
wrdata kit_npair_vg.dat i(vdpair)
dc vdpair 0 1.0 10m
wrdata kit_npair_vd.dat i(vdpair)

* Bias unit (M5, M7, M8)
dc vgbias 0 1.0 10m
wrdata kit_nbias_vg.dat i(vdbias)
dc vdbias 0 1.0 10m
wrdata kit_nbias_vd.dat i(vdbias)

* Mirror (M3, M4, M6)
dc vgmirr 0 -1.0 -10m
wrdata kit_pmirror_vg.dat i(vdmirr)
dc vdmirr 0 -1.0 -10m
wrdata kit_pmirror_vd.dat i(vdmirr)
.endc
.end
