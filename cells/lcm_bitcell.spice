* ==============================================================================
* lcm_bitcell.spice  6T SRAM bitcell on the source-biased array ground
* ==============================================================================
.subckt lcm_bitcell BL BLB WL VDD VSA VSS

* pull-down pair
* 0.50/0.13: beta 2.5 over the access device keeps read SNM at ff_hot and
* fs_hot (sigma 10 to 13 mV); minimum L because lv NMOS leaks more when longer.
* Sources on VSA, bodies on VSS, so a raised VSA in power-down back-biases them.
xpd1 q  qb VSA VSS sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpd2 qb q  VSA VSS sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* pull-up pair
* 0.15/0.28: weak enough for 230 mV write margin at mean - 3 sigma (sf_hot,
* ss_cold at -40 C), strong enough to hold the high node against the access
* device at ff_hot; long L also cuts its leakage to about 1 nA
xpu1 q  qb VDD VDD sg13_lv_pmos w=0.15u l=0.28u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpu2 qb q  VDD VDD sg13_lv_pmos w=0.15u l=0.28u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* access pair
* 0.20/0.13: read current above 24 uA at ss_cold, least off current of any lv
* NMOS width at ff_hot, small drain on the bitline. With WL at VSS and the low
* node at VSA the gate sits below the source in power-down.
xpg1 BL  WL q  VSS sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpg2 BLB WL qb VSS sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

.ends lcm_bitcell
