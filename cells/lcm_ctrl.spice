* ==============================================================================
* lcm_ctrl.spice  clocking, input latches and power-down control
* ==============================================================================

* ------------------------------------------------------------------------------
* Input latch, transparent while EN is high
* ------------------------------------------------------------------------------
* The pin drives gates only. A transmission gate would forward-bias the
* drain-to-well diodes of the VDDP devices from the pin in power-down.
.subckt lcm_ctrl_latch D EN ENB X Y VDDP VSS
xpi1 n1 D   VDDP VDDP sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input stack, writes X well inside the setup time
xpi2 X  ENB n1   VDDP sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xpi1
xni2 X  EN  n2   VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as xpi1
xni1 n2 D   VSS  VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as xpi1
xpo  Y  X   VDDP VDDP sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ drives an address line or the skew decode
xno  Y  X   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xpo
xpf1 n3 Y   VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xpf2 X  EN  n3   VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xnf2 X  ENB n4   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xnf1 n4 Y   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
.ends lcm_ctrl_latch

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.subckt lcm_ctrl CLK CE WE A0 A1 A2 A3 TM MC0 MC1 MPOL PD WLR AL0 AL1 AL2 AL3
+ WLENB PREB BAL BALB WEN SE CAPCLK LOPEN E1A E1B E1C E2A E2B E2C PDS PDSN
+ VDD VDDP VSS

* ==== Header and VDDP ========================================================
xhead VDDP PDS VDD  VDD  sg13_lv_pmos w=80u l=0.3u ng=8 as=15p ad=12p ps=104u pd=83u $ L = 0.3u is the best on/off ratio, 80u keeps ff_hot leakage near 0.14 uA
xvdis VDDP PDS VSS  VSS  sg13_lv_nmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties VDDP in about 20 ns, so power-down starts from 0 V
xdc1  VSS  VDDP VSS VSS  sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 0.65 pF MOS decap, ten carry the edge peaks
xdc2  VSS  VDDP VSS VSS  sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ as xdc1
xdc3  VSS  VDDP VSS VSS  sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ as xdc1
xdc4  VSS  VDDP VSS VSS  sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ as xdc1
xdc5  VSS  VDDP VSS VSS  sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ as xdc1
xdc6  VSS  VDDP VSS VSS  sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ as xdc1
xdc7  VSS  VDDP VSS VSS  sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ as xdc1
xdc8  VSS  VDDP VSS VSS  sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ as xdc1
xdc9  VSS  VDDP VSS VSS  sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ as xdc1
xdc10 VSS  VDDP VSS VSS  sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ as xdc1

* ==== Power-down input latch, always on =====================================
* PD is latched like CE, open while CLK and the replica wordline are low, so
* PD rising in a high phase waits for that access to end and a stopped clock
* enters at once. The flip-flop is set by PD.pdl but released by PD alone, so
* waking keeps its timing.
* pen = not(CLK + WLR)
xpa7  pe1   CLK   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ opens the NMOS side in the low phase, not timed
xpa8  pen   WLR   pe1 VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpa7
xna7  pen   CLK   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shuts the NMOS side one gate after CLK rising, off in power-down
xna8  pen   WLR   VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ never the first to fall, minimum

* pdx = not PD while CLK and WLR are low. The PMOS side and the keeper's
* NMOS side take CLK and WLR directly, so no inverted enable leaks.
xph1  ph1   PD    VDD VDD sg13_lv_pmos w=0.3u  l=0.3u  as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off in power-down, long L for leakage
xph2  ph2   CLK   ph1 VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shuts at CLK rising
xph3  pdx   WLR   ph2 VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xph2
xnh2  pdx   pen   ph3 VSS sg13_lv_nmos w=0.4u  l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ PD rising pulls pdx low within CE's setup time
xnh1  ph3   PD    VSS VSS sg13_lv_nmos w=0.4u  l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as xnh2
xph4  ph4   pdl   VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xph5  pdx   pen   ph4 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xnh4  pdx   CLK   ph5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xnh5  pdx   WLR   ph5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xnh3  ph5   pdl   VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
xph6  pdl   pdx   VDD VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ four set gates of the flip-flop
xnh6  pdl   pdx   VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ off in power-down, minimum

* pdf = PDS + latched PD = not(pdx.PDSN), forces CE and WE to 0 one gate
* after the latch, as fast as CE itself
xpf3  pdf   pdx   VDD VDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ three forcing gates and 20 um of wire
xpf4  pdf   PDSN  VDD VDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpf3
xnf3  pdf   pdx   f1  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 2-stack, off in power-down, releases CE after the wake
xnf4  f1    PDSN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xnf3

* ==== Power-down flip-flop, always on ========================================
* PDS is set while PD and pdl are high, and cleared at the first CLK falling
* edge with PD low: mst is the master (cleared while CLK is high), pst the
* slave.
xpk   pclkb CLK VDD VDD sg13_lv_pmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L, leaks while CLK is held high
xnk   pclkb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum leakage width at L = 0.13u

* mstb = not(pclkb.mst + PD.pdl)
xpm1  m1   PD    VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stacked, off in power-down
xpm0  m1   pdl   VDD VDD sg13_lv_pmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the run state while PD waits, long L for leakage
xpm2  mstb pclkb m1  VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpm1
xpm3  mstb mst   m1  VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpm1
xnm1  mstb PD    m0  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ set, no speed needed
xnm0  m0   pdl   VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xnm1
xnm2  mstb pclkb m2  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold term
xnm3  m2   mst   VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold term
xpmi  mst  mstb  VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xnmi  mst  mstb  VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, off in power-down

* pstb = not(pclkb.mst + CLK.pst + PD.pdl)
xps1  s1   PD    VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 3-stack release edge, pst only loads it
xps0  s1   pdl   VDD VDD sg13_lv_pmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpm0
xps2  s2   pclkb s1  VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xps1
xps3  s2   mst   s1  VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xps1
xps4  pstb CLK   s2  VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ CLK last, next to the output
xps5  pstb pst   s2  VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xps1
xns1  pstb PD    s0  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ set, no speed needed
xns0  s0   pdl   VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xns1
xns2  pstb pclkb s3  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold term
xns3  s3   mst   VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold term
xns4  pstb CLK   s4  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold term
xns5  s4   pst   VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold term
xpsi  pst  pstb  VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ drives the PDSN stage
xnsi  pst  pstb  VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off in power-down, minimum

* PDSN and PDS drivers
xpn   PDSN pst   VDD VDD sg13_lv_pmos w=3u   l=0.3u  as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ off in power-down, long L for leakage, 3u for the release edge
xnn   PDSN pst   VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ drives the PDS stage and PREB gate
xpp   PDS  PDSN  VDD VDD sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ sets PDS, on in power-down
xnp1  PDS  PDSN  p1  VSS sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 2-stack leaks a fifth of one device, 0.5 pF in about 0.4 ns at ss_cold
xnp2  p1   PDSN  VSS VSS sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ as xnp1

* PREB driver, on VDD so it holds PREB high in power-down
xpr1  PREB preq  VDD VDD sg13_lv_pmos w=10u  l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ PREB up at CLK rising, 130 fF, off before the wordline rises
xpr2  PREB PDSN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds PREB high in power-down
xnr1  PREB preq  r1  VSS sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ precharge start, 2-stack leaks 4 nA at ff_hot
xnr2  r1   PDSN  VSS VSS sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as xnr1

* ==== Input latches ==========================================================
xlce  CE   LOPEN lopenb ce_x   ce_y   VDDP VSS lcm_ctrl_latch
xlwe  WE   LOPEN lopenb we_x   we_y   VDDP VSS lcm_ctrl_latch
xla0  A0   LOPEN lopenb a0_x   AL0    VDDP VSS lcm_ctrl_latch
xla1  A1   LOPEN lopenb a1_x   AL1    VDDP VSS lcm_ctrl_latch
xla2  A2   LOPEN lopenb a2_x   AL2    VDDP VSS lcm_ctrl_latch
xla3  A3   LOPEN lopenb a3_x   AL3    VDDP VSS lcm_ctrl_latch
xltm  TM   LOPEN lopenb tm_x   tm_y   VDDP VSS lcm_ctrl_latch
xlm0  MC0  LOPEN lopenb mc0_x  mc0_y  VDDP VSS lcm_ctrl_latch
xlm1  MC1  LOPEN lopenb mc1_x  mc1_y  VDDP VSS lcm_ctrl_latch
xlmp  MPOL LOPEN lopenb mpol_x mpol_y VDDP VSS lcm_ctrl_latch

* latch enable, LOPEN = not(CLK + WLR)
xpl1  l1     CLK   VDDP VDDP sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ 2-stack opens the latches in the low phase, 140 fF
xpl2  LOPEN  WLR   l1   VDDP sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ as xpl1, WLR arrives last
xnl1  LOPEN  CLK   VSS  VSS  sg13_lv_nmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ closes every latch one gate after CLK rising, sets the hold time
xnl2  LOPEN  WLR   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ never the first to fall
xplb  lopenb LOPEN VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 10 latches, closes the PMOS side one gate later
xnlb  lopenb LOPEN VSS  VSS  sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as xplb

* ==== Clock ==================================================================
xpc   clkb  CLK   VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ drives the WEN gate
xnc   clkb  CLK   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpc

* ==== Cycle decode ===========================================================
* cel = CE and not pdf
xpe1  e1    ce_x  VDDP VDDP sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ settles in the low phase
xpe2  cel   pdf   e1   VDDP sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpe1
xne1  cel   ce_x  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xpe1
xne2  cel   pdf   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ forces CE to 0 in power-down

* wel = WE and not pdf
xpw1  w1    we_x  VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ settles in the low phase
xpw2  wel   pdf   w1   VDDP sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xpw1
xnw1  wel   we_x  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpw1
xnw2  wel   pdf   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ forces WE to 0 in power-down

* rd = CE and not WE and not pdf
xpd5  r2    ce_x  VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ settles in the low phase
xpd6  r3    we_y  r2   VDDP sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xpd5
xpd7  rd    pdf   r3   VDDP sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xpd5
xnd5  rd    ce_x  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpd5
xnd6  rd    we_y  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpd5
xnd7  rd    pdf   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpd5

* ==== Wordline enable ========================================================
xpw3  WLENB CLK   VDDP VDDP sg13_lv_pmos w=5u   l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ rows off at CLK falling, 110 fF, sets the precharge start
xpw4  WLENB cel   VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ idle cycles, low phase only
xnw3  WLENB CLK   w2   VSS  sg13_lv_nmos w=5u   l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ one gate from the CLK pin to the row gates, 2-stack
xnw4  w2    cel   VSS  VSS  sg13_lv_nmos w=5u   l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ as xnw3, cel settled first

* ==== Write enable ===========================================================
* wenp = not(cel.wel), WEN = not(clkb + wenp)
xpw5  wenp  cel   VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ settles in the low phase
xpw6  wenp  wel   VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xpw5
xnw5  wenp  cel   w3   VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xpw5
xnw6  w3    wel   VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xpw5
xpw7  w4    wenp  VDDP VDDP sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 2-stack raises WEN, 90 fF, early in the high phase
xpw8  WEN   clkb  w4   VDDP sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ as xpw7
xnw7  WEN   clkb  VSS  VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ WEN off two gates after CLK falling
xnw8  WEN   wenp  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ idle cycles, low phase only

* ==== Sense enable and capture clock =========================================
* seb = not((CLK + WLR).rd), SE ends when the replica wordline is off
xps6  s5    CLK   VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ SE off after the wordlines
xps7  seb   WLR   s5   VDDP sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xps6
xps8  seb   rd    VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ idle cycles, low phase only
xns6  seb   CLK   s6   VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ SE on early in the high phase
xns7  seb   WLR   s6   VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ never the first
xns8  s6    rd    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xns6
xpse  SE    seb   VDDP VDDP sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 16 sense gates and 160 um of wire
xnse  SE    seb   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpse

* CAPCLK = not(CLK + seb), one gate from the pin on the Q path
xpk1  k1     seb   VDDP VDDP sg13_lv_pmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2-stack raises 16 flip-flop clocks, 140 fF, at CLK falling
xpk2  CAPCLK CLK   k1   VDDP sg13_lv_pmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as xpk1, CLK last
xnk1  CAPCLK CLK   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ holds CAPCLK low through the high phase
xnk2  CAPCLK seb   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ CAPCLK off with SE

* ==== Precharge request and balance ==========================================
* preq = not(CLK + WLR), precharge starts once the replica wordline is off
xpq1  q1    CLK   VDDP VDDP sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ precharge start
xpq2  preq  WLR   q1   VDDP sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as xpq1, WLR last
xnq1  preq  CLK   VSS  VSS  sg13_lv_nmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ precharge off one gate after CLK rising
xnq2  preq  WLR   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ never the first
* BAL = not(CLK + WLR), a gate of its own so that balance ends with PREB
xpb1  b3    CLK   VDDP VDDP sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ balance start, 2-stack
xpb2  BAL   WLR   b3   VDDP sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ as xpb1, WLR last
xnb1  BAL   CLK   VSS  VSS  sg13_lv_nmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ balance off one gate after CLK rising, 65 fF
xnb2  BAL   WLR   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ never the first
xpb7  BALB  BAL   VDDP VDDP sg13_lv_pmos w=6u   l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ balance off two gates after CLK rising, before the wordline
xnb7  BALB  BAL   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ balance start, not timed
cw_preq preq VSS 4f   $ 20 um, 0.2 fF/um, to the PREB driver

* ==== Skew decode ============================================================
* t1 = TM.MPOL, t0 = TM.not MPOL
xpt1  t1a   tm_x   VDDP VDDP sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ three gate loads, settles early in the low phase
xpt2  t1    mpol_x t1a  VDDP sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpt1
xnt1  t1    tm_x   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpt1
xnt2  t1    mpol_x VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpt1
xpt3  t0a   tm_x   VDDP VDDP sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpt1
xpt4  t0    mpol_y t0a  VDDP sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpt1
xnt3  t0    tm_x   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpt1
xnt4  t0    mpol_y VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpt1

* group A off for codes 1 to 3: E2A = not((MC0 + MC1).t1)
xpa1  E2A   t1    VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 50 fF line, settles within 1 ns of LOPEN at ss_cold
xpa2  ga1   mc0_y VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xpa3  E2A   mc1_y ga1   VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xna1  E2A   t1    ga2   VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpa1
xna2  ga2   mc0_y VSS  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpa1
xna3  ga2   mc1_y VSS  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpa1
xpa4  E1A   t0    VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xpa5  ga3   mc0_y VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xpa6  E1A   mc1_y ga3   VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xna4  E1A   t0    ga4   VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpa1
xna5  ga4   mc0_y VSS  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpa1
xna6  ga4   mc1_y VSS  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpa1

* group B off for codes 2 and 3: E2B = not(MC1.t1)
xpb3  E2B   t1    VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xpb4  E2B   mc1_y VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xnb3  E2B   t1    gb1   VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpa1
xnb4  gb1   mc1_y VSS  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpa1
xpb5  E1B   t0    VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xpb6  E1B   mc1_y VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xnb5  E1B   t0    gb2   VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpa1
xnb6  gb2   mc1_y VSS  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpa1

* group C off for code 3: E2C = not(MC0.MC1.t1)
xpc1  E2C   t1    VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xpc2  E2C   mc0_y VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xpc3  E2C   mc1_y VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xnc1  E2C   t1    gc1   VSS  sg13_lv_nmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 3-stack, as xpa1
xnc2  gc1   mc0_y gc2   VSS  sg13_lv_nmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xnc1
xnc3  gc2   mc1_y VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xnc1
xpc4  E1C   t0    VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xpc5  E1C   mc0_y VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xpc6  E1C   mc1_y VDDP VDDP sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xpa1
xnc4  E1C   t0    gc3   VSS  sg13_lv_nmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xnc1
xnc5  gc3   mc0_y gc4   VSS  sg13_lv_nmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xnc1
xnc6  gc4   mc1_y VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xnc1

.ends lcm_ctrl
