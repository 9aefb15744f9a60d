* ==============================================================================
* lcm_precharge.spice  bitline precharge and equaliser
* ==============================================================================
.subckt lcm_precharge BL BLB PREB VPRE

* Every n-well is tied to VPRE, not VDD, so the devices see no body effect at
* 0.8 V and no well-to-drain forward bias when VDD is below VPRE at power-up.

* rail devices
* 0.8/0.13: restores a fully discharged 60 fF bitline to VPRE - 10 mV in
* about 2.5 ns at ss_cold with only 0.8 V of gate drive, half the low phase
xpre1 BL  PREB VPRE VPRE sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpre2 BLB PREB VPRE VPRE sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* equaliser
* 0.4/0.13: shares charge across the pair in the first 100 ps or so; half
* the rail device, because it only has to balance the two lines
xeq  BL  PREB BLB  VPRE sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

.ends lcm_precharge
