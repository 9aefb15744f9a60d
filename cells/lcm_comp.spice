* ==============================================================================
* lcm_comp.spice  two-stage sense comparator with skew units
* ==============================================================================
* Sized by the procedure of the course notes "Comparator", section "Design of
* a comparator with NMOS inputs".
*
* Each side of the pair is 16 unit stacks (input device and its own series
* switch) whose gates all sit on the bitline. Groups A (3 units), B (3) and
* C (2) are switched off in their drains, so the bitline load and the tail
* headroom do not depend on the code. Code k leaves 13, 10 or 8 of 16 units
* on the weakened side.

.subckt lcm_comp INP INN OUT BAL BALB VBN VCL VCH VBS VTR PDN E1A E1B E1C E2A E2B E2C VDD VSS

* ------------------------------------------------------------------------------
* M1 side (INN, drains to the diode node D)
* ------------------------------------------------------------------------------
xm1_1  u1_1  INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u  $ group A, 3 units: off from code 1; 16 units give 2.2 um2 a side for offset
xs1_1  D     E1A  u1_1  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u  $ unit switch, < 1 mV drop at 0.6 uA, keeps the gate load fixed
xm1_2  u1_2  INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs1_2  D     E1A  u1_2  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm1_3  u1_3  INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs1_3  D     E1A  u1_3  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm1_4  u1_4  INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs1_4  D     E1B  u1_4  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm1_5  u1_5  INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs1_5  D     E1B  u1_5  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm1_6  u1_6  INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs1_6  D     E1B  u1_6  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm1_7  u1_7  INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u  $ group B, 3 units: off from code 2, 16/10 on
xs1_7  D     E1C  u1_7  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm1_8  u1_8  INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs1_8  D     E1C  u1_8  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm1_9  u1_9  INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs1_9  D     VDD  u1_9  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm1_10 u1_10 INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs1_10 D     VDD  u1_10 VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm1_11 u1_11 INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs1_11 D     VDD  u1_11 VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm1_12 u1_12 INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs1_12 D     VDD  u1_12 VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm1_13 u1_13 INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u  $ group C, 2 units: off at code 3, 16/8 on
xs1_13 D     VDD  u1_13 VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm1_14 u1_14 INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs1_14 D     VDD  u1_14 VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm1_15 u1_15 INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs1_15 D     VDD  u1_15 VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm1_16 u1_16 INN T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs1_16 D     VDD  u1_16 VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u

* ------------------------------------------------------------------------------
* M2 side (INP, drains to the first-stage output X)
* ------------------------------------------------------------------------------
xm2_1  u2_1  INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u  $ group A, 3 units: off from code 1; 16 units give 2.2 um2 a side for offset
xs2_1  X     E2A  u2_1  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u  $ unit switch, < 1 mV drop at 0.6 uA, keeps the gate load fixed
xm2_2  u2_2  INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs2_2  X     E2A  u2_2  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm2_3  u2_3  INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs2_3  X     E2A  u2_3  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm2_4  u2_4  INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs2_4  X     E2B  u2_4  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm2_5  u2_5  INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs2_5  X     E2B  u2_5  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm2_6  u2_6  INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs2_6  X     E2B  u2_6  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm2_7  u2_7  INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u  $ group B, 3 units: off from code 2, 16/10 on
xs2_7  X     E2C  u2_7  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm2_8  u2_8  INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs2_8  X     E2C  u2_8  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm2_9  u2_9  INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs2_9  X     VDD  u2_9  VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm2_10 u2_10 INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs2_10 X     VDD  u2_10 VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm2_11 u2_11 INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs2_11 X     VDD  u2_11 VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm2_12 u2_12 INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs2_12 X     VDD  u2_12 VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm2_13 u2_13 INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u  $ group C, 2 units: off at code 3, 16/8 on
xs2_13 X     VDD  u2_13 VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm2_14 u2_14 INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs2_14 X     VDD  u2_14 VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm2_15 u2_15 INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs2_15 X     VDD  u2_15 VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u
xm2_16 u2_16 INP T   VSS sg13_lv_nmos w=0.25u l=0.55u as=0.085p ad=0.045p ps=1.18u pd=0.36u
xs2_16 X     VDD  u2_16 VSS sg13_lv_nmos w=0.25u l=0.13u as=0.045p ad=0.085p ps=0.36u pd=1.18u

* ------------------------------------------------------------------------------
* Mirror, tail and second stage
* ------------------------------------------------------------------------------
xm3    D     D     VDD   VDD  sg13_lv_pmos w=12u  l=0.3u  ng=2 as=2.04p ad=1.74p ps=14.7u pd=12.6u $ two 6 um fingers, VSG3 = 0.39 V at fs_hot, VDS1 = 0.22 V at 0.8 V
xm4    X     D     VDD   VDD  sg13_lv_pmos w=12u  l=0.3u  ng=2 as=2.04p ad=1.74p ps=14.7u pd=12.6u $ equal to M3; wider costs the Miller load of M6
xm5    T     VBN   VSS   VSS  sg13_lv_nmos w=4.4u l=0.5u  ng=4 as=1.496p ad=1.496p ps=11.52u pd=11.52u $ tail, 4 x 5 uA units, VDS5(sat) < 0.15 V at ss_cold
xm6    OUT   X     VDD   VDD  sg13_lv_pmos w=12u  l=0.3u  ng=2 as=2.04p ad=1.74p ps=14.7u pd=12.6u $ S6 = S4 = 2 S7/S5, cancels systematic offset
xm7    OUT   VBS   VSS   VSS  sg13_lv_nmos w=2.2u l=0.5u  ng=2 as=0.748p ad=0.748p ps=5.76u pd=5.76u $ sink, 2 x 5 uA units on VBS, so output swings stay off the tails' VBN

* ------------------------------------------------------------------------------
* X clamps
* ------------------------------------------------------------------------------
* VCL and VCH come from a replica of D in lcm_bias, so each clamp sits about
* 0.25 uA of density short of conduction at balance. Both have zero VDS at
* balance and take at most half the tail once M1 or M2 is cut off, which keeps
* M2 saturated and T still, so the bitline that stays high is not pulled down.
xcn    D     VCL   X     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ X >= D - 0.15 V at 10 uA, replica 20 x wider
xcp    D     VCH   X     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ X <= D + 0.15 V at 10 uA, replica 20 x wider

* ------------------------------------------------------------------------------
* Balance switch and power-down
* ------------------------------------------------------------------------------
xbaln  X     BAL   D     VSS  sg13_lv_nmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u  $ code-3 skew current of 6 uA leaves X - D at 6 mV at tt, not 18
xbalp  X     BALB  D     VDD  sg13_lv_pmos w=1.5u l=0.13u ng=3 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ three 0.5 um fingers; the last device off, so its charge sets X - D at the release (3 um left code 1 blind at tt)

* ------------------------------------------------------------------------------
* Output reset
* ------------------------------------------------------------------------------
* While BAL is on, OUT sits on VTR, the sense gate's trip point from the
* replica in lcm_bias, so every read starts with OUT centred on the level
* that decides, at every code and polarity.
xrstn  OUT   BAL   VTR   VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ 25 fF of OUT settled well inside the low phase
xrstp  OUT   BALB  VTR   VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ equal to the NMOS, cancels most injection
xpd    X     PDN   VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ only holds X at VDD with M6 off

.ends lcm_comp
