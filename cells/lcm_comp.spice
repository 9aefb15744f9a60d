* ==============================================================================
* lcm_comp.spice  two-stage sense comparator with skew units
* ==============================================================================
* Sized by the procedure of the course notes "Comparator", section "Design of
* a comparator with NMOS inputs".
*
* Each side of the pair is 16 equal units whose gates all sit on the bitline.
* Groups A (4 units), B (3) and C (1) are switched off in the unit drains, so
* the tail keeps its headroom, and the other 8 units have an always-on switch
* of the same size. Code 3 leaves 8 of 16 units on the weakened side.

.subckt lcm_comp INP INN OUT BAL BALB VBN PDN E1A E1B E1C E2A E2B E2C VDD VSS

* ------------------------------------------------------------------------------
* M1 side (INN, drains to the diode node D)
* ------------------------------------------------------------------------------
xm1a   u1a   INN   T     VSS  sg13_lv_nmos w=1u l=0.55u ng=4 as=0.34p ad=0.34p ps=4.72u pd=4.72u $ group A, 4 units: code 1, 16 give 2.2 um2 a side for offset
xs1a   D     E1A   u1a   VSS  sg13_lv_nmos w=1u l=0.13u ng=4 as=0.34p ad=0.34p ps=4.72u pd=4.72u $ one 0.25/0.13 switch a unit, < 1 mV drop
xm1b   u1b   INN   T     VSS  sg13_lv_nmos w=0.75u l=0.55u ng=3 as=0.255p ad=0.255p ps=3.54u pd=3.54u $ group B, 3 units: code 2
xs1b   D     E1B   u1b   VSS  sg13_lv_nmos w=0.75u l=0.13u ng=3 as=0.255p ad=0.255p ps=3.54u pd=3.54u $ switch a unit
xm1c   u1c   INN   T     VSS  sg13_lv_nmos w=0.25u l=0.55u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ group C, 1 unit: code 3
xs1c   D     E1C   u1c   VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ switch a unit
xm1n   u1n   INN   T     VSS  sg13_lv_nmos w=2u l=0.55u ng=8 as=0.68p ad=0.68p ps=9.44u pd=9.44u $ 8 units, always on
xs1n   D     VDD   u1n   VSS  sg13_lv_nmos w=2u l=0.13u ng=8 as=0.68p ad=0.68p ps=9.44u pd=9.44u $ always-on switches, same drop as the others

* ------------------------------------------------------------------------------
* M2 side (INP, drains to the first-stage output X)
* ------------------------------------------------------------------------------
xm2a   u2a   INP   T     VSS  sg13_lv_nmos w=1u l=0.55u ng=4 as=0.34p ad=0.34p ps=4.72u pd=4.72u $ group A, 4 units: code 1
xs2a   X     E2A   u2a   VSS  sg13_lv_nmos w=1u l=0.13u ng=4 as=0.34p ad=0.34p ps=4.72u pd=4.72u $ one 0.25/0.13 switch a unit, < 1 mV drop
xm2b   u2b   INP   T     VSS  sg13_lv_nmos w=0.75u l=0.55u ng=3 as=0.255p ad=0.255p ps=3.54u pd=3.54u $ group B, 3 units: code 2
xs2b   X     E2B   u2b   VSS  sg13_lv_nmos w=0.75u l=0.13u ng=3 as=0.255p ad=0.255p ps=3.54u pd=3.54u $ switch a unit
xm2c   u2c   INP   T     VSS  sg13_lv_nmos w=0.25u l=0.55u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ group C, 1 unit: code 3
xs2c   X     E2C   u2c   VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ switch a unit
xm2n   u2n   INP   T     VSS  sg13_lv_nmos w=2u l=0.55u ng=8 as=0.68p ad=0.68p ps=9.44u pd=9.44u $ 8 units, always on
xs2n   X     VDD   u2n   VSS  sg13_lv_nmos w=2u l=0.13u ng=8 as=0.68p ad=0.68p ps=9.44u pd=9.44u $ always-on switches, same drop as the others

* ------------------------------------------------------------------------------
* Mirror, tail and second stage
* ------------------------------------------------------------------------------
xm3    D     D    VDD  VDD sg13_lv_pmos w=6u    l=0.3u  as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ VSG3 <= 0.49 V at fs_hot, so VDS1 > 4kT/q at 0.8 V
xm4    X     D    VDD  VDD sg13_lv_pmos w=6u    l=0.3u  as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ equal to M3
xm5    T     VBN   VSS   VSS  sg13_lv_nmos w=4.4u l=0.5u ng=4 as=1.496p ad=1.496p ps=11.52u pd=11.52u $ tail, 4 x 5 uA units, VDS5(sat) < 0.15 V at ss_cold
xm6    OUT   X     VDD   VDD  sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u $ S6 = S4 = 2 S7/S5, cancels systematic offset
xm7    OUT   VBN   VSS   VSS  sg13_lv_nmos w=2.2u l=0.5u ng=2 as=0.748p ad=0.748p ps=5.76u pd=5.76u $ sink, 2 x 5 uA units

* ------------------------------------------------------------------------------
* Balance switch and power-down
* ------------------------------------------------------------------------------
xbaln  X     BAL  D    VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ ties X to D within the low phase at ss_cold
xbalp  X     BALB D    VDD sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ equal to the NMOS, cancels most injection
xpd    X     PDN  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ only holds X at VDD with M6 off

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_x   X     VSS  2f   $ 10 um at 0.2 fF/um, X to the M6 gates
cw_d   D     VSS  2f   $ 10 um at 0.2 fF/um, D to the M4 gate
cw_t   T     VSS  2f   $ 10 um at 0.2 fF/um, tail across both unit rows

.ends lcm_comp
