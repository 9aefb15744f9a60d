* ==============================================================================
* lcm_io.spice  data-in latch, capture flip-flop and Q driver
* ==============================================================================
.subckt lcm_io D LOPEN DL DLB COUT SE CAPCLK PDS Q VDDP VSS

* local latch enable
xplb lopenb LOPEN VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ two gates, keeps the LOPEN bus light
xnlb lopenb LOPEN VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xplb

* ==== D latch ================================================================
* The pin drives gates only, as in the control latches.
xpi1 i1  D      VDDP VDDP sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input stack, writes dx well inside the setup time
xpi2 dx  lopenb i1   VDDP sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xpi1
xni2 dx  LOPEN  i2   VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as xpi1
xni1 i2  D      VSS  VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as xpi1
xpo  DL  dx     VDDP VDDP sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 4 fF of driver gates and wire, plus DLB inverter
xno  DL  dx     VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xpo
xpf1 i3  DL     VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xpf2 dx  LOPEN  i3   VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xnf2 dx  lopenb i4   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xnf1 i4  DL     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xpdb DLB DL     VDDP VDDP sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 4 fF of driver gates and wire
xndb DLB DL     VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xpdb

* ==== Sense gate, COUT and SE ===============================================
xps1 snb SE     VDDP VDDP sg13_lv_pmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ keeps SE light
xps2 snb COUT   VDDP VDDP sg13_lv_pmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xps1
xns1 snb COUT   n1   VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ COUT arrives last, next to the output
xns2 n1  SE     VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xns1
xpsi sn  snb    VDDP VDDP sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ one TG load
xnsi sn  snb    VSS  VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as xpsi

* ==== Capture flip-flop, rising CAPCLK =======================================
xpcb capb CAPCLK VDDP VDDP sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ four gates
xncb capb CAPCLK VSS  VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ opens the slave PMOS soon after CAPCLK rising

* master, open while CAPCLK is low
xnm1 m   capb   sn   VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ small, the sense gate has the whole high phase
xpm1 m   CAPCLK sn   VDDP sg13_lv_pmos w=0.4u  l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as xnm1
xpm2 mb  m      VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the slave and the Q gate through the TG
xnm2 mb  m      VSS  VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as xpm2
xpm3 m3  mb     VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xpm4 m   capb   m3   VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xnm4 m   CAPCLK m4   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xnm3 m4  mb     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum

* slave, open while CAPCLK is high, holds not Q
xns3 s   CAPCLK mb   VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ on the Q path, opens first
xps3 s   capb   mb   VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ completes the rising s
xps4 sb  s      VDDP VDDP sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper only, off the Q path
xns4 sb  s      VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xps4
xps5 s5  sb     VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xps6 s   CAPCLK s5   VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xns6 s   capb   s6   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xns5 s6  sb     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum

* wake reset, from power-down to the first read's SE
* VDDP returns only after PDS has fallen, so a gate on PDS lets go before the
* slave has a supply to settle with. The node reset is charged from PDS
* through a diode and keeps that charge through the VDDP ramp, holding sb and
* Q low until SE clears it early in the first read, before CAPCLK rises.
xnr1 sb    PDS   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sets the slave at entry while VDDP is still up, beats xps4
xnrd reset PDS   PDS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ diode, reset reaches PDS less a threshold, 0.6 V at ss_cold
xnr2 sb    reset VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ holds sb against xps4 through the ramp on a 0.6 V gate
xnrc reset SE    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clears reset at the first SE, minimum, as L = 0.5u leaks more at ff_hot

* ==== Q driver and clamp =====================================================
xpq  Q   s      VDDP VDDP sg13_lv_pmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 13 fF pin load in about 60 ps at ss_cold
xnq  Q   s      VSS  VSS  sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ low trip point, Q falls while the NMOS side of the slave still drives s
xcl  Q   reset  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ holds Q against xpq while s lags the VDDP ramp

.ends lcm_io
