* ==============================================================================
* lcm_wdrv.spice  bitline write driver
* ==============================================================================
.subckt lcm_wdrv BL BLB WEN DL DLB VSS

* Enable devices sit on the bitlines and data devices on VSS, so a read sees
* only the enable drains and never the stack's middle node.

* write 0, BL side
* 0.7/0.13 each: flips the cell about 0.5 ns after WL rises with 60 fF on
* the line at sf_hot, half the 1 ns target; one finger keeps the drain small
xen0  BL   WEN mid0 VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xdat0 mid0 DLB VSS  VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u

* write 1, BLB side
xen1  BLB  WEN mid1 VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xdat1 mid1 DL  VSS  VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u

.ends lcm_wdrv
